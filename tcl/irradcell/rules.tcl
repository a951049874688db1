# The one place that defines devices (and their limits), design rules and
# pitches. Every primitive reads its dimensions from here (microns; SKY130
# rule names in the comments refer to the kit's Magic DRC deck); a pitch is
# either computed from the rules or a design choice said to be one.

namespace eval irc {
    # The one table of the devices the package draws and their limits.
    # type: n|p|cap; layer: Magic transistor type; sym: the kit's xschem
    # symbol; wmin/lmin (and the cap's wmax/lmax): the kit generator's
    # per-finger limits (sky130A.tcl sky130::sky130_fd_pr__DEV_defaults,
    # which irc::devinfo reads instead when it runs in Magic; the test
    # t_devices.magic.tcl holds the two equal).
    # Voltage limits of the thin-oxide 1.8 V fets (the datasheet's absolute
    # maximum ratings read them): vds/vgs the largest |V_DS|, |V_GS|; vbs the
    # V_BS range {lo hi} as the kit writes it (n: +0.3 forward to -1.95, p:
    # -0.1 forward to +1.95), from the kit document vdoc names for DEV.
    # nat: the native (zero-threshold) nfet, thick oxide, drawn only by
    # irc::shifter: diff/dcont its MV diffusion and contact; lbin the
    # largest L on the grid inside the model's bins (combined/sky130.lib.spice
    # bins nfet_03v3_nvt for L 0.5 .. 0.90799999 um: L = 0.908 and 1 find no
    # model, measured by the hand analysis, docs/hand-analysis.md).
    variable devices {
        nfet_01v8     {type n layer nmos    wmin 0.42 lmin 0.15 sym nfet_01v8.sym
                       vds 1.95 vgs 1.95 vbs {-1.95 0.3}}
        nfet_01v8_lvt {type n layer nmoslvt wmin 0.42 lmin 0.15 sym nfet_01v8_lvt.sym
                       vds 1.95 vgs 1.95 vbs {-1.95 0.3}}
        pfet_01v8     {type p layer pmos    wmin 0.42 lmin 0.15 sym pfet_01v8.sym
                       vds 1.95 vgs 1.95 vbs {-0.1 1.95}}
        pfet_01v8_lvt {type p layer pmoslvt wmin 0.42 lmin 0.35 sym pfet_01v8_lvt.sym
                       vds 1.95 vgs 1.95 vbs {-0.1 1.95}}
        nfet_03v3_nvt {type nat layer nnfet wmin 0.42 lmin 0.5 lbin 0.905 diff mvndiff dcont mvndiffc sym nfet_03v3_nvt.sym}
        cap_mim_m3_1  {type cap wmin 2 lmin 2 wmax 30 lmax 30 sym cap_mim_m3_1.sym}
    }
    # The kit document of the fets' voltage limits (DEV: the device name):
    # "Operating Voltages where SPICE models are valid".
    variable vdoc "skywater-pdk docs/rules/device-details/DEV/index.rst (Operating Voltages where SPICE models are valid)"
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

    # Pitches of the pair drawing (irc::pair), um. Derived from the rules
    # above (irc::derive, below): strip, endstrip, gate_bar, split_gap_min.
    # Chosen (no rule fixes them; each clears the rules named):
    #  bus_h:    height of a metal1 bus (S, D, tap), above met1.1 0.14 so the
    #            bus carries a mirror's current with room for its vias
    #  bus_gap:  vertical clearance from diffusion to a bus: clears the gate
    #            bar (0.20 + gate_bar above the diffusion) by met1 spacing
    variable pitch [dict create \
        bus_h    0.30 \
        bus_gap  0.60 \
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

# A device's row of the table, or one KEY of it. In Magic the limits come
# from the kit generator's own defaults (the table's source) when it has
# them, written like the table's (0.420 -> 0.42).
proc irc::devinfo {dev {key ""}} {
    variable devices
    if {![dict exists $devices $dev]} {
        error "irc: unknown device '$dev' (-dev): allowed [join [devtypes] {, }]"
    }
    if {$key eq ""} { return [dict get $devices $dev] }
    set kit ::sky130::sky130_fd_pr__${dev}_defaults
    if {$key in {wmin lmin wmax lmax} && [info commands $kit] ne "" && [dict exists [$kit] $key]} {
        return [decimal [dict get [$kit] $key]]
    }
    return [decimal [dict get $devices $dev $key]]
}

# A number written without trailing zeros (2.00 -> 2, 0.420 -> 0.42).
proc irc::decimal {x} {
    if {![string is double -strict $x]} { return $x }
    set s [string trimright [format %.4f $x] 0]
    return [string trimright $s .]
}

# Snap a length in um to the manufacturing grid (round to nearest).
proc irc::snap {x} {
    set g [r grid]
    return [expr {round($x / $g) * $g}]
}

# A pitch computed from rules, as a decimal of the grid (so it is the same
# number as the one typed before: geometry stays byte-identical).
proc irc::derive {x} {
    return [expr {double([format %.4f [uplevel 1 [list expr $x]]])}]
}

# The pair pitches that follow from the rules:
#  strip:         inner diffusion strip between two gates (contact + 2 x gate spacing)
#  endstrip:      outer diffusion strip (contact + gate spacing + end enclosure)
#  gate_bar:      poly bar over the gates (polycont + 2 x its poly enclosure)
#  split_gap_min: split style, nearest gates: two end strips plus diff/tap.3
namespace eval irc {
    dict set pitch strip    [derive {[r cont] + 2*[r cont_gate]}]
    dict set pitch endstrip [derive {[r cont] + [r cont_gate] + [r cont_diffend]}]
    dict set pitch gate_bar [derive {[r cont] + 2*[r pc_encl_y]}]
    dict set pitch split_gap_min [derive {2*[pitch endstrip] + [r diff_space]}]
}

# Devices of one type (n, p, cap; "" for both transistor types).
proc irc::devtypes {{type ""}} {
    variable devices
    set out {}
    dict for {d info} $devices {
        set t [dict get $info type]
        if {($type eq "" && $t in {n p}) || $t eq $type} { lappend out $d }
    }
    return $out
}

# The smallest limit KEY (wmin, lmin) over the devices of a type: the lower
# end of an option's range before -dev is known.
proc irc::devmin {key {type ""}} {
    return [tcl::mathfunc::min {*}[lmap d [devtypes $type] {devinfo $d $key}]]
}

# A device's size against its limits (per finger): errors name the option
# and the allowed range. nf: fingers sharing the width w.
proc irc::check_size {cmd dev w l {nf 1}} {
    set wmin [devinfo $dev wmin]; set lmin [devinfo $dev lmin]
    set wf [expr {$w / double($nf)}]
    if {$wf < $wmin - 1e-9 && $nf > 1} {
        error "$cmd: -w $w with -nf $nf gives [um $wf] um per finger, below the kit minimum $wmin um for $dev (allowed -w >= [um [expr {$wmin*$nf}]])"
    }
    if {$wf < $wmin - 1e-9} {
        error "$cmd: -w $w below the kit minimum $wmin um for $dev (allowed -w >= $wmin)"
    }
    if {$l < $lmin - 1e-9} {
        error "$cmd: -l $l below the kit minimum $lmin um for $dev (allowed -l >= $lmin)"
    }
}

# Each OPT (an option of the parsed dict p) on the 0.005 um grid.
proc irc::check_grid {cmd p args} {
    foreach k $args {
        if {![ongrid [dict get $p $k]]} { error "$cmd: -$k [dict get $p $k] is off the 0.005 um grid" }
    }
}

# Pitches of the mirror (irc::mirror) and the tap ring (irc::ring), um.
#  mir_space:    default gap between neighbouring unit bounding boxes
#                (-spacing; chosen above diff/tap.3 0.27)
#  mir_vert_w:   metal1 riser from a unit's G pad / D bus up to the tracks
#                (derived: as wide as a contact column's metal1)
#  mir_track_w:  metal2 track height (derived: a via1 with its metal enclosure)
#  mir_clear, mir_track_gap, mir_row_gap, mir_side (chosen, each above
#                met2.2 0.14): unit top to the first track; between two
#                tracks; top track to the next row's tap; row end to the
#                inter-row risers (rows > 1)
#  ring_gap, ring_gap_min (chosen): default and least clearance from the
#                guarded cell's bbox to the ring
#  ring_wmin:    narrowest ring (derived: licon + 2 x its tap enclosure)
#  ring_pitch:   largest contact gap along a ring side the ring check allows
#                (chosen; no kit rule sets it: irc::ring draws one unbroken
#                contact band, the gap is for rings drawn by hand). The
#                cases tests/cases/ring/ring_pitch_* hold it at 2.00: a
#                2.000 um gap passes, 2.005 um fails (t_ring_check)
namespace eval irc {
    dict set rule  tap_encl      0.08
    dict set pitch mir_space     0.30
    dict set pitch mir_vert_w    [derive {[r cont] + 2*[r m1_side]}]
    dict set pitch mir_track_w   [derive {[r via1] + 2*[r via1_ext]}]
    dict set pitch mir_clear     0.30
    dict set pitch mir_track_gap 0.30
    dict set pitch mir_row_gap   0.50
    dict set pitch mir_side      0.40
    dict set pitch ring_gap      0.50
    dict set pitch ring_gap_min  0.30
    dict set pitch ring_wmin     [derive {[r cont] + 2*[r tap_encl]}]
    dict set pitch ring_pitch    2.00
}

# Pitches of the pass array (irc::passarray), um. Rows alternate normal and
# flipped so neighbours share a drain bus (with the gate bar under it) or a
# source bus (with the n-tap strip under it).
# Derived: pa_bar_gap (dummy poly end + poly space), pa_bar_h (polycont +
# 2 x its poly enclosure), pa_track_h (a via1 with its metal enclosure).
# Chosen (no rule fixes them):
#  pa_sgap:     diffusion edge to the source bus (m1 S columns run down into it)
#  pa_bus_h:    height of a metal1/metal2 row bus
#  pa_pad_x:    diffusion end to the gate-bar contact (outer edge of its licon)
#  pa_gstrap_w: metal1 gate strap width at each side
#  pa_strap_w, pa_strap_gap: metal3 vertical source/drain straps
#  pa_pin_h:    metal3 pin bus height (S at the bottom, D at the top)
#  pa_pin_gap:  outermost row bus to the pin bus
#  pa_dpc_y:    dummy gate contact below the diffusion (above licon to diff 0.19)
#  pa_sense_h:  metal4 Kelvin sense track height
# via2, via2_ext, via3, m3_space, m4_space: kit minimums (via2.1a+2*via2.4, met3.2, ...)
namespace eval irc {
    dict set pitch pa_sgap     0.60
    dict set pitch pa_bus_h    0.50
    dict set pitch pa_bar_gap  [derive {[r poly_end] + [r poly_space]}]
    dict set pitch pa_bar_h    [derive {[r cont] + 2*[r pc_encl_y]}]
    dict set pitch pa_pad_x    0.43
    dict set pitch pa_gstrap_w 0.40
    dict set pitch pa_strap_w  1.20
    dict set pitch pa_strap_gap 0.40
    dict set pitch pa_pin_h    2.00
    dict set pitch pa_pin_gap  0.40
    dict set pitch pa_dpc_y    0.235
    dict set pitch pa_track_h  [derive {[r via1] + 2*[r via1_ext]}]
    dict set pitch pa_sense_h  0.50
    dict set rule via2     0.28
    dict set rule via2_ext 0.10
    dict set rule via3     0.32
    # via3/via4 contact areas inset from a stacked bus's edge: at least the
    # metal surrounds (via3.5 0.03 directional, met5.3-via4.4 0.12), and
    # pa_pin_h must hold met5.1 (1.6) and a via4 area (1.18) + 2 x its inset
    dict set rule via3_encl 0.06
    dict set rule via4_encl 0.20
    dict set rule m3_space 0.30
    dict set rule m4_space 0.30
    # sheet resistance (ohm/sq, kit typical) for the strap budget
    dict set rule rsh_m1 0.125
    dict set rule rsh_m2 0.125
    dict set rule rsh_m3 0.047
}

# Pitches of the enclosed pair (irc::pair -style enclosed, enclosed.tcl), um.
namespace eval irc {
    # Derived: elt_dmin (a contact with
    # cont_gate to the ring on both sides), elt_outer (outer ring of
    # diffusion: gate space, contact, diffusion end), elt_strip (the gate
    # exit strip, as wide as the gate bar). Chosen: elt_gap (diffusion to
    # diffusion of the two devices, diff/tap.3 0.27 rounded up so the two
    # outer metal1 arms clear met1.2), elt_lu (largest diffusion-to-tap
    # distance allowed, under LU.2's 15 um with margin for the drawn tap).
    dict set pitch elt_dmin  [derive {[r cont] + 2*[r cont_gate]}]
    dict set pitch elt_outer [derive {[r cont_gate] + [r cont] + [r cont_diffend]}]
    dict set pitch elt_strip [derive {[r cont] + 2*[r pc_encl_y]}]
    dict set pitch elt_gap   0.30
    dict set pitch elt_lu    14.0
    # -d range (inner diffusion side) and the largest ring length, um: a
    # device taller than elt_lu leaves its top beyond LU.2 of the one tap.
    variable elt_dmax 10.0
}
