# make bench B=trip [FULL=1]: the over-current trip threshold of curmon.
# A slow load ramp (Iload 2 -> 28 mA over 65 us, 0.4 mA/us, from 2 mA so a
# threshold far below the window is still measured) from VDD_OUT; the figure
# is the load current at which ALARM crosses VDD/2 (trip_threshold, mA).
# It is not the static threshold: near it the comparators' overdrive is small
# and ALARM lags the ramp by 0.5..0.9 us, so the figure reads above the DC
# sweep's (measured at tt 27 C 1.2 V for issue 25: 20.196 against 19.997 mA
# on the schematic, 18.88 against 18.53 mA on the R+C netlist; the lag
# scales with the ramp rate: +0.23 / +0.07 / +0.02 mA at 0.44 / 0.13 /
# 0.03 mA/us). The ramp's figure is the one reported and held to the window.
# short: tt 27 C 1.2 V plus the extreme combinations (cmb::short_pvt);
# full: tt/ss/ff/sf/fs x -40/27/125 C x 1.08/1.2/1.32 V; fault (the
# planted-fault suite's form, flow/faults.tcl): tt 27 C 1.2 V. Step cap 100 ns
# (the load is a straight line, exact at any step; the solver refines at
# the alarm edge): on the R+C netlist 2.5 min a deck against 8 at 20 ns,
# trip 19.028 against 19.046 mA (tt). One ngspice process
# per corner, all in parallel; IRC_NETLIST selects the netlist.
source [file join [file dirname [file normalize [info script]]] curmon_lib.tcl]

namespace eval tripb {
    variable i0 2e-3
    variable i1 28e-3
    variable t0 2e-6
    variable tr 65e-6
}

proc tripb::load {} {
    variable i0; variable i1; variable t0; variable tr
    return "Iload vout 0 PWL(0 $i0 $t0 $i0 [expr {$t0+$tr}] $i1)"
}

# control lines measuring one (T, V): echo "R trip T V mA"
proc tripb::meas {T v} {
    variable i0; variable i1; variable t0; variable tr
    set h [expr {$v/2.0}]
    set s "option temp=$T\nalter vin dc=$v\ntran 100n [expr {$t0+$tr}]\n"
    append s "meas tran ttrip when v(alarm)=$h rise=1\n"
    append s "let itrip = ($i0 + (ttrip - $t0)*[expr {($i1-$i0)/$tr}])*1000\n"
    append s "echo \"R trip $T $v \$&itrip\"\n"
    return $s
}

proc tripb::deck {corner tvs dut} {
    set d [cmb::head $corner $dut 1.2 [load] "curmon trip"]
    append d ".control\n"
    foreach tv $tvs { append d [meas {*}$tv] }
    append d ".endc\n.end\n"
    return $d
}

proc run_trip {form} {
    set dir [bench::rundir trip]
    set dut [cmb::dut $dir]
    set decks [dict create]
    dict for {c tvs} [cmb::by_corner [cmb::pvt $form]] {
        dict set decks trip_$c [tripb::deck $c $tvs $dut]
    }
    set logs [bench::ngspice_par $dir $decks]
    dict for {c tvs} [cmb::by_corner [cmb::pvt $form]] {
        set res [cmb::results [dict get $logs trip_$c]]
        foreach tv $tvs {
            lassign $tv T v
            bench::result trip_threshold [cmb::cond $c $T $v] [cmb::need $res "trip $T $v"]
        }
    }
}
