# The one place that defines devices, design rules and pitches.
# Every primitive reads its dimensions from here (microns, SKY130 rule names
# in the comments refer to the kit's Magic DRC deck).

namespace eval irc {
    # Devices the package draws. type: n|p; layer: Magic transistor type;
    # wmin/lmin: the kit generator's per-finger minimums (sky130A.tcl _defaults).
    variable devices {
        nfet_01v8     {type n layer nmos    wmin 0.42 lmin 0.15 sym nfet_01v8.sym}
        nfet_01v8_lvt {type n layer nmoslvt wmin 0.42 lmin 0.15 sym nfet_01v8_lvt.sym}
        pfet_01v8     {type p layer pmos    wmin 0.42 lmin 0.15 sym pfet_01v8.sym}
        pfet_01v8_lvt {type p layer pmoslvt wmin 0.42 lmin 0.35 sym pfet_01v8_lvt.sym}
    }
    # Sanity maxima (not kit rules): keep cells drawable in one row.
    variable wmax 100.0
    variable lmax 100.0
    variable nfmax 64

    # Design rules used by the drawing code (um).
    variable rule [dict create \
        grid        0.005 \
        cont        0.17  \
        cont_gate   0.08  \
        cont_diffend 0.06 \
        cont_inset  0.06  \
        li_ext      0.08  \
        m1_ext      0.06  \
        m1_side     0.03  \
        m1_min      0.14  \
        m1_space    0.14  \
        diff_space  0.27  \
        poly_end    0.13  \
        poly_space  0.21  \
        poly_min    0.15  \
        pc_encl_x   0.08  \
        pc_encl_y   0.05  \
        pc_diff     0.24  \
        via1        0.26  \
        via1_ext    0.03  \
        m2_min      0.14  \
        m2_space    0.14  \
        tap_h       0.41  \
        well_encl   0.18  \
        ntap_well   0.18  \
        ptap_well   0.13  \
        ndiff_well  0.34  \
        pcont_lat   0.25  \
    ]

    # Pitches of the pair drawing, derived once from the rules above.
    #  strip:    inner diffusion strip between two gates (contact + 2 x gate spacing)
    #  endstrip: outer diffusion strip (contact + gate spacing + end enclosure)
    #  bus_h:    height of a metal1 bus (S, D, tap)
    #  bus_gap:  vertical clearance from diffusion to a bus
    variable pitch [dict create \
        strip    0.33 \
        endstrip 0.31 \
        bus_h    0.30 \
        bus_gap  0.60 \
        gate_bar 0.27 \
        split_gap_min 0.89 \
    ]

    # Default gate spacing of the split style. The reference paper needs
    # 0.35 um between the gates of an SOI redundant pair; on bulk the two
    # junctions share a well, and diffusion collection reaches about a
    # micron, so 1.0 um is the default: the largest a 1:4 mirror row can
    # afford without doubling its width, and above split_gap_min (two end
    # strips plus diff/tap.3).
    variable split_gap_default 1.0
}

proc irc::r {key} {
    variable rule
    return [dict get $rule $key]
}

proc irc::pitch {key} {
    variable pitch
    return [dict get $pitch $key]
}

proc irc::devinfo {dev {key ""}} {
    variable devices
    if {![dict exists $devices $dev]} {
        error "irc: unknown device '$dev' (-dev): allowed [join [dict keys $devices] {, }]"
    }
    if {$key eq ""} { return [dict get $devices $dev] }
    return [dict get $devices $dev $key]
}

# Snap a length in um to the manufacturing grid (round to nearest).
proc irc::snap {x} {
    set g [r grid]
    return [expr {round($x / $g) * $g}]
}

# Pitches of the mirror (irc::mirror) and the tap ring (irc::ring), um.
#  mir_space:    default gap between neighbouring unit bounding boxes (-spacing)
#  mir_vert_w:   metal1 riser from a unit's G pad / D bus up to the tracks
#  mir_track_w:  metal2 track height (a via1 with its metal enclosure)
#  mir_clear:    unit top to the first track
#  mir_track_gap: between the two metal2 tracks (IN, OUT)
#  mir_row_gap:  top track to the next row's tap
#  mir_side:     row end to the inter-row risers (rows > 1)
#  ring_gap:     default clearance from the guarded cell's bbox to the ring
#  ring_wmin:    narrowest ring (licon 0.17 + 2 x 0.08 tap enclosure)
#  ring_pitch:   largest contact gap along a ring side the ring check allows
namespace eval irc {
    dict set pitch mir_space     0.30
    dict set pitch mir_vert_w    0.23
    dict set pitch mir_track_w   0.32
    dict set pitch mir_clear     0.30
    dict set pitch mir_track_gap 0.30
    dict set pitch mir_row_gap   0.50
    dict set pitch mir_side      0.40
    dict set pitch ring_gap      0.50
    dict set pitch ring_gap_min  0.30
    dict set pitch ring_wmin     0.33
    dict set pitch ring_pitch    2.00
}
