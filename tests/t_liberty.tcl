# The Liberty views of curmon (cells/curmon.lib, curmon_ss.lib, curmon_ff.lib,
# written by make liberty): OpenSTA reads each; every LEF pin is there with the
# LEF's direction (supplies as pg_pins, VDD_OUT an internal-power output), the
# views equal a fresh measurement (liberty.tcl -check), the
# voltage_map and operating conditions are the corner's (cmb::short_pvt), the
# area is the LEF's, ALARM is an output documented as asynchronous with a load
# limit, IREF and ALARM have a positive capacitance. A planted wrong direction,
# a wrong supply voltage, a negative IREF capacitance and a missing ALARM
# capacitance are caught.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root bench curmon_lib.tcl]
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set lef [readf [file join $::root cells curmon.lef]]
regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $lef -> w h
set lefpins {}
foreach {- n body} [regexp -all -inline {PIN (\w+)\n(.*?)END \1} $lef] {
    regexp {DIRECTION (\w+)} $body -> d; regexp {USE (\w+)} $body -> u
    dict set lefpins $n [list $d $u]
}
# problems of one Liberty text against the LEF and its corner; "" if none
proc lib_problems {t c T v} {
    global lefpins w h
    set p {}
    dict for {n du} $lefpins {
        lassign $du d u
        if {$u in {POWER GROUND}} {
            if {![regexp "pg_pin \\($n\\) \\{\[^\\}\]*direction : (\\w+)" $t -> ld]} { lappend p "no pg_pin $n"; continue }
            set want [expr {$n eq "VDD_OUT" ? "output" : "input"}]
            if {$ld ne $want} { lappend p "pg_pin $n direction $ld, expected $want" }
            set vv [expr {$u eq "GROUND" ? 0.0 : $v}]
            if {![regexp "voltage_map \\($n, (\[0-9.\]+)\\)" $t -> lv] || abs($lv - $vv) > 1e-9} { lappend p "voltage_map $n is not $vv V" }
        } else {
            if {![regexp "\\n    pin \\($n\\) \\{\[^\\}\]*direction : (\\w+)" $t -> ld]} { lappend p "no pin $n"; continue }
            if {$ld ne [string tolower $d]} { lappend p "pin $n direction $ld, LEF $d" }
        }
    }
    if {![regexp {operating_conditions \(\S+\) \{\s*process : \S+ ;\s*temperature : (\S+) ;\s*voltage : (\S+) ;} $t -> lt lv] || $lt != $T || $lv != $v} { lappend p "operating conditions not $T C $v V" }
    if {![regexp {area : ([0-9.]+) ;} $t -> a] || abs($a - $w*$h) > 0.01} { lappend p "area not the LEF's [expr {$w*$h}]" }
    # the pins' capacitance (pF): present and positive (a sinking source's AC
    # part once gave IREF -Z, a negative capacitance)
    foreach n {IREF ALARM} {
        if {![regexp "\\n    pin \\($n\\) \\{\[^\\}\]*\\n\\s+capacitance : (\[-+0-9.eE\]+) ;" $t -> pc]} { lappend p "pin $n has no capacitance"
        } elseif {!($pc > 0)} { lappend p "pin $n capacitance $pc pF is not positive" }
    }
    if {![regexp {ASYNCHRONOUS output} $t] || ![regexp {pin \(ALARM\) \{[^\}]*max_capacitance : [0-9.]+ ;} $t]} { lappend p "ALARM not documented asynchronous with max_capacitance" }
    return $p
}
set files {}
foreach pt [lrange $cmb::short_pvt 0 2] {
    lassign $pt c T v
    set f [file join $::root cells [expr {$c eq "tt" ? "curmon.lib" : "curmon_$c.lib"}]]
    lappend files $f
    if {![file exists $f]} { check lib_$c 0 "no $f (make liberty)"; continue }
    set t [readf $f]
    set p [lib_problems $t $c $T $v]
    check lib_${c}_pins_corner [expr {![llength $p]}] [join $p {; }]
    # planted faults must be seen
    set bad [regsub {(pin \(ALARM\) \{\s*direction : )output} $t {\1input} t1]
    check lib_${c}_catches_direction [expr {$bad && [llength [lib_problems $t1 $c $T $v]]}]
    regsub {voltage_map \(VDD_IN, [0-9.]+\)} $t {voltage_map (VDD_IN, 1.8)} t2
    check lib_${c}_catches_voltage [expr {[llength [lib_problems $t2 $c $T $v]] > 0}]
    # IREF's capacitance negated, ALARM's left out (max_capacitance stays)
    set n1 [regsub {(pin \(IREF\) \{[^\}]*\n\s+capacitance : )} $t {\1-} t3]
    check lib_${c}_catches_negative_iref_cap [expr {$n1 && [lsearch -glob [lib_problems $t3 $c $T $v] "pin IREF capacitance -* not positive"] >= 0}]
    set n2 [regsub {(pin \(ALARM\) \{[^\}]*)\n\s+capacitance : [^;]*;} $t {\1} t4]
    check lib_${c}_catches_missing_alarm_cap [expr {$n2 && [lsearch [lib_problems $t4 $c $T $v] "pin ALARM has no capacitance"] >= 0}]
}
# the committed views are today's measurement of today's curmon (after a change to
# curmon, make liberty): flow/liberty.tcl -check 1 simulates the three corners again
# (about 1 min on 3 cores) and compares every byte
set rc [catch {exec tclsh [file join $::root flow liberty.tcl] -check 1 2>@1} out]
check lib_current [expr {!$rc && [regexp -all {up to date} $out] == 3}] [string range $out end-400 end]
# and that comparison sees a changed curmon: ALARM's pull-up twice as wide. The
# netlist goes in through IRC_NETLIST under the same file name (the views' header
# names it); the unchanged netlist that way must still be "up to date" (control).
# Both at tt alone (-corners tt): the three corners are one deck each, the
# full check above covers them
proc lib_check_with {tag net} {
    set d [bdir test liberty $tag]
    set f [file join $d curmon.spice]
    set fh [open $f w]; puts $fh $net; close $fh
    set rc [catch {exec env IRC_NETLIST=$f tclsh [file join $::root flow liberty.tcl] -check 1 -corners tt 2>@1} out]
    return [list $rc $out]
}
set fh [open [file join $::root cells curmon.spice]]; set net0 [read $fh]; close $fh
lassign [lib_check_with same $net0] rc out
check lib_current_control [expr {!$rc && [regexp -all {up to date} $out] == 1}] [string range $out end-300 end]
# ALARM's pullup widened 2x (its width from the design, irc::curmon_params out_wp)
set wp [dict get [irc::curmon_params] out_wp]
set n [regsub -line "^(XMPO .* W=)[string map {. \\.} $wp]( .*)\$" $net0 "\\1[expr {2 * $wp}]\\2" net1]
lassign [lib_check_with wide $net1] rc out
check lib_current_catches_change [expr {$n == 1 && $rc && [regexp {STALE} $out]}] "planted $n line(s): [string range $out end-300 end]"
# OpenSTA reads them
if {[auto_execok openroad] eq ""} {
    check opensta_reads 0 "openroad (OpenSTA) not on PATH"
} else {
    set tcl [file join [bdir test liberty] read.tcl]
    set fh [open $tcl w]
    foreach f $files { puts $fh "read_liberty $f" }
    puts $fh "puts LIBS_READ\nexit"
    close $fh
    catch {exec openroad -no_init -exit $tcl 2>@1} out
    check opensta_reads [expr {[string match *LIBS_READ* $out] && ![regexp -nocase {error|warning} $out]}] [string range $out end-400 end]
}
tdone
