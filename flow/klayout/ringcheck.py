"""The ring-closure check on a second kit's geometry (klayout.db regions).

    python3 flow/klayout/ringcheck.py KIT GDS TOP TAP PIN

The same four questions as the SKY130 check (irc::ringcheck, checks.tcl),
asked of the flattened GDS: the tap ring (TAP ntap: Activ in NWell outside
pSD; ptap: Activ in pSD outside NWell) is one closed shape, every gate of the
cell lies inside its hole, it is contacted along each of its four sides with
no gap above the kit's ring pitch (rules.py PITCH ring_pitch), and its metal1
reaches the label PIN. Prints one PASS/FAIL line per question (the contact
question once per side: 7 lines) and exits 1 on any FAIL, 2 on bad input.
"""
import os
import sys

import klayout.db as db

from kitrules import load


def die(msg):
    sys.stderr.write("ERROR: %s\n" % msg)
    sys.exit(2)


def load_kit(kit):
    """The kit's rules, which must hold the ring pitch."""
    try:
        K = load(kit)
    except ValueError as e:
        die(str(e))
    if "ring_pitch" not in getattr(K, "PITCH", {}):
        die("KIT %s: its rules.py has no PITCH ring_pitch" % kit)
    return K


def closed_ring(ring, gates):
    """The tap polygon with a hole holding the most gates: (polygon, n) or None."""
    best = None
    for p in ring.each():
        if p.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(p.each_point_hull())))
        n = gates.inside(hull - db.Region(p)).count()
        if best is None or n > best[1]:
            best = (p, n)
    return best


def side_bands(p):
    """Each side of the ring as (name, band, axis): the band runs between the
    outer edge and the hole along the hole's extent (corners left out, as in
    irc::ring_contacted), so a gap is measured from the hole's corners."""
    o = p.bbox()
    i = (db.Region(db.Polygon(list(p.each_point_hull()))) - db.Region(p)).bbox()
    return [("bottom", db.Box(i.left, o.bottom, i.right, i.bottom), "x"),
            ("top", db.Box(i.left, i.top, i.right, o.top), "x"),
            ("left", db.Box(o.left, i.bottom, i.left, i.top), "y"),
            ("right", db.Box(i.right, i.bottom, o.right, i.top), "y")]


def largest_gap(cuts, band, axis):
    """The longest stretch of BAND along AXIS no cut covers: (gap, start) in
    dbu, or None when no cut lies in the band."""
    lo, hi = (band.left, band.right) if axis == "x" else (band.bottom, band.top)
    iv = sorted((b.left, b.right) if axis == "x" else (b.bottom, b.top)
                for b in (q.bbox() for q in (cuts & db.Region(band)).each()))
    if not iv:
        return None
    gap, at, pos = 0, lo, lo
    for a, b in iv + [(hi, hi)]:
        if a - pos > gap:
            gap, at = a - pos, pos
        pos = max(pos, b)
    return gap, at


def contacted(say, p, cuts, pitch, dbu):
    """One line per side: contacted along it, no gap above PITCH (dbu)."""
    um = lambda v: "%.3f" % (v * dbu)
    for side, band, axis in side_bands(p):
        g = largest_gap(cuts, band, axis)
        what = "contacted on the %s side" % side
        if g is None:
            say(False, "%s: no Cont under Metal1" % what)
        elif g[0] > pitch:
            say(False, "%s: Cont under Metal1 gap %s um > pitch %s um (%s %s..%s)"
                % (what, um(g[0]), um(pitch), axis, um(g[1]), um(g[1] + g[0])))
        else:
            say(True, "%s (Cont under Metal1, largest gap %s um <= pitch %s um)" % (what, um(g[0]), um(pitch)))


def tied(c, ly, K, m1, rc, pin):
    """The metal1 over the ring's contacts reaches a PIN label: (ok, note)."""
    t = m1.interacting(rc)
    pts = [it.trans() * db.Point(it.shape().text.x, it.shape().text.y)
           for it in c.begin_shapes_rec(ly.layer(*K.LAYERS["metal1_txt"]))
           if it.shape().is_text() and it.shape().text.string == pin]
    hit = any(t.interacting(db.Region(db.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1))).count() for q in pts)
    return bool(pts) and hit, "" if pts else ": no such label"


def main(argv):
    if len(argv) != 6:
        die("usage: ringcheck.py KIT GDS TOP TAP PIN")
    kit, gds, top, tap, pin = argv[1:]
    if tap not in ("ntap", "ptap"):
        die("TAP must be ntap or ptap, got '%s'" % tap)
    K = load_kit(kit)
    if not os.path.exists(gds):
        die("GDS %s: no such file" % gds)
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(top)
    if c is None:
        die("TOP %s: no such cell in %s" % (top, gds))

    def reg(name):
        return db.Region(c.begin_shapes_rec(ly.layer(*K.LAYERS[name]))).merged()

    act, poly, nw, psd = reg("activ"), reg("gatpoly"), reg("nwell"), reg("psd")
    cont, m1 = reg("cont"), reg("metal1")
    ring = (act & nw) - psd if tap == "ntap" else (act & psd) - nw
    gates = act & poly
    fails = 0

    def say(ok, what):
        nonlocal fails
        print("%s %s %s: %s" % ("PASS" if ok else "FAIL", top, tap, what))
        fails += 0 if ok else 1

    best = closed_ring(ring, gates)
    say(best is not None, "ring closed (a tap shape with a hole)")
    if best is None:
        return 1
    p, n = best
    say(n == gates.count() and n > 0, "encloses every gate (%d of %d)" % (n, gates.count()))
    rc = cont & db.Region(p)
    # SG13G2's Cont joins Activ to Metal1 directly: SKY130's two cuts (licon
    # tap-li, mcon li-metal1) are one here, so the tap is strapped where a
    # Cont on the ring lies under Metal1; a Cont without Metal1 ties nothing
    pitch = int(round(K.PITCH["ring_pitch"] / ly.dbu))
    contacted(say, p, rc & m1, pitch, ly.dbu)
    ok, note = tied(c, ly, K, m1, rc, pin)
    say(ok, "tied to %s (metal1 from its contacts to the %s label%s)" % (pin, pin, note))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
