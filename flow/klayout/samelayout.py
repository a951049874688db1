"""Whether two GDS files hold the same geometry under a top cell (klayout.db).

    python3 flow/klayout/samelayout.py A.gds B.gds TOP

A planted fault that leaves the layout as it was is not planted
(flow/klayout/signoff.tcl faults); the files' bytes differ anyway (the GDS
writer stamps the time). Prints "same" or "differs" and exits 0 or 1; 2 when
a file or the cell cannot be read.
"""
import sys

import klayout.db as db


def main(argv):
    if len(argv) != 4:
        sys.stderr.write("usage: samelayout.py A.gds B.gds TOP\n")
        return 2
    ly = []
    for f in argv[1:3]:
        la = db.Layout()
        try:
            la.read(f)
        except Exception as e:
            sys.stderr.write("ERROR: cannot read %s: %s\n" % (f, e))
            return 2
        if not la.has_cell(argv[3]):
            sys.stderr.write("ERROR: no cell %s in %s\n" % (argv[3], f))
            return 2
        ly.append(la)
    same = db.LayoutDiff().compare(ly[0].cell(argv[3]), ly[1].cell(argv[3]))
    print("same" if same else "differs")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
