# curmon: the supply-current monitor, CIRCUIT part (tclsh-safe; the layout
# procs live in block_layout.tcl).
#
#   irc::curmon_circuit ?params?        -> {TOP SUBS}
#       TOP  the curmon circuit dict (views.tcl format, plus device kind cap)
#       SUBS dict cellname -> circuit dict of every subcell TOP instantiates
#   irc::curmon_views ?params? dir      -> writes curmon.spice (self-contained:
#       the pair subckts first), curmon.sch, curmon.sym and each subcell's
#       .spice/.sch/.sym into dir, without Magic; returns the .spice path.
#
# Architecture and sizes: docs/hand-analysis.md, "Recommended architecture
# and sizes"; the flat device list is the LVS contract: docs/curmon-netlist.md.
#
#   VDD_IN --+-- MP pass  pfet_01v8_lvt 2000 fingers W=1.2 L=0.35, gate VSS --> VDD_OUT (node A)
#            +-- MR replica, one such finger, gate VSS ----------------------> REP (node B)
#   IREF (10 uA from outside) -> 5 bias units (mnb, diode) ; sinks of 2 uA/unit:
#       REP: 4 units, CG: 1 (Ib of MA), CMP: 1 (Ib of MB), XS: 1 (I_dg)
#   MA (mpc pair, diode) VDD_OUT -> CG ; MB (mpc pair, gate CG) REP -> CMP
#       (common-gate comparator; each pair's n-well tied to its own source)
#   CMP -> INVa -> CN -> INVb -> CB ; CB high: MSW + I_dg discharge X,
#   CB low: MPX restores X; C_dg (MIM) on X ; INVo X -> ALARM ; C_out (MIM) on ALARM.
# C_dg's other plate is VDD_IN (X follows the supply at power-up, so a
# discharged C_dg cannot raise a false alarm); C_out's is VSS.
# MIM caps are written the way ext2spice and the kit symbol's lvs_format
# both emit them: X<inst> <capm plate = c0> <met3 plate = c1>
# sky130_fd_pr__cap_mim_m3_1 W= L= m=.

# Logic sizes differ from the analysis's table (nfet 0.42/0.15): at L = 0.15
# nfet_01v8_lvt has a much higher threshold (reverse short-channel effect),
# and in the fs corner an inverter's on-nfet lost to its off-pfet's leakage
# up to VDD ~ 0.65 V, so ALARM sat high during a slow power-up (startup
# bench: 49 % of VDD). nfets L = 0.5 (W 0.84) and a long INVo pfet fix it.
# C_dg 10x10 -> 8x8 um (~200 -> ~130 fF): after extraction the trip delay at
# fs 125 C 1.32 V was 203 ns (limit 200) while the deglitch had 56 ns to
# spare above its 27 ns; the smaller C moves about 35 ns from the deglitch to
# the delay margin and still holds X 0.3 V from the threshold under 27 fC.
namespace eval irc {
    variable curmon_defaults [dict create \
        name curmon \
        ratio 2000 \
        wpass 1.2 lpass 0.35 \
        wbias 4 lbias 4 \
        wcmp 40 lcmp 2 \
        cdg {8 8} cout {7 7} \
        nbname mnb pcname mpc \
        inv_wn 0.84 inv_ln 0.5 inv_wp 0.84 inv_lp 0.35 \
        sw_wn 0.42 sw_ln 0.5 \
        rst_wp 0.84 rst_lp 0.35 \
        out_wn 0.84 out_ln 0.5 out_wp 0.42 out_lp 1 \
    ]
}

proc irc::curmon_params {params} {
    variable curmon_defaults
    foreach k [dict keys $params] {
        if {![dict exists $curmon_defaults $k]} {
            error "irc::curmon_circuit: unknown parameter '$k': allowed [join [lsort [dict keys $curmon_defaults]] {, }]"
        }
    }
    return [dict merge $curmon_defaults $params]
}

proc irc::cm_mos {inst dev d g s b W L {nf 1} {m 1}} {
    return [dict create kind mos inst $inst dev $dev d $d g $g s $s b $b W $W L $L nf $nf m $m]
}

proc irc::cm_sub {inst cell nets} {
    return [dict create kind sub inst $inst cell $cell pins {D G S B} nets $nets \
        pindirs {{D inout} {G in} {S inout} {B inout}}]
}

proc irc::cm_cap {inst c0 c1 W L} {
    return [dict create kind cap inst $inst dev cap_mim_m3_1 c0 $c0 c1 $c1 W $W L $L m 1]
}

proc irc::curmon_circuit {{params {}}} {
    set p [curmon_params $params]
    dict with p {}
    set nb [pair_circuit [pair_params n [list -dev nfet_01v8_lvt -w $wbias -l $lbias -name $nbname]]]
    set pc [pair_circuit [pair_params p [list -dev pfet_01v8_lvt -w $wcmp -l $lcmp -name $pcname]]]
    set P pfet_01v8_lvt; set N nfet_01v8_lvt
    set dv {}
    # pass, replica and the replica's two dummy fingers (gate VDD_IN: off);
    # in the array row: VDD_OUT |MRDL| VDD_IN |MR| REP |MRDR| VDD_OUT
    lappend dv [cm_mos MP   $P VDD_OUT VSS    VDD_IN  VDD_IN $wpass $lpass 1 $ratio]
    lappend dv [cm_mos MR   $P REP     VSS    VDD_IN  VDD_IN $wpass $lpass]
    lappend dv [cm_mos MRDL $P VDD_OUT VDD_IN VDD_IN  VDD_IN $wpass $lpass]
    lappend dv [cm_mos MRDR $P REP     VDD_IN VDD_OUT VDD_IN $wpass $lpass]
    # bias: IREF diode 5 units, sinks, 2 dummies (every terminal VSS)
    foreach k {1 2 3 4 5} { lappend dv [cm_sub XBD$k $nbname {IREF IREF VSS VSS}] }
    foreach k {1 2 3 4}   { lappend dv [cm_sub XBR$k $nbname {REP IREF VSS VSS}] }
    lappend dv [cm_sub XBA $nbname {CG IREF VSS VSS}]
    lappend dv [cm_sub XBB $nbname {CMP IREF VSS VSS}]
    lappend dv [cm_sub XBI $nbname {XS IREF VSS VSS}]
    lappend dv [cm_sub XBX1 $nbname {VSS VSS VSS VSS}]
    lappend dv [cm_sub XBX2 $nbname {VSS VSS VSS VSS}]
    # comparator: common-gate pfet pairs, each in its own n-well (bulk = source)
    lappend dv [cm_sub XCA  $pcname {CG CG VDD_OUT VDD_OUT}]
    lappend dv [cm_sub XCB  $pcname {CMP CG REP REP}]
    lappend dv [cm_sub XCAD $pcname {VDD_OUT VDD_OUT VDD_OUT VDD_OUT}]
    lappend dv [cm_sub XCBD $pcname {REP REP REP REP}]
    # logic: INVa, INVb, integrator switch + restore, INVo
    lappend dv [cm_mos MNA $N CN  CMP VSS    VSS    $inv_wn $inv_ln]
    lappend dv [cm_mos MPA $P CN  CMP VDD_IN VDD_IN $inv_wp $inv_lp]
    lappend dv [cm_mos MNB $N CB  CN  VSS    VSS    $inv_wn $inv_ln]
    lappend dv [cm_mos MPB $P CB  CN  VDD_IN VDD_IN $inv_wp $inv_lp]
    lappend dv [cm_mos MSW $N X   CB  XS     VSS    $sw_wn $sw_ln]
    lappend dv [cm_mos MPX $P X   CB  VDD_IN VDD_IN $rst_wp $rst_lp]
    lappend dv [cm_mos MNO $N ALARM X VSS    VSS    $out_wn $out_ln]
    lappend dv [cm_mos MPO $P ALARM X VDD_IN VDD_IN $out_wp $out_lp]
    lappend dv [cm_cap CDG  X     VDD_IN {*}$cdg]
    lappend dv [cm_cap COUT ALARM VSS    {*}$cout]
    set top [dict create name $name \
        pins {{VDD_IN inout} {VDD_OUT inout} {VSS inout} {IREF in} {ALARM out}} \
        devices $dv params $p]
    return [list $top [dict create $nbname $nb $pcname $pc]]
}

# ---------------------------------------------------------------- views
proc irc::cm_cap_line {d} {
    return [format "X%s %s %s sky130_fd_pr__%s W=%s L=%s m=%s" [dict get $d inst] \
        [dict get $d c0] [dict get $d c1] [dict get $d dev] [um [dict get $d W]] \
        [um [dict get $d L]] [dict get $d m]]
}

# spice_text of views.tcl plus the cap lines (inserted before .ends)
proc irc::curmon_spice_text {top subs} {
    set plain [dict get $top devices]
    set nocap {}
    foreach d $plain { if {[dict get $d kind] ne "cap"} { lappend nocap $d } }
    set t [spice_text [dict replace $top devices $nocap]]
    set end ".ends [dict get $top name]\n"
    set i [string last $end $t]
    set lines ""
    foreach d $plain {
        if {[dict get $d kind] eq "cap"} { append lines [cm_cap_line $d] "\n" }
    }
    set t "[string range $t 0 [expr {$i - 1}]]$lines$end"
    set out ""
    foreach n [lsort [dict keys $subs]] { append out [spice_text [dict get $subs $n]] }
    return "$out$t"
}

proc irc::curmon_sch_text {top} {
    set nocap {}; set caps {}
    foreach d [dict get $top devices] {
        if {[dict get $d kind] eq "cap"} { lappend caps $d } else { lappend nocap $d }
    }
    set t [sch_text [dict replace $top devices $nocap]]
    set x -600; set k 0
    foreach d $caps {
        set props [format "name=%s model=%s W=%s L=%s MF=%s spiceprefix=X" [dict get $d inst] \
            [dict get $d dev] [um [dict get $d W]] [um [dict get $d L]] [dict get $d m]]
        append t "C {sky130_fd_pr/cap_mim_m3_1.sym} $x 0 0 0 {$props}\n"
        append t "C {lab_pin.sym} $x -30 0 0 {name=lc[incr k] sig_type=std_logic lab=[dict get $d c0]}\n"
        append t "C {lab_pin.sym} $x 30 0 0 {name=lc[incr k] sig_type=std_logic lab=[dict get $d c1]}\n"
        incr x 100
    }
    return $t
}

proc irc::curmon_views {{params {}} {dir .}} {
    lassign [curmon_circuit $params] top subs
    set stage [stage_begin $dir]
    if {[catch {
        dict for {n c} $subs { write_textviews $stage $c }
        set n [dict get $top name]
        writefile [file join $stage $n.spice] [curmon_spice_text $top $subs]
        write_sym [file join $stage $n.sym] $top
        writefile [file join $stage $n.sch] [curmon_sch_text $top]
        stage_commit $stage $dir
    } err opts]} {
        stage_abort $stage
        return -options $opts $err
    }
    variable cells
    dict for {n c} $subs { dict set cells $n $c }
    dict set cells [dict get $top name] $top
    return [file join $dir [dict get $top name].spice]
}

# Flat device list (for docs/curmon-netlist.md and tests): one row per
# primitive device {role inst dev W L nf m nets}, pair devices expanded.
proc irc::curmon_flat {{params {}}} {
    lassign [curmon_circuit $params] top subs
    set rows {}
    foreach d [dict get $top devices] {
        switch [dict get $d kind] {
            mos {
                lappend rows [list [dict get $d inst] [dict get $d dev] [dict get $d W] [dict get $d L] \
                    [dict get $d nf] [dict get $d m] [list d [dict get $d d] g [dict get $d g] s [dict get $d s] b [dict get $d b]]]
            }
            cap {
                lappend rows [list [dict get $d inst] [dict get $d dev] [dict get $d W] [dict get $d L] \
                    - [dict get $d m] [list c0 [dict get $d c0] c1 [dict get $d c1]]]
            }
            sub {
                set c [dict get $subs [dict get $d cell]]
                set map [dict create]
                foreach pn [dict get $d pins] nn [dict get $d nets] { dict set map $pn $nn }
                foreach sd [dict get $c devices] {
                    set nets {}
                    foreach t {d g s b} {
                        set n [dict get $sd $t]
                        if {[dict exists $map $n]} { set n [dict get $map $n] } else { set n [dict get $d inst]/$n }
                        lappend nets $t $n
                    }
                    lappend rows [list [dict get $d inst]/[dict get $sd inst] [dict get $sd dev] [dict get $sd W] \
                        [dict get $sd L] [dict get $sd nf] [dict get $sd m] $nets]
                }
            }
        }
    }
    return $rows
}
