# make bench B=delay [FULL=1]: alarm delay for a load step 1 mA -> 40 mA
# (edge 1 ns at t = 200 ns): ns from the step to ALARM crossing VDD/2
# (trip_delay). short: typical + extremes (cmb::short_pvt); full: tt/ss/ff/
# sf/fs x -40/27/125 C x 1.08/1.2/1.32 V. Load: ideal current source, no
# decoupling capacitor on VDD_OUT.
source [file join [file dirname [file normalize [info script]]] curmon_lib.tcl]

namespace eval delayb {
    variable tstep 200e-9
}
proc delayb::deck {corner tvs dut} {
    variable tstep
    set load "Iload vout 0 PWL(0 1m $tstep 1m [expr {$tstep+1e-9}] 40m)"
    set d [cmb::head $corner $dut 1.2 $load "curmon delay"]
    append d ".control\n"
    foreach tv $tvs {
        lassign $tv T v
        append d "option temp=$T\nalter vin dc=$v\ntran 1n 800n\n"
        append d "meas tran ta when v(alarm)=[expr {$v/2.0}] rise=1\n"
        append d "let td = (ta - $tstep)*1e9\necho \"R delay $T $v \$&td\"\n"
    }
    append d ".endc\n.end\n"
    return $d
}

proc run_delay {form} {
    set dir [bench::rundir delay]
    set dut [cmb::dut $dir]
    set g [cmb::by_corner [cmb::pvt $form]]
    set decks [dict create]
    dict for {c tvs} $g { dict set decks delay_$c [delayb::deck $c $tvs $dut] }
    set logs [bench::ngspice_par $dir $decks]
    dict for {c tvs} $g {
        set res [cmb::results [dict get $logs delay_$c]]
        foreach tv $tvs {
            lassign $tv T v
            bench::result trip_delay [cmb::cond $c $T $v] [cmb::need $res "delay $T $v"]
        }
    }
}
