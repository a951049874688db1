"""Test input of t_sg13g2_ring_pitch: small SG13G2 tap rings with one contact
gap each, drawn with klayout.db at the ring pitch (2.000 um) and one grid
step past it (2.005 um).

    python3 tests/cases/sg13g2/ring_pitch.py OUTDIR

Writes OUTDIR/<case>.gds (top cell <case>) for each case below and prints
one line per case: name tap side gap. Every ring is an 8 x 8 um hole in a
0.5 um Activ frame, Metal1 over it, one gate in the hole, the pin label on
the left side; contacts (Cnt_a square) every 0.36 um along each side but
where the case leaves its gap. The gaps are written here, not read from
rules.py, so a changed ring_pitch fails a case. Drawn for the ring check
alone, not for the kit's DRC (the metal1 case leaves Cont without Metal1).
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "flow", "klayout"))
from kitrules import load  # noqa: E402  the kit's layer map, as ringcheck.py reads it

AT, PAST = 2000, 2005          # dbu (0.001 um): the pitch and one 0.005 um grid step past it
HOLE, WD = 8000, 500           # hole side and ring width
CUT, STEP = 160, 360           # Cnt_a and the drawer's cont_pitch
# name: tap, side, kind (cont: Cont left out; metal1: Cont kept, Metal1 cut
# over it), gap start along the side (0: the gap runs from the hole's first
# corner; "end": it runs to the far corner)
CASES = {
    "ring_pitch_cont": ("ntap", "bottom", "cont", 3000),
    "ring_pitch_corner": ("ntap", "right", "cont", 0),
    "ring_pitch_far": ("ntap", "left", "cont", "end"),
    "ring_pitch_metal1": ("ntap", "top", "metal1", 0),
    "ring_pitch_ptap": ("ptap", "left", "cont", 2500),
    "ring_pitch_ptap_far": ("ptap", "bottom", "cont", "end"),
}


def sides():
    """Each side's Activ box and how a position along it maps to a cut box."""
    lo, hi = -WD, HOLE + WD
    mid = {"bottom": -WD // 2, "top": HOLE + WD // 2, "left": -WD // 2, "right": HOLE + WD // 2}
    return {
        "bottom": (db.Box(lo, lo, hi, 0), "x", mid["bottom"]),
        "top": (db.Box(lo, HOLE, hi, hi), "x", mid["top"]),
        "left": (db.Box(lo, 0, 0, HOLE), "y", mid["left"]),
        "right": (db.Box(HOLE, 0, hi, HOLE), "y", mid["right"]),
    }


def row(gap=None):
    """Cut starts along a side's span 0..HOLE, 0.1 um in from each end;
    GAP (start, length) leaves that stretch free of cuts, cuts ending and
    starting exactly at its two ends."""
    if gap is None:
        return list(range(100, HOLE - 100 - CUT + 1, STEP))
    g0, g = gap
    left = list(range(g0 - CUT, 100 - 1, -STEP)) if g0 > 0 else []
    return sorted(left) + list(range(g0 + g, HOLE - 100 - CUT + 1, STEP))


def cut_box(axis, mid, a):
    h = CUT // 2
    return db.Box(a, mid - h, a + CUT, mid + h) if axis == "x" else db.Box(mid - h, a, mid + h, a + CUT)


def draw(ly, L, name, tap, side, kind, g0, g):
    c = ly.create_cell(name)
    m1 = db.Region()
    for s, (box, axis, mid) in sides().items():
        c.shapes(L["activ"]).insert(box)
        m1.insert(box.enlarged(-50, -50))
        gap = (g0, g) if s == side else None
        starts = row(gap)
        if gap and kind == "metal1":
            starts += list(range(g0 + 200, g0 + g - 200 - CUT + 1, STEP))
            span = db.Box(g0, -10 * HOLE, g0 + g, 10 * HOLE) if axis == "x" else db.Box(-10 * HOLE, g0, 10 * HOLE, g0 + g)
            m1 -= db.Region(span) & db.Region(box)
        for a in starts:
            c.shapes(L["cont"]).insert(cut_box(axis, mid, a))
    c.shapes(L["metal1"]).insert(m1.merged())
    dev = db.Box(2000, 3000, 6000, 5000)
    c.shapes(L["activ"]).insert(dev)
    c.shapes(L["gatpoly"]).insert(db.Box(3500, 2500, 4500, 5500))
    if tap == "ntap":          # a pmos in the n-well the n-tap ties
        c.shapes(L["nwell"]).insert(db.Box(-WD - 240, -WD - 240, HOLE + WD + 240, HOLE + WD + 240))
        c.shapes(L["psd"]).insert(dev.enlarged(180, 180))
    else:                      # an nmos on the substrate the p-tap ties
        for box, _, _ in sides().values():
            c.shapes(L["psd"]).insert(box.enlarged(180, 180))
    pin = "VDD" if tap == "ntap" else "VSS"
    c.shapes(L["metal1_txt"]).insert(db.Text(pin, db.Trans(db.Vector(-WD // 2, HOLE // 2))))
    return c


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("ERROR: usage: ring_pitch.py OUTDIR\n")
        return 2
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    layers = load("ihp-sg13g2").LAYERS
    for name, (tap, side, kind, g0) in CASES.items():
        for tag, g in (("at", AT), ("past", PAST)):
            start = HOLE - g if g0 == "end" else g0
            ly = db.Layout()
            ly.dbu = 0.001
            L = {k: ly.layer(*v) for k, v in layers.items()}
            draw(ly, L, "%s_%s" % (name, tag), tap, side, kind, start, g)
            ly.write(os.path.join(out, "%s_%s.gds" % (name, tag)))
            print("%s_%s %s %s %.3f" % (name, tag, tap, side, g / 1000.0))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
