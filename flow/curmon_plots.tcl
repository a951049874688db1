# Plots for the curmon datasheet (docs/curmon-*.png), simulated here on the
# schematic netlist (or IRC_NETLIST): trip threshold over temperature (tt,
# ss, ff at 1.2 V, slow ramp as the trip bench), the alarm waveform for a
# load step to 40 mA (as the delay bench), and ALARM under a 27 fC strike on
# its own p-drain (the worst node of the set bench).
#   tclsh flow/curmon_plots.tcl
set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root bench lib.tcl]
source [file join $::root bench curmon_lib.tcl]
source [file join $::root bench trip.tcl]
source [file join $::root bench plot.tcl]
package require irradcell
check_env {ngspice}

set dir [bench::rundir plots]
set dut [cmb::dut $dir]
set temps {-40 -15 10 27 60 90 125}
set decks [dict create]
foreach c {tt ss ff} {
    set d [cmb::head $c $dut 1.2 [tripb::load] "trip vs T"]
    append d ".control\n"
    foreach T $temps { append d [tripb::meas $T 1.2] }
    append d ".endc\n.end\n"
    dict set decks trip_$c $d
}
# delay waveform
set d [cmb::head tt $dut 1.2 "Iload vout 0 PWL(0 1m 200n 1m 201n 40m)" "delay waveform"]
append d ".control\noption temp=27\ntran 0.5n 600n\n"
append d "wrdata [file join $dir delay.dat] v(alarm) v(xdut.cmp) v(xdut.x)\n.endc\n.end\n"
dict set decks delay $d
# SET on ALARM's p-drain (p+ drain in its n-well at VDD_IN), 10 mA load
set d [cmb::head tt $dut 1.08 "Iload vout 0 DC 10m" "SET on ALARM"]
append d [irc::set_dexp_lines -net alarm -q 27e-15 -tr 10e-12 -tf 50e-12 -at 100e-9 -name s1 -dir source -ref vin] "\n"
append d ".control\noption temp=27\ntran 0.02n 300n 0 0.5n\n"
append d "wrdata [file join $dir set.dat] v(alarm) v(xdut.x) v(vin)\n.endc\n.end\n"
dict set decks set $d
set logs [bench::ngspice_par $dir $decks]

# trip vs temperature
set series {}
set col 2
foreach c {tt ss ff} {
    set res [cmb::results [dict get $logs trip_$c]]
    set ys {}
    foreach T $temps { lappend ys [cmb::need $res "trip $T 1.2"] }
    lappend series [list [string toupper $c] $col $temps $ys]
    incr col
}
png::plot [file join $::root docs curmon-trip-temp.png] "CURMON TRIP THRESHOLD VS TEMPERATURE, 1.2 V (LIMIT 15..25 MA)" \
    "TEMPERATURE (C)" "TRIP MA" $series {-40 125} {15 25}
# delay waveform
set t {}; set a {}; set cm {}; set x {}
set fh [open [file join $dir delay.dat]]
foreach line [split [read $fh] \n] {
    if {[llength $line] < 6 || ![string is double -strict [lindex $line 0]]} continue
    lappend t [expr {[lindex $line 0]*1e9}]; lappend a [lindex $line 1]; lappend cm [lindex $line 3]; lappend x [lindex $line 5]
}
close $fh
png::plot [file join $::root docs curmon-delay.png] "CURMON: LOAD STEP 1 TO 40 MA AT 200 NS, TT 27 C 1.2 V" \
    "TIME (NS)" "V" [list [list ALARM 2 $t $a] [list CMP 3 $t $cm] [list X 4 $t $x]] {0 600} {0 1.3}
# SET response
set t {}; set a {}; set x {}
set fh [open [file join $dir set.dat]]
foreach line [split [read $fh] \n] {
    if {[llength $line] < 6 || ![string is double -strict [lindex $line 0]]} continue
    lappend t [expr {[lindex $line 0]*1e9}]; lappend a [lindex $line 1]; lappend x [lindex $line 3]
}
close $fh
png::plot [file join $::root docs curmon-set.png] "CURMON: 27 FC ON THE ALARM P-DRAIN AT 100 NS, TT 27 C 1.08 V" \
    "TIME (NS)" "V" [list [list ALARM 2 $t $a] [list X 3 $t $x]] {50 300} {0 1.2}
puts "wrote docs/curmon-trip-temp.png docs/curmon-delay.png docs/curmon-set.png"
