"""What a KLayout LVS run found unmatched, one line each (klayout.db).

    python3 flow/klayout/lvsdiff.py RUN.lvsdb

The kit's LVS log only says "netlists do not match"; a planted fault must
show which device or net differs and how (flow/klayout/signoff.tcl faults).
Prints, for every pair of the cross-reference that is not a plain match:
    CIRCUIT device LAYOUT/REFERENCE STATUS: W a vs b, L a vs b
    CIRCUIT net LAYOUT/REFERENCE STATUS
    circuit LAYOUT/REFERENCE STATUS
(layout first, "-" for a side with no counterpart, sizes in um). Exits 2
when the database cannot be read.
"""
import sys

import klayout.db as db


def name(x, attr="name"):
    if x is None:
        return "-"
    v = getattr(x, attr)
    return v() if callable(v) else v


def sizes(d1, d2):
    out = []
    for p in ("W", "L"):
        v = []
        for d in (d1, d2):
            if d is None or not d.device_class().has_parameter(p):
                v.append("-")
            else:
                v.append("%g" % d.parameter(p))
        out.append("%s %s vs %s" % (p, v[0], v[1]))
    return ", ".join(out)


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: lvsdiff.py RUN.lvsdb\n")
        return 2
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(argv[1])
    except Exception as e:
        sys.stderr.write("ERROR: cannot read %s: %s\n" % (argv[1], e))
        return 2
    xr = lvs.xref()
    match = db.NetlistCrossReference.Match
    for cp in xr.each_circuit_pair():
        a, b = cp.first(), cp.second()
        c = name(a) if a is not None else name(b)
        if cp.status() != match:
            print("circuit %s/%s %s" % (name(a), name(b), cp.status()))
        for dp in xr.each_device_pair(cp):
            if dp.status() != match:
                d1, d2 = dp.first(), dp.second()
                print("%s device %s/%s %s: %s" % (c, name(d1, "expanded_name"), name(d2, "expanded_name"),
                                                  dp.status(), sizes(d1, d2)))
        for np_ in xr.each_net_pair(cp):
            if np_.status() != match:
                n1, n2 = np_.first(), np_.second()
                print("%s net %s/%s %s" % (c, name(n1, "expanded_name"), name(n2, "expanded_name"), np_.status()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
