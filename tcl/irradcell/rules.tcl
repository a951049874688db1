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

# Pitches of the pass array (irc::passarray), um. Rows alternate normal and
# flipped so neighbours share a drain bus (with the gate bar under it) or a
# source bus (with the n-tap strip under it).
#  pa_sgap:     diffusion edge to the source bus (m1 S columns run down into it)
#  pa_bus_h:    height of a metal1/metal2 row bus
#  pa_bar_gap:  diffusion top to the gate bar (dummy poly end 0.13 + poly space 0.21)
#  pa_bar_h:    gate bar height (polycont 0.17 + 2 x 0.05)
#  pa_pad_x:    diffusion end to the gate-bar contact (outer edge of its licon)
#  pa_gstrap_w: metal1 gate strap width at each side
#  pa_strap_w, pa_strap_gap: metal3 vertical source/drain straps
#  pa_pin_h:    metal3 pin bus height (S at the bottom, D at the top)
#  pa_pin_gap:  outermost row bus to the pin bus
#  via2, via2_ext, via3, m3_space: kit minimums (via2.1a+2*via2.4, met3.2, ...)
#  pa_dpc_y:    dummy gate contact below the diffusion (licon to diff 0.19)
namespace eval irc {
    dict set pitch pa_sgap     0.60
    dict set pitch pa_bus_h    0.50
    dict set pitch pa_bar_gap  0.34
    dict set pitch pa_bar_h    0.27
    dict set pitch pa_pad_x    0.43
    dict set pitch pa_gstrap_w 0.40
    dict set pitch pa_strap_w  1.20
    dict set pitch pa_strap_gap 0.40
    dict set pitch pa_pin_h    2.00
    dict set pitch pa_pin_gap  0.40
    dict set pitch pa_dpc_y    0.235
    dict set pitch pa_track_h  0.32
    dict set pitch pa_sense_h  0.50
    # xschem views (xschem units): a schematic row's width and row pitch
    dict set pitch sch_row_w   1400
    dict set pitch sch_row_h   240
    dict set rule via2     0.28
    dict set rule via2_ext 0.10
    dict set rule via3     0.32
    dict set rule m3_space 0.30
    dict set rule m4_space 0.30
    # sheet resistance (ohm/sq, kit typical) for the strap budget
    dict set rule rsh_m1 0.125
    dict set rule rsh_m2 0.125
    dict set rule rsh_m3 0.047
}
