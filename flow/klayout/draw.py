"""The klayout.db drawer of the process-neutral description on a second kit.

    python3 flow/klayout/draw.py DESIGN.json OUTDIR [--fault NAME]

DESIGN.json comes from flow/klayout/describe.tcl (cells/recipe.tcl mapped onto
the kit); the kit's rule table and layers are kits/<kit>/rules.py. Devices are
the kit's PCells (SG13_dev nmos/pmos); the gate poly bar and its contacts, the
body tap, the buses and the ring are drawn here. Writes OUTDIR/<cell>.gds (the
cell and its children) and OUTDIR/<cell>.cdl (its netlist, for the kit's LVS)
for every drawn cell; a fault (--fault) plants one defect for the sign-off to
catch: missize (netlist W of one device +20 %), spacing (two mirror units
pushed together below Activ space: their Activ edges Act_b/2 apart, or D um
apart with --fault spacing=D; tests/t_sg13g2_drc_edge.tcl draws it one grid
step inside Act_b and at it).
"""
import json
import os
import sys

import kitrules  # the one loader of kits/<kit>/rules.py (this folder)



def die(msg):
    sys.stderr.write("ERROR: %s\n" % msg)
    sys.exit(2)


def load_kit(kit):
    """The kit's rule module and its PCell library."""
    try:
        mod = kitrules.load(kit)
    except ValueError as e:
        die(str(e))
    tech = os.path.join(os.environ["PDK_ROOT"], kit, "libs.tech", "klayout")
    sys.path[:0] = [os.path.join(tech, "python"),
                    os.path.join(tech, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return mod


class Drawer:
    """Draws the described cells into one layout; keeps each cell's circuit
    (pins, devices or instances) for the netlist and its ports for the parents."""

    def __init__(self, db, kit, fault="", fault_d=None):
        self.db = db
        self.K = kit
        self.R = kit.RULES
        self.P = kit.PITCH
        self.ly = db.Layout()
        self.ly.dbu = kit.DBU
        self.li = {k: self.ly.layer(*v) for k, v in kit.LAYERS.items()}
        self.cells = {}     # name -> dict(cell, info)
        self.fault = fault
        # the spacing fault's Activ distance between a dummy and its unit
        self.fault_d = kit.RULES["Act_b"] / 2 if fault_d is None else fault_d

    # ---- drawing helpers (um)
    def snap(self, x):
        g = self.K.GRID
        return round(round(x / g) * g, 4)

    def box(self, cell, layer, x1, y1, x2, y2):
        s = self.snap
        cell.shapes(self.li[layer]).insert(self.db.DBox(s(min(x1, x2)), s(min(y1, y2)), s(max(x1, x2)), s(max(y1, y2))))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.li[layer + "_txt"]).insert(self.db.DText(text, self.db.DTrans(self.snap(x), self.snap(y))))

    def conts(self, cell, x1, x2, yc):
        """A row of contacts centred on yc between x1 and x2 (edges of the
        enclosing shape, Cnt_c inside)."""
        c = self.R["Cnt_a"]
        e = self.R["Cnt_c"]
        pitch = self.P["cont_pitch"]
        n = max(1, int((x2 - x1 - 2 * e - c) / pitch) + 1)
        span = (n - 1) * pitch + c
        x0 = (x1 + x2 - span) / 2
        for i in range(n):
            xa = x0 + i * pitch
            self.box(cell, "cont", xa, yc - c / 2, xa + c, yc + c / 2)

    def conts_v(self, cell, y1, y2, xc):
        c = self.R["Cnt_a"]
        e = self.R["Cnt_c"]
        pitch = self.P["cont_pitch"]
        n = max(1, int((y2 - y1 - 2 * e - c) / pitch) + 1)
        span = (n - 1) * pitch + c
        y0 = (y1 + y2 - span) / 2
        for i in range(n):
            ya = y0 + i * pitch
            self.box(cell, "cont", xc - c / 2, ya, xc + c / 2, ya + c)

    def via1(self, cell, x, y, m2=True):
        v = self.R["V1_a"]
        self.box(cell, "via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2)
        e1, e2 = self.R["V1_c"], self.R["V1_c1"]
        self.box(cell, "metal1", x - v / 2 - e1, y - v / 2 - e2, x + v / 2 + e1, y + v / 2 + e2)
        if m2:
            w = self.P["track_w"] / 2
            self.box(cell, "metal2", x - w, y - w, x + w, y + w)

    def pcell(self, dev, w, l, nf):
        """The kit's PCell variant of a device and where its contacts are."""
        name = dev.split("_")[-1]   # sg13_lv_pmos -> pmos
        c = self.ly.create_cell(name, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": nf})
        if c is None:
            die("no PCell %s in SG13_dev for -dev %s" % (name, dev))
        xs = sorted(set(round(x * self.ly.dbu, 4) for x in
                        [(it.shape().box.left + it.shape().box.right) / 2 for it in c.begin_shapes_rec(self.li["cont"])]))
        act = c.dbbox_per_layer(self.li["activ"])
        gates = c.dbbox_per_layer(self.li["gatpoly"])
        return c, dict(scol=xs[0], dcol=xs[-1], act=act, gate=gates)

    # ---- the redundant pair
    def pair(self, d):
        if d["nf"] != 1 or d["style"] != "stacked":
            die("pair %s: only -style stacked -nf 1 is drawn on this kit (got %s, nf %s)" % (d["name"], d["style"], d["nf"]))
        R, P = self.R, self.P
        w, l, typ = float(d["w"]), float(d["l"]), d["type"]
        dev, g = self.pcell(d["dev"], w, l, 1)
        cell = self.ly.create_cell(d["name"])
        xb = g["dcol"] - g["scol"]
        cell.insert(self.db.DCellInstArray(dev.cell_index(), self.db.DTrans(0, 0)))
        cell.insert(self.db.DCellInstArray(dev.cell_index(), self.db.DTrans(self.snap(xb), 0)))
        a = g["act"]
        x1, x2 = a.left, xb + a.right
        ga1, gb2 = g["gate"].left, xb + g["gate"].right
        scol, mcol, dcol = g["scol"], g["dcol"], xb + g["dcol"]
        hs = R["M1_a"] / 2
        # gate poly bar above the row joining both gates, contacted at the
        # mid column and over each gate wide enough to hold a contact
        yb = w + P["gbar_gap"]
        bar_h = R["Cnt_a"] + 2 * R["Cnt_d"] + 0.02
        self.box(cell, "gatpoly", ga1, w, ga1 + (g["gate"].right - g["gate"].left), yb + bar_h)
        self.box(cell, "gatpoly", xb + g["gate"].left, w, gb2, yb + bar_h)
        self.box(cell, "gatpoly", ga1, yb, gb2, yb + bar_h)
        yg = yb + bar_h / 2
        c = R["Cnt_a"]
        xs = [mcol]
        if l >= c + 2 * R["Cnt_d"]:
            xs += [ga1 + l / 2, xb + g["gate"].left + l / 2]
        for x in xs:
            self.box(cell, "cont", x - c / 2, yg - c / 2, x + c / 2, yg + c / 2)
        gl = (yg - 0.11, yg + 0.11)
        self.box(cell, "metal1", ga1, gl[0], gb2, gl[1])
        # S bus below the row; the S column runs down to it
        sb = (-P["bus_gap"] - P["bus_h"], -P["bus_gap"])
        self.box(cell, "metal1", x1, sb[0], x2, sb[1])
        self.box(cell, "metal1", scol - hs, sb[1], scol + hs, 0)
        # body tap strip below the S bus: ntap in the well (p), ptap in pSD (n)
        tb = (sb[0] - P["tap_gap"] - P["tap_h"], sb[0] - P["tap_gap"])
        self.box(cell, "activ", x1, tb[0], x2, tb[1])
        self.conts(cell, x1, x2, (tb[0] + tb[1]) / 2)
        self.box(cell, "metal1", x1 + R["Cnt_c"] - 0.01, tb[0] + 0.1, x2 - R["Cnt_c"] + 0.01, tb[1] - 0.1)
        if typ == "p":
            self.box(cell, "nwell", x1 - R["NW_c"], tb[0] - R["NW_e"], x2 + R["NW_c"], w + R["NW_c"])
        else:
            e = R["pSD_c"]
            self.box(cell, "psd", x1 - e, tb[0] - e, x2 + e, tb[1] + e)
        self.label(cell, "metal1", "D", dcol, w / 2)
        self.label(cell, "metal1", "G", (ga1 + gb2) / 2, yg)
        self.label(cell, "metal1", "S", (x1 + x2) / 2, (sb[0] + sb[1]) / 2)
        self.label(cell, "metal1", "B", (x1 + x2) / 2, (tb[0] + tb[1]) / 2)
        W = "%gu" % w
        L = "%gu" % l
        devs = [("MA", "MID", "G", "S", "B"), ("MB", "D", "G", "MID", "B")]
        lines = ["%s %s %s %s %s %s W=%s L=%s ng=1 m=1" % (n, dd, gg, ss, bb, d["dev"], W, L) for n, dd, gg, ss, bb in devs]
        sd = cell.dbbox_per_layer(self.li["psd"])
        info = dict(type=typ, w=w, l=l, x1=x1, x2=x2, scol=scol, mcol=mcol, dcol=dcol, ga1=ga1, gb2=gb2,
                    psd=(sd.bottom, sd.top, x1 - sd.left) if not sd.empty() else None,
                    gl=gl, sb=sb, tb=tb, yg=yg, pins=["D", "G", "S", "B"], lines=lines)
        self.cells[d["name"]] = dict(cell=cell, info=info)

    # ---- the mirror: units in the described sequence, dummies at each end
    def mirror(self, d):
        R, P = self.R, self.P
        u = self.cells.get(d["unit"])
        if u is None:
            die("mirror %s: unit %s was not drawn" % (d["name"], d["unit"]))
        if d["rows"] != 1:
            die("mirror %s: one row only on this kit (got -rows %s)" % (d["name"], d["rows"]))
        ui = u["info"]
        rail = d["rail"]
        seq = "D" * d["dummies"] + d["seq"] + "D" * d["dummies"]
        cell = self.ly.create_cell(d["name"])
        uw = ui["x2"] - ui["x1"]
        gap = float(d.get("spacing", P["unit_gap"]))
        xs = []
        for k, letter in enumerate(seq):
            x = k * (uw + gap) - ui["x1"]
            if self.fault == "spacing" and k == 1:
                # planted: the first active unit pushed into the dummy, Activ
                # edges fault_d apart
                x -= gap - self.fault_d
            xs.append(x)
            cell.insert(self.db.DCellInstArray(u["cell"].cell_index(), self.db.DTrans(self.snap(x), 0)))
        w = ui["w"]
        hs = R["M1_a"] / 2
        X1, X2 = xs[0] + ui["x1"], xs[-1] + ui["x2"]
        # S bus, tap strip (and its metal) run through: all units share the rail
        self.box(cell, "metal1", X1, ui["sb"][0], X2, ui["sb"][1])
        tb = ui["tb"]
        self.box(cell, "activ", X1, tb[0], X2, tb[1])
        self.box(cell, "metal1", X1 + 0.06, tb[0] + 0.1, X2 - 0.06, tb[1] - 0.1)
        if ui["type"] == "p":
            self.box(cell, "nwell", X1 - R["NW_c"], tb[0] - R["NW_e"], X2 + R["NW_c"], w + R["NW_c"])
        else:
            e = R["pSD_c"]
            self.box(cell, "psd", X1 - e, tb[0] - e, X2 + e, tb[1] + e)
        if ui["psd"]:
            # the units' pSD joined across the gaps (pSD.b: no gap under 0.31)
            b, t, m = ui["psd"]
            self.box(cell, "psd", X1 - m, b, X2 + m, t)
        for k in range(len(seq) - 1):
            xg = (xs[k] + ui["x2"] + xs[k + 1] + ui["x1"]) / 2
            self.box(cell, "metal1", xg - 0.15, tb[1] - 0.1, xg + 0.15, ui["sb"][0])
        # tracks: IN above the gate line, each output below the tap
        tw = P["track_w"]
        yin = (ui["gl"][1] + P["track_gap"], ui["gl"][1] + P["track_gap"] + tw)
        outs = ["OUT"] if len(d["counts"]) == 2 else ["OUT%d" % i for i in range(1, len(d["counts"]))]
        ytr = {}
        for i, o in enumerate(outs):
            top = tb[0] - P["track_gap"] - i * (tw + P["track_gap"])
            ytr[o] = (top - tw, top)
        letters = "ABCDEFGHI"
        act = [k for k, c in enumerate(seq) if c != "D"]
        xa, xz = xs[act[0]] + ui["x1"], xs[act[-1]] + ui["x2"]
        self.box(cell, "metal2", xa, yin[0], xz, yin[1])
        for o in outs:
            self.box(cell, "metal2", xa, ytr[o][0], xz, ytr[o][1])
        insts = []
        for k, c in enumerate(seq):
            x = xs[k]
            if c == "D":
                # dummy: gate, drain, source and body on the rail
                self.box(cell, "metal1", x + ui["scol"] - hs, w, x + ui["scol"] + hs, ui["gl"][1])
                self.box(cell, "metal1", x + ui["scol"] - hs, ui["gl"][0], x + ui["ga1"] + 0.01, ui["gl"][1])
                self.box(cell, "metal1", x + ui["dcol"] - hs, ui["sb"][1], x + ui["dcol"] + hs, 0)
                insts.append(("XD%d" % k, [rail, rail, rail, rail]))
                continue
            # gate line bridged to the next active unit
            if k + 1 < len(seq) and seq[k + 1] != "D":
                self.box(cell, "metal1", x + ui["gb2"] - 0.01, ui["gl"][0], xs[k + 1] + ui["ga1"] + 0.01, ui["gl"][1])
            xd = x + ui["dcol"]
            yv = w / 2
            self.via1(cell, xd, yv)
            if c == "A":
                self.box(cell, "metal2", xd - tw / 2, yv, xd + tw / 2, yin[1])
                # the diode: IN to the gate line at the unit's mid column
                xm = x + ui["mcol"]
                self.via1(cell, xm, ui["yg"], m2=False)
                self.box(cell, "metal2", xm - tw / 2, ui["yg"] - tw / 2, xm + tw / 2, yin[1])
                net = "IN"
            else:
                o = outs[letters.index(c) - 1]
                self.box(cell, "metal2", xd - tw / 2, ytr[o][0], xd + tw / 2, yv)
                net = o
            insts.append(("X%s%d" % (c, k), [net, "IN", rail, rail]))
        xc = (xa + xz) / 2
        self.label(cell, "metal2", "IN", xc, sum(yin) / 2)
        for o in outs:
            self.label(cell, "metal2", o, xc, sum(ytr[o]) / 2)
        self.label(cell, "metal1", rail, (X1 + X2) / 2, sum(ui["sb"]) / 2)
        pins = ["IN"] + outs + [rail]
        labels = [("metal2", "IN", xc, sum(yin) / 2)] + [("metal2", o, xc, sum(ytr[o]) / 2) for o in outs] + \
                 [("metal1", rail, (X1 + X2) / 2, sum(ui["sb"]) / 2)]
        info = dict(type=ui["type"], pins=pins, insts=[(n, nets, d["unit"]) for n, nets in insts],
                    labels=labels, sb=ui["sb"], X1=X1, X2=X2, rail=rail)
        self.cells[d["name"]] = dict(cell=cell, info=info)

    # ---- the tap ring around a cell, tied to its pin
    def ring(self, d):
        R, P = self.R, self.P
        m = self.cells.get(d["around"])
        if m is None:
            die("ring %s: cell %s was not drawn" % (d["name"], d["around"]))
        mi = m["info"]
        cell = self.ly.create_cell(d["name"])
        cell.insert(self.db.DCellInstArray(m["cell"].cell_index(), self.db.DTrans(0, 0)))
        bb = m["cell"].dbbox()
        g, wd = P["ring_gap"], float(d["width"])
        ix1, iy1, ix2, iy2 = bb.left - g, bb.bottom - g, bb.right + g, bb.top + g
        ox1, oy1, ox2, oy2 = ix1 - wd, iy1 - wd, ix2 + wd, iy2 + wd
        sides = [(ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2), (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2)]
        for (a, b, c, e) in sides:
            self.box(cell, "activ", a, b, c, e)
        em = 0.05
        for (a, b, c, e) in sides[:2]:
            self.conts(cell, a, c, (b + e) / 2)
            self.box(cell, "metal1", a + em, b + em, c - em, e - em)
        for (a, b, c, e) in sides[2:]:
            self.conts_v(cell, b + 0.4, e - 0.4, (a + c) / 2)
            self.box(cell, "metal1", a + em, b - em, c - em, e + em)
        if d["tap"] == "ntap":
            n = R["NW_e"]
            self.box(cell, "nwell", ox1 - n, oy1 - n, ox2 + n, oy2 + n)
        else:
            e = R["pSD_c"]
            for (a, b, c, f) in sides:
                self.box(cell, "psd", a - e, b - e, c + e, f + e)
        # tie: the guarded cell's rail bus to both ring sides
        if d["pin"] == mi.get("rail"):
            sb = mi["sb"]
            self.box(cell, "metal1", ix1 - em, sb[0], mi["X1"] + 0.01, sb[1])
            self.box(cell, "metal1", mi["X2"] - 0.01, sb[0], ix2 + em, sb[1])
        for (lay, t, x, y) in mi["labels"]:
            self.label(cell, lay, t, x, y)
        pins = list(mi["pins"])
        if d["pin"] not in pins:
            pins.append(d["pin"])
            self.label(cell, "metal1", d["pin"], (ox1 + ix1) / 2, (iy1 + iy2) / 2)
        info = dict(pins=pins, insts=[("X1", list(mi["pins"]), d["around"])], ring=(ox1, oy1, ox2, oy2, wd), tap=d["tap"], pin=d["pin"])
        self.cells[d["name"]] = dict(cell=cell, info=info)

    # ---- views
    def cdl(self, name, done=None):
        """The netlist of a cell and the cells under it, children first."""
        done = set() if done is None else done
        if name in done:
            return ""
        done.add(name)
        i = self.cells[name]["info"]
        out = ""
        body = list(i.get("lines", []))
        for n, nets, sub in i.get("insts", []):
            out += self.cdl(sub, done)
            body.append("%s %s %s" % (n, " ".join(nets), sub))
        if self.fault == "missize" and "lines" in i:
            body[0] = body[0].replace("W=%gu" % i["w"], "W=%gu" % (i["w"] * 1.2))
        return out + ".SUBCKT %s %s\n%s\n.ENDS %s\n" % (name, " ".join(i["pins"]), "\n".join(body), name)

    def write(self, name, outdir):
        c = self.cells[name]["cell"]
        opt = self.db.SaveLayoutOptions()
        opt.clear_cells()
        opt.add_cell(c.cell_index())
        opt.write_context_info = False
        gds = os.path.join(outdir, name + ".gds")
        self.ly.write(gds + ".tmp", opt)
        os.replace(gds + ".tmp", gds)
        with open(os.path.join(outdir, name + ".cdl.tmp"), "w") as fh:
            fh.write("* %s on %s: written by flow/klayout/draw.py from the process-neutral description\n" % (name, self.K.KIT))
            fh.write(self.cdl(name))
        os.replace(os.path.join(outdir, name + ".cdl.tmp"), os.path.join(outdir, name + ".cdl"))


def parse_fault(args):
    """--fault NAME: (name, distance or None). spacing=D sets the spacing
    fault's Activ distance D (um, positive; on the kit's grid, checked by
    the drawer's caller once the kit is known)."""
    if not args:
        return "", None
    name, _, d = args[-1].partition("=")
    if args[0] != "--fault" or len(args) != 2 or name not in ("missize", "spacing") or (d and name != "spacing"):
        die("--fault takes missize or spacing[=D] (got %s)" % " ".join(args))
    if not d:
        return name, None
    try:
        v = float(d)
    except ValueError:
        v = -1
    if v <= 0:
        die("--fault spacing=D: D '%s' is not a positive distance (um)" % d)
    return name, v


def main(argv):
    if len(argv) < 3:
        die("usage: draw.py DESIGN.json OUTDIR [--fault missize|spacing[=D]]")
    design, outdir = argv[1], argv[2]
    fault, fault_d = parse_fault(argv[3:])
    with open(design) as fh:
        desc = json.load(fh)
    kit = load_kit(desc["kit"])
    if fault_d is not None and abs(fault_d / kit.GRID - round(fault_d / kit.GRID)) > 1e-6:
        die("--fault spacing=D: D %g is off the %g um grid of %s" % (fault_d, kit.GRID, kit.KIT))
    import klayout.db as db
    dr = Drawer(db, kit, fault, fault_d)
    os.makedirs(outdir, exist_ok=True)
    drawn = []
    for d in desc["cells"]:
        k = d["kind"]
        if k == "block":
            print("not drawn on %s: %s (issue 17: curmon is ported later)" % (desc["kit"], d["name"]))
            continue
        if k == "shifter":
            print("not drawn on %s: %s (the native nfet_03v3_nvt has no counterpart on this kit)" % (desc["kit"], d["name"]))
            continue
        getattr(dr, k)(d)
        drawn.append(d["name"])
    for n in drawn:
        dr.write(n, outdir)
    # the manifest the sign-off reads: name kind [tap pin], one cell a line
    with open(os.path.join(outdir, "manifest.txt"), "w") as fh:
        for d in desc["cells"]:
            if d["name"] in drawn:
                extra = " %s %s" % (d["tap"], d["pin"]) if d["kind"] == "ring" else ""
                fh.write("%s %s%s\n" % (d["name"], d["kind"], extra))
    print("drew %s into %s%s" % (" ".join(drawn), outdir, " (fault %s)" % " ".join(argv[4:]) if fault else ""))


if __name__ == "__main__":
    main(sys.argv)
