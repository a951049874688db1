# make bench B=drop [FULL=1]: pass-device drop V(VDD_IN) - V(VDD_OUT) at
# Iload = 10 mA, VDD = 1.08 V (pass_drop, mV). DC operating point.
# short: tt 27 C, ss 125 C, sf -40 C (the analysis's worst), ff -40 C;
# full: tt/ss/ff/sf/fs x -40/27/125 C; fault (flow/faults.tcl): tt 27 C.
# IRC_NETLIST selects the netlist
# (the extracted one then includes the metal, as the spec row asks).
source [file join [file dirname [file normalize [info script]]] curmon_lib.tcl]

namespace eval dropb {}
proc dropb::deck {corner temps dut} {
    set d [cmb::head $corner $dut 1.08 "Iload vout 0 DC 10m" "curmon drop"]
    append d ".control\n"
    foreach T $temps {
        append d "option temp=$T\nop\nlet drop = (v(vin) - v(vout))*1000\necho \"R drop $T \$&drop\"\n"
    }
    append d ".endc\n.end\n"
    return $d
}

proc run_drop {form} {
    set dir [bench::rundir drop]
    set dut [cmb::dut $dir]
    if {$form eq "fault"} {
        set plan {tt {27}}
    } elseif {$form eq "short"} {
        set plan {tt {27} ss {125} sf {-40} ff {-40}}
    } else {
        set plan {}
        foreach c {tt ss ff sf fs} { lappend plan $c {-40 27 125} }
    }
    set decks [dict create]
    foreach {c temps} $plan { dict set decks drop_$c [dropb::deck $c $temps $dut] }
    set logs [bench::ngspice_par $dir $decks]
    foreach {c temps} $plan {
        set res [cmb::results [dict get $logs drop_$c]]
        foreach T $temps {
            bench::result pass_drop [cmb::cond $c $T 1.08] [cmb::need $res "drop $T"]
        }
    }
}
