# The behavioural alarm model (verilog/curmon_alarm.v) under Icarus, driven
# with the load profiles of the trip, delay and deglitch benches, must agree
# with their measured figures at tt 27 C 1.2 V (build/results/*.res when the
# benches have run; else the spec's limits: trip 20 mA, delay 200 ns,
# deglitch 27 ns).
source [file join [file dirname [info script]] lib.tcl]

proc resval {name id cond default} {
    set f [file join $::root build results $name.res]
    if {[file exists $f]} {
        set fh [open $f]; set txt [read $fh]; close $fh
        foreach l [split $txt \n] {
            set p [split [string map [list " | " \x01] $l] \x01]
            if {[llength $p] == 3 && [string trim [lindex $p 0]] eq $id && [string trim [lindex $p 1]] eq $cond} {
                return [list [string trim [lindex $p 2]] $name.res]
            }
        }
    }
    return [list $default spec]
}

if {[auto_execok iverilog] eq ""} { check iverilog_present 0 "iverilog not on PATH"; tdone }
set cond tt_27C_1.20V
lassign [resval trip trip_threshold $cond 20.0] trip src1
lassign [resval delay trip_delay $cond 200.0] delay src2
lassign [resval deglitch deglitch $cond 27.0] dgl src3
puts "figures: trip $trip mA ($src1), delay $delay ns ($src2), deglitch $dgl ns ($src3)"
set dir [file join $::root build test verilog]
file mkdir $dir
set vvp [file join $dir tb.vvp]
set v [file join $::root verilog]
set rc [catch {exec iverilog -g2012 -o $vvp \
    -Ptb.THRESH_UA=[expr {$trip*1000.0}] -Ptb.T_DELAY=$delay -Ptb.T_DEGLITCH=$dgl \
    [file join $v tb_curmon_alarm.v] [file join $v curmon_alarm.v]} err]
check verilog_compiles [expr {!$rc}] $err
if {$rc} tdone
set out [exec vvp -n $vvp]
set r [dict create]
foreach l [split $out \n] { if {[regexp {^R (\S+) (\S+)} $l -> k x]} { dict set r $k $x } }
check model_trip [expr {[dict exists $r trip_ma] && abs([dict get $r trip_ma] - $trip) < 0.01}] "model [dict get $r trip_ma] mA vs $trip"
check model_delay [expr {[dict exists $r delay_ns] && abs([dict get $r delay_ns] - $delay) < 0.1}] "model [dict get $r delay_ns] ns vs $delay"
check model_deglitch_short_no_alarm [expr {[dict get $r short_pulse_alarm] == 0}]
check model_deglitch_long_alarm [expr {[dict get $r long_pulse_alarm] == 1}]
tdone
