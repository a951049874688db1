"""Plants a ring fault in a copy of a second kit's ring cell, for the ring check to catch.

    python3 flow/klayout/plant.py KIT IN.gds TOP FAULT OUT.gds

FAULT: open    (a 1 um window cut through the top side of the ring: Activ, Cont, Metal1)
       nocont  (every contact of the ring's top side removed)
       untied  (the metal1 ties from the ring to the guarded cell's rail removed)
Only TOP's own shapes (the ring) are touched; the guarded cell is unchanged.
"""
import sys

import klayout.db as db

import kitrules  # the one loader of kits/<kit>/rules.py (this folder)



def die(msg):
    sys.stderr.write("ERROR: %s\n" % msg)
    sys.exit(2)


def main(argv):
    if len(argv) != 6 or argv[4] not in ("open", "nocont", "untied"):
        die("usage: plant.py KIT IN.gds TOP open|nocont|untied OUT.gds")
    kit, src, top, fault, out = argv[1:]
    try:
        K = kitrules.load(kit)
    except ValueError as e:
        die(str(e))
    ly = db.Layout()
    ly.read(src)
    c = ly.cell(top)
    if c is None:
        die("TOP %s: no such cell in %s" % (top, src))
    L = {k: ly.layer(*v) for k, v in K.LAYERS.items()}
    b = db.Region(c.shapes(L["activ"])).bbox()       # the ring's own Activ: its outline
    um = int(round(1 / ly.dbu))
    if fault == "open":
        cut = db.Region(db.Box(b.center().x - um // 2, b.top - 4 * um, b.center().x + um // 2, b.top))
        for k in ("activ", "cont", "metal1"):
            r = db.Region(c.shapes(L[k])) - cut
            c.shapes(L[k]).clear()
            c.shapes(L[k]).insert(r)
    elif fault == "nocont":
        band = db.Region(db.Box(b.left, b.top - 2 * um, b.right, b.top))
        r = db.Region(c.shapes(L["cont"])).not_interacting(band)
        c.shapes(L["cont"]).clear()
        c.shapes(L["cont"]).insert(r)
    else:
        shapes = sorted(c.shapes(L["metal1"]).each(), key=lambda s: s.bbox().area())
        for s in shapes[:2]:                          # the two ties: the smallest metal1 of the ring cell
            c.shapes(L["metal1"]).erase(s)
    ly.write(out)
    print("planted %s in %s -> %s" % (fault, top, out))


if __name__ == "__main__":
    main(sys.argv)
