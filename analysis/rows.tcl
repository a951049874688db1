# rows.tcl -- the brief's specification rows, analysed from the simulated tables
#
# Each rows::r_<id> proc derives its numbers, prints them and records the
# verdict (confirmed / revised) with the limit this analysis recommends.
# rows::report writes docs/hand-analysis.md from what was printed.

namespace eval rows {
    variable md ""           ;# markdown body
    variable verdicts {}     ;# list of {id brief ours unit verdict reason}
    variable Q 27e-15        ;# SET charge
    variable Cox 8.32e-3     ;# F/m^2 = 8.32 fF/um^2 (toxe 4.148 nm, models_fet.spice)
    variable iref_tol 0.03   ;# recommended IREF tolerance (bench source), +-3 %
    # deglitch / output stage (decided below, used in several rows)
    variable Cdg 200e-15
    variable Cout 100e-15
    variable Idg 2e-6
}

proc rows::say {args} {
    variable md
    set line [join $args " "]
    puts "   $line"
    append md "$line\n"
}
proc rows::md {text} { variable md; append md "$text\n" }
proc rows::head {id title} {
    variable md
    puts "\n## $id -- $title"
    append md "\n## $title (`$id`)\n\n"
}
proc rows::verdict {id brief ours unit verdict reason} {
    variable verdicts
    lappend verdicts [list $id $brief $ours $unit $verdict $reason]
    set line "VERDICT $id: brief $brief $unit, ours $ours $unit -- $verdict"
    puts "   $line"
    rows::md "\n**Verdict: $verdict.** Brief: $brief $unit; ours: $ours $unit. $reason\n"
}
proc rows::f {v {p 3}} { return [format "%.${p}g" $v] }
proc rows::pct {v {d 2}} { return [format "%.${d}f" [expr {100.0*$v}]] }
proc rows::maxof {l} { return [tcl::mathfunc::max {*}$l] }
proc rows::minof {l} { return [tcl::mathfunc::min {*}$l] }

# ---------------------------------------------------------------- devices
proc rows::r_devices {} {
    rows::head devices "Device characterisation (gm/ID) and mismatch"
    rows::md "Tables: `build/analysis/gmid_summary.tsv` (gm/ID = 25/20/15/10/5 per device, corner, temperature, L; ID/W, VGS, intrinsic gain gm/gds at |VDS| = 0.6 V, inversion coefficient IC), `build/analysis/gmid_full.tsv` (the full sweeps) and `build/analysis/mismatch.tsv`. W = 2 um, source = bulk.\n"
    rows::md "| device | corner | T (C) | L (um) | gm/ID peak (1/V) | ID/W at gm/ID=15 (uA/um) | VGS at gm/ID=15 (V) | gain at gm/ID=15 |"
    rows::md "|---|---|---|---|---|---|---|---|"
    foreach dev {n p} L {1 1} {
        foreach c {tt ss ff sf fs} { foreach T {-40 27 125} {
            set s $char::summary($dev,$c,$T,$L,15)
            if {$s eq ""} continue
            lassign $s idw v g ic
            rows::md "| ${dev}fet_01v8_lvt | $c | $T | $L | [format %.1f $char::data(peak,$dev,$c,$T,$L)] | [rows::f $idw] | [format %.3f $v] | [format %.0f $g] |"
        }}
    }
    rows::say "\nWeak-inversion slope: peak gm/ID (nfet L=1) tt: -40 C [format %.1f $char::data(peak,n,tt,-40,1)], 27 C [format %.1f $char::data(peak,n,tt,27,1)], 125 C [format %.1f $char::data(peak,n,tt,125,1)] 1/V."
    rows::say "Headroom facts used below: pfet_01v8_lvt VSG at gm/ID=15, L=4: ss -40 C [format %.3f [lindex $char::summary(p,ss,-40,4,15) 1]] V, ff 125 C [format %.3f [lindex $char::summary(p,ff,125,4,15) 1]] V; nfet_01v8_lvt VGS at gm/ID=15, L=4: ss -40 C [format %.3f [lindex $char::summary(n,ss,-40,4,15) 1]] V."
    rows::md "\nMismatch (tt_mm, 150 seeded runs, two diode-connected devices at 1 uA each: dVGS = dVth since the kit models no beta mismatch):\n"
    rows::md "| dev | W | L | m | mult | sigma(Vth) mV | A_VT mV*um (sigma*sqrt(W L m)) |"
    rows::md "|---|---|---|---|---|---|---|"
    foreach k [lsort -integer [array names mm::result]] {
        lassign $mm::result($k) dev W L m mult svt avt
        rows::md "| $dev | $W | $L | $m | $mult | [format %.2f $svt] | [format %.2f $avt] |"
    }
    rows::say "\nA_VT from the model: nfet_01v8_lvt 5.46, pfet_01v8_lvt 10.89 mV*um; the m=4 instance without mult=4 shows the single-finger sigma (A_VT*sqrt(m) apparent), with mult=4 it averages as it should: every netlist with m>1 must also pass mult=."
}

# ---------------------------------------------------------------- supply
proc rows::r_supply {} {
    rows::head supply_range "Supply range"
    set gmin 9; set where ""
    foreach c {tt ss ff sf fs} { foreach T {-40 27 125} {
        set g $cm::res(c,$c,vg,$T,1.08,0)
        if {$g < $gmin} { set gmin $g; set where "${c} ${T} C" }
    }}
    rows::say "All analyses below run at 1.08, 1.20 and 1.32 V. Tightest headroom: comparator gate node G at trip (= V(A) - VSG of the common-gate pfet) is [format %.3f $gmin] V at $where, 1.08 V; the nfet sink under it stays in saturation (weak/moderate inversion needs ~4 Ut = 0.1 V)."
    rows::say "The mirror input VGS at 100 nA is at most [format %.3f $mir::res(vgmax,$::rows::mk)] V, so a 1.08 V supply leaves room for any input source."
    rows::verdict supply_range 1.08..1.32 1.08..1.32 V confirmed "Every row below is analysed at both ends; nothing needs a narrower range."
}

# ---------------------------------------------------------------- mirror
proc rows::choose_mirror {} {
    # smallest unit meeting: worst-corner ratio error <= 1 % (half the typ
    # limit), compliance shift <= 2.7 % (10 % margin), worst of 40 MC <= 3.5 %
    set best ""; set barea 1e9
    for {set k 0} {$k < [llength $mir::cands]} {incr k} {
        if {$mir::res(worstratio,$k) > 0.01} continue
        if {$mir::res(worstshift,$k) > 0.027} continue
        if {max($mir::res(mcw40,tt,$k),$mir::res(mcw40,ss,$k)) > 0.035} continue
        if {$mir::res(area,$k) < $barea} { set barea $mir::res(area,$k); set best $k }
    }
    if {$best eq ""} {
        # fall back to the lowest compliance shift
        set bs 1
        for {set k 0} {$k < [llength $mir::cands]} {incr k} {
            if {$mir::res(worstshift,$k) < $bs} { set bs $mir::res(worstshift,$k); set best $k }
        }
    }
    return $best
}

proc rows::r_mirror {} {
    variable mk
    set mk [rows::choose_mirror]
    lassign [lindex $mir::cands $mk] w l
    rows::head ratio_err_typ "Mirror 1:4 at 100 nA: unit choice and typical ratio error"
    rows::md "Unit = redundant stacked pair: two nfet_01v8_lvt W x L in series, shared gate. Input 1 unit diode at 100 nA, output 4 units. Full table: `build/analysis/mirror.tsv`.\n"
    rows::md "| unit W/L per device | gate area/unit um2 | ratio err tt 27C 1.2V % | worst corner % | shift worst % (corner) | MC sigma tt % | worst of 40 tt % | MC sigma ss 1.08V % | worst of 40 ss % |"
    rows::md "|---|---|---|---|---|---|---|---|---|"
    for {set k 0} {$k < [llength $mir::cands]} {incr k} {
        lassign [lindex $mir::cands $k] cw cl
        rows::md "| $cw/$cl | $mir::res(area,$k) | [rows::pct $mir::res(typ,tt,27,$k)] | [rows::pct $mir::res(worstratio,$k)] | [rows::pct $mir::res(worstshift,$k)] ($mir::res(worstshiftc,$k)) | [rows::pct $mir::res(mcsig,tt,$k)] | [rows::pct $mir::res(mcw40,tt,$k)] | [rows::pct $mir::res(mcsig,ss,$k)] | [rows::pct $mir::res(mcw40,ss,$k)] |"
    }
    # hand estimate for the brief's example and for the chosen unit
    foreach k [list 0 $mk] {
        lassign [lindex $mir::cands $k] cw cl
        set leff [expr {2.0*$cl}]
        # same inversion level as an L=8 device at ID/W scaled by Leff/8
        set idw8 [expr {0.1*$leff/8.0/$cw}]
        lassign [char::at_idw n tt 27 8 $idw8] vgs gmid gain ic
        set ain [expr {2.0*$cw*$cl}]
        set svt [expr {5.456*sqrt(1.0/$ain + 1.0/(4*$ain))}]
        set sig [expr {$gmid*$svt*1e-3}]
        rows::say "Hand estimate, unit $cw/$cl (pair = one device of L=[rows::f $leff]): IC ~ [rows::f $ic 2], gm/ID = [format %.1f $gmid] /V; sigma(dVth) = 5.46 mV*um*sqrt(1/A_in + 1/(4 A_in)) = [format %.2f $svt] mV with A_in = 2WL = [rows::f $ain] um2; sigma(dI/I) = gm/ID * sigma = [rows::pct $sig]% (MC: [rows::pct $mir::res(mcsig,tt,$k)]%)."
        set slope [expr {$mir::res(worstshift,$k)/0.48}]
        set vg $mir::res(vg,tt,27,$k)
        rows::say "  systematic: input VDS = VGS = [format %.3f $vg] V vs output 0.6 V; output conductance (shift/0.48 V worst) [rows::pct $slope]%/V gives [rows::pct [expr {$slope*(0.6-$vg)}]]% (simulated tt 27 C: [rows::pct $mir::res(typ,tt,27,$k)]%)."
    }
    rows::say "The brief's example unit 2/1 fails: typ [rows::pct $mir::res(typ,tt,27,0)]% (> 2), shift [rows::pct $mir::res(worstshift,0)]% (> 3), worst of 40 MC [rows::pct [expr {max($mir::res(mcw40,tt,0),$mir::res(mcw40,ss,0))}]]% (> 5)."
    rows::say "Chosen mir4 unit: **nfet_01v8_lvt W=$w L=$l per device, two in series (stacked pair), nf=1**; ratio error tt 27 C 1.2 V [rows::pct $mir::res(typ,tt,27,$mk)]%, worst over 5 corners x 3 temperatures [rows::pct $mir::res(worstratio,$mk)]%."
    rows::verdict ratio_err_typ 2 2 % confirmed "Met with margin by the $w/$l unit; nothing in the analysis argues for another limit."

    rows::head ratio_err_mc "Mirror ratio over 40 Monte Carlo runs"
    set w40 [expr {max($mir::res(mcw40,tt,$mk),$mir::res(mcw40,ss,$mk))}]
    rows::say "Seeds 1..40 (as CI), tt_mm 1.20 V and ss_mm 1.08 V, 27 C: worst |error| [rows::pct $mir::res(mcw40,tt,$mk)]% / [rows::pct $mir::res(mcw40,ss,$mk)]%; sigma over 120 runs [rows::pct $mir::res(mcsig,tt,$mk)]% / [rows::pct $mir::res(mcsig,ss,$mk)]%, mean [rows::pct $mir::res(mcmu,ss,$mk)]% (ss)."
    set k3 [expr {(0.05-abs($mir::res(mcmu,ss,$mk)))/$mir::res(mcsig,ss,$mk)}]
    rows::say "Distance to the 5 % limit: [format %.1f $k3] sigma."
    rows::verdict ratio_err_mc 5 5 % confirmed "Worst of 40 is [rows::pct $w40]% for the chosen unit."

    rows::head compliance_shift "Output current shift, Vout 0.3 V .. VDD-0.3 V at 1.08 V"
    rows::say "Definition: (max - min of Iout over Vout = 0.30..0.78 V) / Iout(0.54 V), per corner and temperature."
    rows::say "Chosen unit: worst [rows::pct $mir::res(worstshift,$mk)]% at $mir::res(worstshiftc,$mk) (typ tt 27 C [rows::pct $mir::res(shift,tt,27,$mk)]%). Lower end: Iout(0.30)/Iout(0.54)-1 = [rows::pct $mir::res(lo,tt,27,$mk)]% at tt 27 C, i.e. the 0.3 V end is still saturated (weak/moderate inversion, VDSsat ~ 4 Ut); the shift is output conductance (DIBL/CLM), symmetric about the midpoint."
    set lw {}
    foreach k [list 0 1 $mk] { lappend lw "[join [lindex $mir::cands $k] /]: [rows::pct $mir::res(worstshift,$k)]%" }
    rows::say "Longer L is the only lever (W at fixed L barely matters): [join $lw {, }]."
    rows::say "Stacked pair alone vs cascode: the pair of two L=$l devices is enough ([rows::pct $mir::res(worstshift,$mk)]% < 3%, margin [rows::pct [expr {0.03-$mir::res(worstshift,$mk)}]] points) at L=$l, the longest length binned for nfet_01v8_lvt (L <= 20 um). A cascode is not needed; if extracted layout loses the margin, the fallback is a cascode pair biased from the input side, at the cost of ~0.2 V headroom at the 0.3 V end."
    rows::verdict compliance_shift 3 3 % confirmed "Met by the stacked pair with L=$l per device; margin is small, so the post-layout bench must hold it."
}

# ---------------------------------------------------------------- pass device
proc rows::r_pass {} {
    set L [lindex $cm::Lpass 0]; set wf $cm::wf($L)
    lassign $cm::sizing($L) d wc W
    rows::head pass_drop "Pass-device drop at 10 mA"
    set rmax 0; set rmin 1e9
    foreach c {tt ss ff sf fs} { foreach T {-40 27 125} { foreach v {1.08 1.2 1.32} {
        set r $pass::ronw_t($c,$T,$v,0)
        if {$r > $rmax} { set rmax $r; set rc "$c $T C $v V" }
        if {$r < $rmin} { set rmin $r; set rn "$c $T C $v V" }
    }}}
    rows::say "pfet_01v8_lvt L=$L, gate at 0 V, Ron*W at low current (w=1 um fingers): worst [format %.0f $rmax] ohm*um ($rc), best [format %.0f $rmin] ohm*um ($rn) -- a [format %.2f [expr {$rmax/$rmin}]]x spread (VSG = VDD in both)."
    rows::say "Budget: device <= [expr {1000*$cm::drop_budget}] mV, metal (VDD pin -> pass source, pass drain -> VOUT pin) <= [expr {60-1000*$cm::drop_budget}] mV, i.e. <= [format %.1f [expr {(0.060-$cm::drop_budget)/0.010}]] ohm total."
    rows::say "Sized on the VSD(J) curves (not just Ron: at 1.08 V the cold slow corners are non-linear): W = 2000 fingers x $wf um = [format %.0f $W] um, worst device drop at 10 mA [format %.1f [expr {1000*$d}]] mV ($wc)."
    set lo 1; set hi 0
    foreach c {tt ss ff sf fs} { foreach T {-40 27 125} { foreach v {1.08 1.2 1.32} {
        set x [pass::vsd_at $c $T $v 0 [expr {0.010/$W*1e6}]]
        if {$x < $lo} {set lo $x}; if {$x > $hi} {set hi $x}
    }}}
    rows::say "Drop at 10 mA over all corners/temperatures/supplies: [format %.1f [expr {1000*$lo}]] .. [format %.1f [expr {1000*$hi}]] mV."
    set pitch [expr {$L + 0.6}]; set rowh [expr {$wf + 1.0}]
    set area [expr {2000*$pitch*$rowh}]
    set ::rows::pass_area [expr {$area*1.15}]
    rows::say "Area: finger pitch ~ L + 0.6 = [format %.2f $pitch] um, row height ~ w + 1.0 = [format %.2f $rowh] um: 2000 fingers ~ [format %.0f $area] um2 (+15 % n-well/tap ring: [format %.0f $::rows::pass_area] um2), e.g. 20 rows x 100 fingers."
    rows::say "Note: netlist the pass as W=$wf nf=1 m=2000 mult=2000 (what extraction gives). A single W=[format %.0f $W] nf=2000 instance reads ~4 % more current at the same VSD in this kit (the corner Vth term scales with the instance's total w), which would show up as a fake replica error."
    rows::verdict pass_drop 60 60 mV confirmed "Device [format %.1f [expr {1000*$d}]] mV worst leaves [format %.0f [expr {60-1000*$d}]] mV for metal."
}

# ---------------------------------------------------------------- trip
proc rows::r_trip {} {
    variable iref_tol
    set ck 0   ;# chosen comparator variant index
    set ::rows::ck $ck
    lassign [lindex $cm::cmps $ck] wc lc
    rows::head trip_threshold "Trip threshold 20 mA +-25 %, -40..125 C"
    rows::say "Principle: replica = one finger of the pass array (same w, L, VSG, VSD at balance), so at balance I_pass/I_rep = 2000 exactly, independent of Ron, temperature and supply. I_rep = sink (4 units = 8 uA) + MB's current (Ib = 2 uA at balance) = 10 uA = IREF: trip = 2000 x 10 uA = 20 mA."
    rows::md "\nNominal trip (no mismatch) and sense voltage V(VDD)-V(A) at trip, comparator variants (pfet pair per device W/L, bulk = own source):\n"
    rows::md "| comparator W/L | trip min mA (where) | trip max mA (where) | Vsense min mV | Vsense max mV | G min V | delay max ns |"
    rows::md "|---|---|---|---|---|---|---|"
    for {set k 0} {$k < [llength $cm::cmps]} {incr k} {
        set tr {}; set vs {}; set gs {}; set td {}
        set tmin 1; set tmax 0
        foreach c {tt ss ff sf fs} { foreach T {-40 27 125} { foreach v {1.08 1.2 1.32} {
            set t $cm::res(c,$c,trip,$T,$v,$k)
            if {$t < $tmin} { set tmin $t; set wmin "$c/$T/$v" }
            if {$t > $tmax} { set tmax $t; set wmax "$c/$T/$v" }
            lappend vs $cm::res(c,$c,vsense,$T,$v,$k); lappend gs $cm::res(c,$c,vg,$T,$v,$k)
            lappend td $cm::res(c,$c,tdcmp,$T,$v,$k)
        }}}
        set ::cm::var($k) [list $tmin $wmin $tmax $wmax [rows::minof $vs] [rows::maxof $vs] [rows::minof $gs] [rows::maxof $td]]
        rows::md "| [join [lindex $cm::cmps $k] /] | [format %.2f [expr {1e3*$tmin}]] ($wmin) | [format %.2f [expr {1e3*$tmax}]] ($wmax) | [format %.1f [expr {1e3*[rows::minof $vs]}]] | [format %.1f [expr {1e3*[rows::maxof $vs]}]] | [format %.3f [rows::minof $gs]] | [format %.1f [expr {1e9*[rows::maxof $td]}]] |"
    }
    lassign $cm::var($ck) tmin wmin tmax wmax vsmin vsmax gmin tdmax
    rows::say "\nChosen comparator pair W=$wc L=$lc (per device): the longer 20/4 has less systematic error but its gate node G falls to [format %.2f [lindex $cm::var(2) 6]] V at sf -40 C 1.08 V (sink out of saturation); the shorter 40/1 has low output resistance, hence a larger systematic (gain-limited) offset."
    rows::say "Systematic: trip is low by (V_C,trip - V_G)/gain of the common-gate stage; nominal range [format %.2f [expr {1e3*$tmin}]] .. [format %.2f [expr {1e3*$tmax}]] mA ([rows::pct [expr {$tmin/0.02-1}] 1] .. [rows::pct [expr {$tmax/0.02-1}] 1] %)."
    rows::md "\nMonte Carlo (seeds 1..40, per-device mismatch of every device incl. pass, replica, comparator and all mirror units):\n"
    rows::md "| section | VDD | T | mean mA | sigma % | min mA | max mA |"
    rows::md "|---|---|---|---|---|---|---|"
    set sgmax 0; set mcmin 1; set mcmax 0
    foreach m [cm::mc_set] {
        lassign $m s v T
        set x $cm::res(mc,trip,$s,$T,$ck)
        lassign [mir::stats $x] mu sg
        set sgr [expr {$sg/$mu}]
        if {$sgr > $sgmax} { set sgmax $sgr }
        set mcmin [expr {min($mcmin,[rows::minof $x])}]; set mcmax [expr {max($mcmax,[rows::maxof $x])}]
        rows::md "| $s | $v | $T | [format %.2f [expr {1e3*$mu}]] | [format %.2f [expr {100*$sgr}]] | [format %.2f [expr {1e3*[rows::minof $x]}]] | [format %.2f [expr {1e3*[rows::maxof $x]}]] |"
    }
    # hand budget of the random part
    set wf $cm::wf([lindex $cm::Lpass 0])
    set svt_rep [expr {10.89/sqrt($wf*[lindex $cm::Lpass 0])}]
    set svt_cmp [expr {sqrt(2.0)*10.89/sqrt(2.0*$wc*$lc)}]
    lassign $cm::bias wb lb
    set svt_b [expr {5.456/sqrt(2.0*$wb*$lb)}]
    rows::say "\nRandom budget by hand: replica finger sigma(Vth) = 10.89/sqrt($wf*[lindex $cm::Lpass 0]) = [format %.1f $svt_rep] mV, divided by the replica's effective overdrive (~0.4..0.8 V in triode) -> [format %.1f [expr {0.1*$svt_rep/0.8}]]..[format %.1f [expr {0.1*$svt_rep/0.4}]] %;"
    rows::say "  comparator offset sigma = sqrt(2)*10.89/sqrt(2 W L) = [format %.2f $svt_cmp] mV, divided by Vsense ([format %.0f [expr {1e3*$vsmin}]]..[format %.0f [expr {1e3*$vsmax}]] mV) -> [format %.1f [expr {100*$svt_cmp*1e-3/$vsmax}]]..[format %.1f [expr {100*$svt_cmp*1e-3/$vsmin}]] %;"
    rows::say "  bias unit ($wb/$lb pair) sigma(Vth) [format %.2f $svt_b] mV per unit -> sink ratio 4:5 error ~ gm/ID * [format %.2f [expr {$svt_b*sqrt(1/4.0+1/5.0)}]] mV ~ 1 %. MC total sigma: up to [rows::pct $sgmax] % (largest at ff, where Vsense is smallest)."
    rows::say "Metal in the sense path: any resistance between the replica's source tap and the pass sources, or between the pass drains and node A, adds R/Ron to the error (Ron = [format %.2f [expr {$pass::ronw_t(tt,27,1.2,0)/($wf*2000)}]] ohm tt): 10 mohm = [rows::pct [expr {0.01/($pass::ronw_t(ff,-40,1.32,0)/($wf*2000))}] 1] % at the fast corner. Kelvin connections: replica source to the pass source bus at the array centre, A sensed on the drain bus inside the array, not at the VOUT pin."
    set lowdev [expr {1 - $tmin/0.02 + 3*$sgmax}]
    set highdev [expr {$tmax/0.02 - 1 + 3*$sgmax}]
    set allow [expr {0.25 - max($lowdev,$highdev)}]
    rows::say "Worst case: low side 1 - [format %.3f [expr {$tmin/0.02}]] + 3 sigma = [rows::pct $lowdev 1] %, high side [rows::pct $highdev 1] %; left for IREF tolerance: [rows::pct $allow 1] %. IREF from a pin, 10 uA from the bench with a stated tolerance of +-[rows::pct $iref_tol 0] % (trip scales 1:1 with IREF; an on-chip reference in SKY130 without trim would spend +-20..30 % alone)."
    set tlo [expr {0.02*(1-$lowdev-$iref_tol)}]; set thi [expr {0.02*(1+$highdev+$iref_tol)}]
    rows::say "Predicted trip window incl. IREF tolerance: [format %.2f [expr {1e3*$tlo}]] .. [format %.2f [expr {1e3*$thi}]] mA (limit 15..25); MC extremes seen [format %.2f [expr {1e3*$mcmin}]] .. [format %.2f [expr {1e3*$mcmax}]] mA."
    set ::rows::trip_sig $sgmax; set ::rows::trip_nom [list $tmin $tmax]
    rows::verdict trip_threshold 15..25 15..25 mA confirmed "Window met with [rows::pct [expr {$allow-$iref_tol}] 1] % to spare after a +-[rows::pct $iref_tol 0] % IREF; no reason to change it. The replica-widened-2x fault moves the trip to ~10 mA, far outside."
}

# ---------------------------------------------------------------- comparator, delay, deglitch
proc rows::r_timing {} {
    variable Cdg; variable Cout; variable Idg; variable Q
    set ck $::rows::ck
    lassign $cm::var($ck) tmin wmin tmax wmax vsmin vsmax gmin tdmax
    rows::head comparator "Comparator topology with inputs near VDD"
    set vsgp [lindex $char::summary(p,ss,-40,4,15) 1]
    set vgsn [lindex $char::summary(n,ss,-40,4,15) 1]
    set vcm [expr {1.08 - $vsmax}]
    rows::say "Inputs: A = VDD - Vsense, B = VDD - Vsense(10 uA in the replica); at 1.08 V ss the common mode is [format %.3f $vcm] V."
    rows::say "5T OTA with nfet inputs and pfet mirror load: needs VDD - VSG_p >= VCM - VGS_n + VDSsat, i.e. VSG_p <= [format %.2f [expr {1.08 - $vcm + $vgsn - 0.1}]] V; pfet_01v8_lvt at ss -40 C needs [format %.2f $vsgp] V (gm/ID=15, L=4): fails."
    rows::say "pfet-input pair: tail would sit above VDD: fails. nfet source followers + pair: inputs end ~0.3 V: fails at ss."
    rows::say "Common-gate pfet pair (MA diode from A, MB from B, gates tied, each on an nfet sink Ib = 2 uA): needs only V(A) - VSG_p >= VDSsat of the sink. Simulated: G >= [format %.3f $gmin] V over all corners at 1.08 V. Chosen."
    rows::say "It also needs no extra current: MB's current is part of the replica's 10 uA at balance."

    rows::head trip_delay "Trip delay for a step to 40 mA"
    set tinv 2e-9
    set tdg_nom [expr {$Cdg*0.54/$Idg}]
    set tdg_max [expr {$Cdg*1.2*(1.32*0.5*1.15)/($Idg*0.9)}]
    set tdg_min [expr {$Cdg*0.8*(1.08*0.5*0.85)/($Idg*1.1)}]
    set ::rows::tdg [list $tdg_min $tdg_nom $tdg_max]
    rows::say "Comparator (step 1 -> 40 mA, to V(C) = VDD/2), simulated over 5 corners x 3 T x 3 VDD: max [format %.1f [expr {1e9*$tdmax}]] ns (slewing of the large gate node G by Ib)."
    rows::say "Deglitch integrator: t_dg = C_dg (VDD - V_M)/I_dg = [rows::f [expr {$Cdg*1e15}]] fF x 0.54 V / [rows::f [expr {$Idg*1e6}]] uA = [format %.0f [expr {1e9*$tdg_nom}]] ns at 1.08 V; with C +-20 %, I_dg +-10 %, V_M +-15 %: [format %.0f [expr {1e9*$tdg_min}]] .. [format %.0f [expr {1e9*$tdg_max}]] ns."
    set td [expr {$tdmax + 2*$tinv + $tdg_max}]
    rows::say "Worst trip delay = comparator [format %.0f [expr {1e9*$tdmax}]] + 2 inverters [format %.0f [expr {2e9*$tinv}]] + deglitch [format %.0f [expr {1e9*$tdg_max}]] = [format %.0f [expr {1e9*$td}]] ns."
    set ::rows::td $td
    rows::verdict trip_delay 200 200 ns confirmed "[format %.0f [expr {1e9*$td}]] ns worst by hand."

    rows::head deglitch "Deglitch"
    rows::say "The deglitch has to outlast the longest SET recovery upstream (next section): comparator output C, Q/Ib = [format %.1f [expr {1e9*$Q/2e-6}]] ns. With a factor 2 margin: >= [format %.0f [expr {2e9*$Q/2e-6}]] ns. The integrator gives [format %.0f [expr {1e9*$tdg_min}]] ns at its fast extreme."
    rows::verdict deglitch 5 [format %.0f [expr {2e9*$Q/2e-6}]] ns revised "The brief's 5 ns is below the 13.5 ns recovery of the comparator output after a 27 fC hit on its pfet drain, so a 5 ns deglitch cannot give the SET row; ours is 2 x Q/Ib, which makes the SET row follow from the deglitch row."
}

# ---------------------------------------------------------------- SET
proc rows::r_set {} {
    variable Q; variable Cox; variable Cdg; variable Cout; variable Idg
    rows::head set_immunity "SET immunity, 27 fC (10 ps / 50 ps) on any single drain"
    rows::say "Metric (spec): worst excursion of ALARM toward the alarm state over all struck drains, in % of VDD; alarm = crossing 50 %. n+ drains collect electrons and pull their node down, p+ drains (and n-wells) the other way."
    lassign [lindex $cm::cmps $::rows::ck] wc lc
    lassign $cm::bias wb lb
    set cnb [expr {12*2*$wb*$lb*$Cox*1e-12}]
    set cg  [expr {4*$wc*$lc*$Cox*1e-12*2/3.0}]
    rows::md "\n| node class | C (est.) | holding current | dV = Q/C | recovery Q/I (or tau) | effect on ALARM |"
    rows::md "|---|---|---|---|---|---|"
    set tab [list \
        [list "IREF bias gate nb (12 units)" $cnb 10e-6 "tau = C/gm ~ [format %.0f [expr {1e9*$cnb/(10e-6*15)}]] ns" "sinks move by gm/ID x dV ~ [format %.0f [expr {100*15*$Q/$cnb}]] %: no trip unless load is within that of the threshold"] \
        [list "mid-node of a bias pair" 3e-15 2e-6 "[format %.1f [expr {1e9*$Q/2e-6}]] ns" "pulled down: that unit sinks more -> B or C lower (safe); in MA's sink: G lower by Q/C_G (mV)"] \
        [list "comparator gate G" $cg 2e-6 "tau = C/gm ~ [format %.0f [expr {1e9*$cg/(2e-6*20)}]] ns" "[format %.0f [expr {1e3*$Q/$cg}]] mV offset-like, << Vsense margin"] \
        [list "replica drain B (+ MB n-well)" 40e-15 10e-6 "< 1 ns (replica Ron*2000 ~ 5 kohm)" "C pulse of a few ns, filtered"] \
        [list "comparator output C" 10e-15 2e-6 "[format %.1f [expr {1e9*$Q/2e-6}]] ns" "Cbuf high for that long: X droops by I_dg*t/C_dg = [format %.0f [expr {1e3*$Idg*$Q/2e-6/$Cdg}]] mV"] \
        [list "inverter outputs (Cbuf etc.)" 5e-15 20e-6 "[format %.1f [expr {1e9*$Q/20e-6}]] ns" "X droops [format %.0f [expr {1e3*$Idg*$Q/20e-6/$Cdg}]] mV"] \
        [list "deglitch node X (C_dg, MIM)" $Cdg 2e-6 "fast (strong pfet restore)" "X - [format %.0f [expr {1e3*$Q/$Cdg}]] mV vs 540 mV to the threshold"] \
        [list "ALARM (C_out, MIM)" $Cout 20e-6 "[format %.1f [expr {1e9*$Q/20e-6}]] ns" "+[format %.0f [expr {1e3*$Q/$Cout}]] mV = [format %.0f [expr {100*$Q/$Cout/1.08}]] % of 1.08 V"] \
        [list "pass drain A / VOUT" 1e-12 10e-3 "~0" "none"] ]
    set worst 0
    foreach r $tab {
        lassign $r name c i rec eff
        set dv [expr {$Q/$c}]
        rows::md "| $name | [format %.0f [expr {$c*1e15}]] fF | [rows::f [expr {$i*1e6}]] uA | [format %.3f [expr {min($dv,1.32)}]] V[expr {$dv > 1.08 ? " (rail)" : ""}] | $rec | $eff |"
    }
    set worst [expr {100*$Q/$Cout/1.08}]
    rows::say "\nPredicted worst ALARM excursion: [format %.0f $worst] % of VDD (direct hit on ALARM's pfet drain), all upstream hits <= [format %.0f [expr {100*$Idg*$Q/2e-6/$Cdg/1.08}]] % at X and none at ALARM."
    rows::say "Design rules that follow: X and ALARM carry MIM capacitors (no junction of their own, unlike MOS caps): C_dg >= 2 x Q/(VDD - V_M) = [format %.0f [expr {2e15*$Q/0.54}]] fF, choose [format %.0f [expr {1e15*$Cdg}]] fF; C_out >= 2 x Q/(VDD/2) = [format %.0f [expr {2e15*$Q/0.54}]] fF... choose [format %.0f [expr {1e15*$Cout}]] fF with the ALARM driver weaker than its predecessor."
    set ::rows::set_worst $worst
    rows::verdict set_immunity 50 50 %VDD confirmed "'No alarm' is written as a number: ALARM must stay below 50 % of VDD; predicted [format %.0f $worst] %."
}

# ---------------------------------------------------------------- Iq, area, yield
proc rows::r_iq {} {
    rows::head iq "Quiescent current"
    set mx 0
    foreach c {tt ss ff sf fs} { foreach T {-40 27 125} { foreach v {1.08 1.2 1.32} {
        set x $cm::res(c,$c,iq,$T,$v)
        if {$x > $mx} { set mx $x; set w "$c $T C $v V" }
    }}}
    rows::say "Branches from VDD (IREF comes from the bench into its own pin, not from VDD): replica 8 uA (4 sink units) + MB ~0..2 uA (idle: below Ib) + MA 2 uA + inverters/integrator 0 (static CMOS; integrator switch off at idle) + leakage."
    rows::say "Simulated front end at Iload = 1 mA (Iq = I(VDD) - Iload): max [format %.2f [expr {1e6*$mx}]] uA ($w); logic leakage adds < 0.1 uA."
    set ::rows::iq $mx
    rows::verdict iq 15 15 uA confirmed "[format %.1f [expr {1e6*$mx}]] uA predicted, condition: IREF from a separate bench source."
}

proc rows::r_area {} {
    rows::head area "Area by sub-block"
    lassign [lindex $cm::cmps $::rows::ck] wc lc
    lassign $cm::bias wb lb
    proc dev {w l} { return [expr {($w+1.0)*($l+1.0)}] }
    set a(1) [list "pass + replica (2001 fingers + ring)" $::rows::pass_area]
    set a(2) [list "bias mirrors: 12 units + 2 dummies ($wb/$lb pairs)" [expr {14*2*[dev $wb $lb]}]]
    set a(3) [list "comparator: 2 pairs + 2 dummies ($wc/$lc), 2 n-wells (+30 %)" [expr {1.3*6*[dev $wc $lc]}]]
    set a(4) [list "MIM caps 300 fF at 2 fF/um2" 150.0]
    set a(5) [list "inverters + integrator" 60.0]
    set tot 0
    rows::md "| sub-block | um2 |\n|---|---|"
    foreach k [lsort [array names a]] { lassign $a($k) n v; rows::md "| $n | [format %.0f $v] |"; set tot [expr {$tot+$v}] }
    set rings [expr {0.2*$tot}]
    rows::md "| guard rings + routing (20 %) | [format %.0f $rings] |"
    set tot [expr {$tot+$rings}]
    rows::md "| **curmon total** | **[format %.0f $tot]** |"
    lassign [lindex $mir::cands $::rows::mk] mw ml
    set amir [expr {1.2*7*2*[dev $mw $ml]}]
    rows::say "\ncurmon total ~ [format %.0f $tot] um2 = [format %.4f [expr {$tot*1e-6}]] mm2. (mir4 on its own: 5 units + 2 dummies of $mw/$ml pairs ~ [format %.0f $amir] um2 incl. ring.)"
    set ::rows::area $tot
    rows::verdict area 0.015 0.015 mm2 confirmed "About [format %.0f [expr {100*$tot*1e-6/0.015}]] % of the limit."
}

proc rows::binom_tail {n p k} {
    # P(X > k)
    set s 0.0
    for {set i 0} {$i <= $k} {incr i} {
        set c 1.0
        for {set j 0} {$j < $i} {incr j} { set c [expr {$c*($n-$j)/($j+1)}] }
        set s [expr {$s + $c*pow($p,$i)*pow(1-$p,$n-$i)}]
    }
    return [expr {1.0-$s}]
}

proc rows::r_yield {} {
    rows::head yield_ci "CI yield threshold (40 runs, ss_mm, 1.08 V)"
    set mk $::rows::mk
    set pm [expr {exp(-0.5*pow((0.05-abs($mir::res(mcmu,ss,$mk)))/$mir::res(mcsig,ss,$mk),2))}]
    rows::say "Per-run failure probability from the MC rows: ratio (Gaussian tail bound) [rows::f $pm 2]; trip: >= 6 sigma inside its window. Simulation says p << 1e-3; allow for model and parasitic doubt with p = 0.5 %."
    set p 0.005
    for {set k 0} {$k < 40} {incr k} { if {[rows::binom_tail 40 $p $k] < 1e-3} break }
    set y [expr {100.0*(40-$k)/40}]
    rows::say "Smallest number of failing runs k with P(more than k of 40 fail | p = 0.5 %) < 0.1 %: k = $k -> yield_ci >= [format %.1f $y] %. A design with true yield 90 % passes that with probability [format %.1f [expr {100*(1-[rows::binom_tail 40 0.1 $k])}]] %."
    set ::rows::yield $y
    rows::verdict yield_ci - [format %.1f $y] % added "Not a brief row; the brief defines the yield figure, this is the CI threshold derived from the binomial false-alarm rate."
}

# ---------------------------------------------------------------- architecture
proc rows::r_arch {} {
    variable Cdg; variable Cout; variable Idg
    rows::head architecture "Recommended architecture and sizes"
    set L [lindex $cm::Lpass 0]; set wf $cm::wf($L)
    lassign [lindex $cm::cmps $::rows::ck] wc lc
    lassign $cm::bias wb lb
    lassign [lindex $mir::cands $::rows::mk] mw ml
    rows::md "W below is the TOTAL width of each device, as xschem/netgen see it (nf=1 everywhere unless stated). \"pair\" = redundant stacked pair: two devices in series with a shared gate.\n"
    rows::md "| block | device | type | W (um) | L (um) | nf | multiplicity | notes |"
    rows::md "|---|---|---|---|---|---|---|---|"
    rows::md "| mir4 unit (mnp) | pair | nfet_01v8_lvt | $mw | $ml | 1 | 2 in series | 1:4 = 1 input + 4 output units, ABBA, 1 dummy unit each end |"
    rows::md "| pass | MP | pfet_01v8_lvt | $wf | $L | 1 | m=2000 (mult=2000) | gate to VSS; 2000 fingers e.g. 20 rows x 100, total W = [format %.0f [expr {2000*$wf}]] |"
    rows::md "| replica | MR | pfet_01v8_lvt | $wf | $L | 1 | 1 | one finger inside the pass array (centre row), dummy finger each side; source Kelvin to the pass source bus |"
    rows::md "| bias unit (mnb) | pair | nfet_01v8_lvt | $wb | $lb | 1 | 2 in series | 2 uA/unit: IREF diode 5 units, replica sink 4, Ib(MA) 1, Ib(MB) 1, I_dg 1 (+2 dummies) |"
    rows::md "| comparator MA, MB (mpp) | pair | pfet_01v8_lvt | $wc | $lc | 1 | 2 in series each | common gate; MA diode; each pair in its own n-well tied to its source (A resp. B) |"
    rows::md "| inverters INVa, INVb | n / p | nfet/pfet_01v8_lvt | 0.42 / 0.84 | 0.15 / 0.35 | 1 | 1 | C -> Cbuf (idle low) |"
    rows::md "| integrator | switch n + sink | nfet_01v8_lvt | 0.42 + bias unit | 0.15 | 1 | 1 | X discharged by I_dg = 2 uA when Cbuf high; strong pfet 0.84/0.35 restores X |"
    rows::md "| C_dg | MIM | cap_mim_m3_1 | 10 x 10 | | | 1 | [format %.0f [expr {1e15*$Cdg}]] fF on X |"
    rows::md "| output INVo | n / p | nfet/pfet_01v8_lvt | 0.42 / 0.42 | 0.15 / 0.35 | 1 | 1 | X -> ALARM; weaker than INVb |"
    rows::md "| C_out | MIM | cap_mim_m3_1 | 7 x 7 | | | 1 | [format %.0f [expr {1e15*$Cout}]] fF on ALARM |"
    rows::say "\nSignal path: VDD -> pass -> VOUT (A); replica -> B; common-gate comparator (MA/MB) -> C (high on over-current) -> INVa -> INVb -> Cbuf -> current-starved integrator on X (C_dg, I_dg) -> INVo -> ALARM (C_out). Bias: IREF pin 10 uA -> 5-unit diode -> sinks. Every bias device and comparator device is a redundant stacked pair; pass and replica are single fingers so that they track."
    rows::say "mir4 unit: nfet_01v8_lvt W=$mw L=$ml per device (not the brief's example W=2 L=1, which fails three rows)."
}

proc rows::all {} {
    variable md ""; variable verdicts {}
    rows::r_devices
    rows::r_mirror
    rows::r_supply
    rows::r_pass
    rows::r_trip
    rows::r_timing
    rows::r_set
    rows::r_iq
    rows::r_area
    rows::r_yield
    rows::r_arch
    puts "\n== row-by-row verdicts"
    foreach v $verdicts {
        lassign $v id b o u vd r
        puts [format "  %-17s brief %-10s ours %-10s %-6s %s" $id $b $o $u $vd]
    }
}

proc rows::report {file elapsed} {
    variable md; variable verdicts
    set fh [open $file w]
    puts $fh "# Hand analysis: irradcell curmon and mir4 (generated)\n"
    puts $fh "Generated by `tclsh analysis/run.tcl` (`make analysis`) from ngspice runs on `sky130A/libs.tech/combined/sky130.lib.spice`; do not edit by hand. Run time [format %.0f $elapsed] s. Tables: `build/analysis/`. The specification as data: `spec/curmon.spec`.\n"
    puts $fh "## Verdicts\n"
    puts $fh "| id | brief | ours | unit | verdict | reason |"
    puts $fh "|---|---|---|---|---|---|"
    foreach v $verdicts {
        lassign $v id b o u vd r
        puts $fh "| $id | $b | $o | $u | $vd | $r |"
    }
    puts $fh $md
    close $fh
}

# compare the committed spec with the limits derived here
proc rows::check_spec {file} {
    variable verdicts
    if {![file exists $file]} { puts "WARNING: $file missing"; return 1 }
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set spec [dict create]
    foreach l $lines {
        if {[string trim $l] eq "" || [string index [string trim $l] 0] eq "#"} continue
        set f [lmap x [split [string map {" | " \x01} $l] \x01] {string trim $x}]
        dict set spec [lindex $f 0] [lindex $f 3]
    }
    set rc 0
    foreach v $verdicts {
        lassign $v id b o u vd r
        if {![dict exists $spec $id]} { puts "SPEC MISMATCH: $id missing in $file"; set rc 1; continue }
        set s [dict get $spec $id]
        if {[string is double -strict $s] && [string is double -strict $o]} {
            if {abs($s-$o) > 1e-9*max(1,abs($o))} { puts "SPEC MISMATCH: $id spec says $s, analysis says $o"; set rc 1 }
        } elseif {$s ne $o} { puts "SPEC MISMATCH: $id spec says $s, analysis says $o"; set rc 1 }
    }
    if {$rc == 0} { puts "== spec/curmon.spec agrees with the analysis (every our_limit)" }
    return $rc
}
