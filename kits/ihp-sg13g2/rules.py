"""SG13G2 rule table and layer map for the klayout.db drawer (flow/klayout/draw.py).

Values in um, from the kit's DRC rule table
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json; rule names as
there). Pitches below the rules are choices, each said to be one.
"""

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 0.005

# GDS layer/datatype of each drawn layer; *_TXT: the labels LVS reads.
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1_txt": (8, 25), "metal2_txt": (10, 25),
    "metal1_pin": (8, 2), "metal2_pin": (10, 2),
}

RULES = {
    "Act_b": 0.21,    # Activ space
    "Gat_a": 0.13,    # GatPoly width
    "Gat_c": 0.18,    # GatPoly extension over Activ
    "Gat_d": 0.07,    # GatPoly space to Activ
    "Cnt_a": 0.16,    # Cont size
    "Cnt_b": 0.18,    # Cont space
    "Cnt_c": 0.07,    # Activ enclosure of Cont
    "Cnt_d": 0.07,    # GatPoly enclosure of Cont
    "Cnt_e": 0.14,    # Cont on GatPoly space to Activ
    "M1_a": 0.16,     # Metal1 width
    "M1_b": 0.18,     # Metal1 space
    "V1_a": 0.19,     # Via1 size
    "V1_b": 0.22,     # Via1 space
    "V1_c": 0.01,     # Metal1 enclosure of Via1
    "V1_c1": 0.05,    # Metal1 enclosure of Via1, two opposite sides
    "Mn_a": 0.20,     # Metal2 width
    "Mn_b": 0.21,     # Metal2 space
    "Mn_c1": 0.05,    # Metal2 enclosure of Via1, two opposite sides
    "pSD_c": 0.18,    # pSD enclosure of pActiv
    "pSD_d": 0.18,    # pSD space to nActiv
    "NW_c": 0.31,     # NWell enclosure of pActiv
    "NW_e": 0.24,     # NWell enclosure of nActiv (n-tap)
    "NW_d": 0.31,     # NWell space to nActiv outside it
}

# Choices (no rule fixes them; each clears the rules named):
PITCH = {
    "unit_gap": 0.60,     # units of a mirror apart (Activ, M1, pSD clear; > Act_b)
    "tap_h": 0.50,        # the pair's body-tap strip height (> Cnt_a + 2 Cnt_c)
    "bus_h": 0.30,        # metal1 S bus height (> M1_a)
    "bus_gap": 0.50,      # Activ row to S bus (> M1_b; pSD_d to the tap below)
    "tap_gap": 0.50,      # S bus to body tap strip (> M1_b and pSD_d + pSD_c)
    "gbar_gap": 0.18,     # Activ top to the gate poly bar (= Gat_c, > Gat_d)
    "track_w": 0.30,      # metal2 track width (> Mn_a)
    "track_gap": 0.60,    # G line to the IN track, tap to the OUT track (> Mn_b)
    "ring_gap": 1.00,     # mirror bbox to the tap ring (> NW_c, pSD_d)
    "cont_pitch": 0.36,   # contacts along a strip (Cnt_a + Cnt_b + 0.02)
    # largest stretch along a tap ring's side with no Cont under Metal1
    # (flow/klayout/ringcheck.py): a design choice for the substrate tap's
    # resistance, not a kit rule (LU.a/LU.b bound the distance to a tap, not
    # the contacts along it); the same value and reason as SKY130's
    # rules.tcl ring_pitch. tests/cases/sg13g2/ring_pitch.py holds it:
    # 2.000 um passes, 2.005 um fails (t_sg13g2_ring_pitch)
    "ring_pitch": 2.00,
}
