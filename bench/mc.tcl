# make bench B=mc [FULL=1]: fixed-seed Monte Carlo of the trip threshold
# (the row where matching matters: replica vs pass finger, comparator pair,
# bias units). Library section ss_mm (slow corner + per-device mismatch),
# VDD 1.08 V, 27 C; run k uses setseed k then mc_source (k = 1..40), so
# every run is reproducible. Trip by a slow load ramp (14 -> 26 mA over
# 24 us, 0.5 mA/us: the ~0.1 us alarm delay adds < 0.05 mA).
# One figure per run (trip_threshold, cond ss_mm_27C_1.08V_runK); mean and
# sigma logged. short: 10 runs at 27 C (CI's 40-sample Monte Carlo is the
# yield bench's, tests/t_yield.tcl, which measures the trip in every sample
# at the same section, VDD and temperature); full: 40 runs each at
# -40/27/125 C.
# The runs are split over parallel decks (seeds stay fixed per run).
source [file join [file dirname [file normalize [info script]]] curmon_lib.tcl]

namespace eval mcb {
    variable nrun 40
    variable nrun_short 10
    variable ndeck 8
    variable i0 14e-3
    variable i1 26e-3
    variable t0 1e-6
    variable tr 24e-6
}

proc mcb::deck {T first last dut} {
    variable i0; variable i1; variable t0; variable tr
    set load "Iload vout 0 PWL(0 $i0 $t0 $i0 [expr {$t0+$tr}] $i1)"
    set d [cmb::head ss_mm $dut 1.08 $load "curmon trip MC"]
    append d ".temp $T\n.control\nlet run = $first\ndowhile run <= $last\n"
    append d "  setseed \$&run\n  mc_source\n  tran 20n [expr {$t0+$tr}]\n"
    append d "  meas tran ttrip when v(alarm)=0.54 rise=1\n"
    append d "  let itrip = ($i0 + (ttrip - $t0)*[expr {($i1-$i0)/$tr}])*1000\n"
    append d "  echo \"R mc $T \$&run \$&itrip\"\n  let run = run + 1\nend\n.endc\n.end\n"
    return $d
}

proc run_mc {form} {
    variable mcb::ndeck
    set nrun [expr {$form eq "full" ? $mcb::nrun : $mcb::nrun_short}]
    set dir [bench::rundir mc]
    set dut [cmb::dut $dir]
    set temps [expr {$form eq "full" ? {-40 27 125} : {27}}]
    set per [expr {int(ceil(double($nrun)/$mcb::ndeck))}]
    set decks [dict create]
    foreach T $temps {
        for {set k 0} {$k < $mcb::ndeck} {incr k} {
            set a [expr {1 + $k*$per}]; set b [expr {min($nrun, ($k+1)*$per)}]
            if {$a > $b} continue
            dict set decks mc_${T}_$k [mcb::deck $T $a $b $dut]
        }
    }
    set logs [bench::ngspice_par $dir $decks]
    set res {}
    dict for {t txt} $logs { lappend res {*}[cmb::results $txt] }
    foreach T $temps {
        set v {}
        for {set r 1} {$r <= $nrun} {incr r} {
            set x [cmb::need $res "mc $T $r"]
            lappend v $x
            bench::result trip_threshold [format "ss_mm_%sC_1.08V_run%d" $T $r] $x
        }
        set n [llength $v]
        set m [expr {[tcl::mathop::+ {*}$v]/double($n)}]
        set s 0.0; foreach x $v { set s [expr {$s + ($x-$m)**2}] }
        set s [expr {sqrt($s/$n)}]
        cmb::log [format "ss_mm %s C 1.08 V, %d runs: mean %.3f mA, sigma %.3f mA (%.2f %%), min %.3f, max %.3f" \
            $T $n $m $s [expr {100*$s/$m}] [tcl::mathfunc::min {*}$v] [tcl::mathfunc::max {*}$v]]
    }
}
