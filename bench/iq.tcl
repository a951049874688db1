# make bench B=iq [FULL=1]: quiescent current into VDD_IN at Iload = 0, IREF
# (10 uA) from its own bench source (iq, uA). DC operating point.
# short: typical + extremes (cmb::short_pvt, includes ff 125 C 1.32 V, the
# analysis's worst); full: tt/ss/ff/sf/fs x -40/27/125 C x 1.08/1.2/1.32 V.
source [file join [file dirname [file normalize [info script]]] curmon_lib.tcl]

namespace eval iqb {}
proc iqb::deck {corner tvs dut} {
    set d [cmb::head $corner $dut 1.2 "Iload vout 0 DC 0" "curmon iq"]
    append d ".control\n"
    foreach tv $tvs {
        lassign $tv T v
        append d "option temp=$T\nalter vin dc=$v\nop\nlet iq = -i(vin)*1e6\necho \"R iq $T $v \$&iq\"\n"
    }
    append d ".endc\n.end\n"
    return $d
}

proc run_iq {form} {
    set dir [bench::rundir iq]
    set dut [cmb::dut $dir]
    set g [cmb::by_corner [cmb::pvt $form]]
    set decks [dict create]
    dict for {c tvs} $g { dict set decks iq_$c [iqb::deck $c $tvs $dut] }
    set logs [bench::ngspice_par $dir $decks]
    dict for {c tvs} $g {
        set res [cmb::results [dict get $logs iq_$c]]
        foreach tv $tvs {
            lassign $tv T v
            bench::result iq [cmb::cond $c $T $v] [cmb::need $res "iq $T $v"]
        }
    }
}
