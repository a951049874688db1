# make liberty: the Liberty views of curmon (cells/curmon.lib at typical,
# cells/curmon_ss.lib and cells/curmon_ff.lib at the two extreme corners of
# the benches' short form, cmb::short_pvt), every figure measured here by
# ngspice on the benches' circuit (bench/curmon_lib.tcl: VDD_IN, IREF source,
# load on VDD_OUT):
#   ALARM rise: load step 1 -> 40 mA; ALARM fall: back to 1 mA; each with
#   ALARM loaded by C_L in lib::loads; transition 20..80 % of VDD, and the
#   step-to-50 % delay (the alarm's response, not a pin-to-pin arc)
#   pin capacitance of IREF and ALARM: a 1 A AC current driven INTO the pin
#   by a source of its own (DC 0, so the benches' IREF sink and the bias are
#   untouched), Y = 1/v(pin), C = Im(Y)/(2 pi f) at lib::fac, at the state
#   the transient starts from (1 mA load, ALARM low, ALARM's C_L removed);
#   IREF's conductance Re(Y) goes in the header. (The bench's own Iref sinks
#   current out of the pin: an AC part on it gives -Z, a negative C.)
#   leakage: VDD_IN * Iq, Iq = the VDD_IN current at the 1 mA start of the
#   transient less that 1 mA (the iq bench has no load: 11.05 uA at tt)
# ALARM has no input pin it follows: it is an asynchronous output (an event
# of the supply current), so the view has no timing arc; its drive is the
# measured transition table, written as comments and bounded by
# max_capacitance and max_transition. Area from cells/curmon.lef.
#   tclsh flow/liberty.tcl ?-check 1? ?-out DIR? ?-corners LIST?
# -out: the folder of the views (default cells/; the ngspice run then goes to
# DIR/spice instead of build/liberty); -corners: some of tt ss ff (default
# all). The repository is this script's parent folder, or $IRC_ROOT when set
# (a modified copy of this script run from elsewhere measures the repository's
# curmon).
if {[info exists env(IRC_ROOT)] && $env(IRC_ROOT) ne ""} {
    set root [file normalize $env(IRC_ROOT)]
    if {![file exists [file join $root bench curmon_lib.tcl]]} {
        puts stderr "ERROR: IRC_ROOT=$env(IRC_ROOT) is not the repository (no bench/curmon_lib.tcl)"
        exit 2
    }
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root bench curmon_lib.tcl]

namespace eval lib {
    # C_L on ALARM, F
    variable loads {0 10e-15 50e-15 200e-15}
    variable fac 1e6
    variable tstep 200e-9
    variable trel 1.5e-6
    variable tstop 2.5e-6
}

# One corner's deck: a transient per load, then the AC and op figures.
proc lib::deck {c T v dut} {
    variable loads; variable fac; variable tstep; variable trel; variable tstop
    set t2 [expr {$tstep + 1e-9}]; set t3 [expr {$trel + 1e-9}]
    set load "Iload vout 0 PWL(0 1m $tstep 1m $t2 40m $trel 40m $t3 1m)\nCL alarm 0 1e-18"
    # the pins' AC sources (off until their own AC run): current into the pin
    append load "\nIaciref 0 iref DC 0 AC 0\nIacalarm 0 alarm DC 0 AC 0"
    set d [cmb::head $c $dut $v $load "curmon liberty"]
    set lo [expr {0.2*$v}]; set hi [expr {0.8*$v}]; set h [expr {0.5*$v}]
    append d ".control\noption temp=$T\n"
    set k 0
    foreach cl $loads {
        append d "alter cl c=[expr {$cl > 0 ? $cl : 1e-18}]\ntran 0.2n $tstop\n"
        append d "meas tran r1 when v(alarm)=$lo rise=1\nmeas tran r2 when v(alarm)=$hi rise=1\nmeas tran rd when v(alarm)=$h rise=1\n"
        append d "meas tran f1 when v(alarm)=$hi fall=1\nmeas tran f2 when v(alarm)=$lo fall=1\nmeas tran fd when v(alarm)=$h fall=1\n"
        append d "let tr = (r2-r1)*1e9\nlet tf = (f2-f1)*1e9\nlet dr = (rd-$tstep)*1e9\nlet df = (fd-$trel)*1e9\n"
        append d "echo \"R rise $k \$&tr\"\necho \"R fall $k \$&tf\"\necho \"R drise $k \$&dr\"\necho \"R dfall $k \$&df\"\n"
        incr k
    }
    # op at t = 0: the 1 mA load flows through VDD_IN too
    append d "op\nlet iq = (-i(vin) - 1e-3)*1e6\necho \"R iq \$&iq\"\nlet va = v(alarm)\necho \"R alarm_v \$&va\"\n"
    # the pins at the transient's start: ALARM's load from the last alter off
    append d "alter cl c=1e-18\n[ac_pin iref][ac_pin alarm]"
    append d ".endc\n.end\n"
    return $d
}

# One pin's AC run (its source Iac<NODE> on, then off again): echoes
# "R c NODE" (pF) and "R g NODE" (uS) of Y = 1/v(NODE), the current into it
# (cpin, gpin: ngspice's c is the speed of light).
proc lib::ac_pin {node} {
    variable fac
    set t "alter @iac$node\[acmag\]=1\nac lin 1 $fac $fac\nlet y = 1/v($node)\n"
    append t "let cpin = real(imag(y)/(2*pi*$fac)*1e12)\nlet gpin = real(y)*1e6\n"
    append t "echo \"R c $node \$&cpin\"\necho \"R g $node \$&gpin\"\nalter @iac$node\[acmag\]=0\n"
    return $t
}

proc lib::name {c T v} { return [format "%s_%s_%s" $c [string map {- n} [format %03dC $T]] [string map {. v} [format %.2f $v]]] }

proc lib::area {} {
    set fh [open [file join $::root cells curmon.lef]]; set t [read $fh]; close $fh
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "cells/curmon.lef has no SIZE" }
    return [format %.3f [expr {$w*$h}]]
}

proc lib::libfile {c} { return [expr {$c eq "tt" ? "curmon.lib" : "curmon_$c.lib"}] }

proc lib::text {c T v r} {
    variable loads; variable fac
    set n [name $c $T $v]
    set iq [cmb::need $r iq]
    # the pin capacitances hold for ALARM low (lib::deck)
    set va [cmb::need $r alarm_v]
    if {$va > 0.2*$v} { error "$c: ALARM is at $va V at the AC runs' operating point, not low" }
    set t "/* [libfile $c]: Liberty view of curmon at $c, $T C, $v V, written by flow/liberty.tcl\n"
    append t "   (make liberty) from ngspice on the benches' circuit (bench/curmon_lib.tcl), netlist\n   [file tail [cmb::source_netlist]]; do not edit by hand.\n\n"
    append t "   ALARM is an ASYNCHRONOUS output: it follows the supply current through VDD_IN -> VDD_OUT,\n"
    append t "   no input pin, so there is no timing arc. Measured drive (ALARM loaded by C_L; transition\n"
    append t "   20..80 % of VDD; delay from the 1 -> 40 mA load step (rise) or the 40 -> 1 mA release (fall)\n   to ALARM at 50 %):\n"
    append t "     C_L (pF)   rise (ns)   fall (ns)   step->rise (ns)   release->fall (ns)\n"
    set k 0
    set worst 0
    foreach cl $loads {
        set tr [cmb::need $r "rise $k"]; set tf [cmb::need $r "fall $k"]
        append t [format "     %8.3f   %9.3f   %9.3f   %15.1f   %18.1f\n" [expr {$cl*1e12}] $tr $tf [cmb::need $r "drise $k"] [cmb::need $r "dfall $k"]]
        set worst [expr {max($worst, $tr, $tf)}]
        incr k
    }
    append t "   max_capacitance is the largest load measured; max_transition the slowest edge at it.\n"
    append t "   IREF is an analog current input (the bias reference; the benches' source: [cmb::iref_line]).\n"
    append t "   Pin capacitance: C = Im(Y)/(2 pi f), Y = 1/v(pin) for a unit AC current into the pin (a source\n"
    append t "   of its own) at [format %g [expr {$fac/1e6}]] MHz, at the transient's starting state (1 mA load, ALARM low, no C_L);\n"
    append t "   IREF's conductance Re(Y) = [format %.2f [cmb::need $r {g iref}]] uS (it is a mirror's input, not a capacitor alone).\n*/\n"
    append t "library (curmon_$n) {\n  delay_model : table_lookup ;\n  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n"
    append t "  current_unit : \"1uA\" ;\n  leakage_power_unit : \"1nW\" ;\n  capacitive_load_unit (1, pf) ;\n  pulling_resistance_unit : \"1kohm\" ;\n"
    append t "  nom_process : 1.0 ;\n  nom_temperature : $T ;\n  nom_voltage : $v ;\n"
    append t "  operating_conditions ($n) {\n    process : 1.0 ;\n    temperature : $T ;\n    voltage : $v ;\n  }\n  default_operating_conditions : $n ;\n"
    append t "  voltage_map (VDD_IN, $v) ;\n  voltage_map (VDD_OUT, $v) ;\n  voltage_map (VSS, 0.0) ;\n"
    append t "  cell (curmon) {\n    area : [area] ;\n    is_macro_cell : true ;\n    dont_touch : true ;\n    dont_use : true ;\n"
    append t "    cell_leakage_power : [format %.3f [expr {$iq*$v*1e3}]] ;\n"
    append t "    pg_pin (VDD_IN) {\n      pg_type : primary_power ;\n      voltage_name : VDD_IN ;\n      direction : input ;\n    }\n"
    append t "    pg_pin (VSS) {\n      pg_type : primary_ground ;\n      voltage_name : VSS ;\n      direction : input ;\n    }\n"
    append t "    pg_pin (VDD_OUT) {\n      pg_type : internal_power ;\n      voltage_name : VDD_OUT ;\n      direction : output ;\n    }\n"
    append t "    pin (IREF) {\n      direction : input ;\n      capacitance : [pincap $r iref] ;\n      related_power_pin : VDD_IN ;\n      related_ground_pin : VSS ;\n    }\n"
    append t "    pin (ALARM) {\n      direction : output ;\n      capacitance : [pincap $r alarm] ;\n      max_capacitance : [format %.3f [expr {[lindex $loads end]*1e12}]] ;\n      max_transition : [format %.3f $worst] ;\n"
    append t "      related_power_pin : VDD_IN ;\n      related_ground_pin : VSS ;\n    }\n  }\n}\n"
    return $t
}

# A pin's measured capacitance as the view writes it (pF); not positive is an
# error (a sign error of the measurement, as the views once had).
proc lib::pincap {r node} {
    set c [cmb::need $r "c $node"]
    if {!($c > 0)} { error "pin [string toupper $node] capacitance $c pF is not positive" }
    return [format %.4f $c]
}

# -corners LIST -> the short-form points of those corners (short_pvt's order);
# a corner outside tt ss ff, a repeat or an empty list is an error naming it.
proc lib::points {corners} {
    set all [lrange $cmb::short_pvt 0 2]
    set names [lmap p $all {lindex $p 0}]
    if {[catch {llength $corners} n]} { error "-corners '$corners' is not a list" }
    if {!$n} { error "-corners is empty: a list of some of [join $names {, }]" }
    foreach c $corners {
        if {$c ni $names} { error "-corners '$c' is not one of [join $names {, }]" }
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} { error "-corners '$corners' names a corner twice" }
    return [lmap p $all {expr {[lindex $p 0] in $corners ? $p : [continue]}}]
}

# -out DIR: made if absent; a file of that name is an error naming it.
proc lib::outdir {d} {
    if {[file exists $d] && ![file isdirectory $d]} { error "-out '$d' is not a folder" }
    if {[catch {file mkdir $d} err]} { error "-out '$d': $err" }
    return [file normalize $d]
}

set usage "tclsh flow/liberty.tcl ?-check 1? ?-out DIR? ?-corners {tt ss ff}?"
set o [cli::parse flow/liberty.tcl [list {-check 0 {enum {0 1}} "compare with the committed views instead of writing"} \
    [list -out [file join $root cells] str "folder of the views"] {-corners {tt ss ff} str "corners to write"}] $argv $usage]
proc lib::usage_error {msg} { puts stderr "flow/liberty.tcl: $msg\nusage: $::usage"; exit 2 }
if {[catch {lib::points [dict get $o corners]} pvt]} { lib::usage_error $pvt }
if {[catch {lib::outdir [dict get $o out]} out]} { lib::usage_error $out }
check_env {ngspice}
# the ngspice run: build/liberty for the committed views, else beside the views
# written elsewhere (a test's run does not share make liberty's folder)
set dir [expr {$out eq [file normalize [file join $root cells]] ? [bdir liberty] : [file join $out spice]}]
file mkdir $dir
spice::spiceinit $dir
set dut [cmb::dut $dir]
set decks [dict create]
foreach p $pvt { lassign $p c T v; dict set decks lib_$c [lib::deck $c $T $v $dut] }
set t0 [clock seconds]
# a deck whose ngspice did not exit 0 (it was seen killed from outside,
# SIGTERM, mid-run) is run once more; a second failure is an error
set logs [dict create]
foreach try {1 2} {
    set res [spice::jobs $decks [dict create dir $dir]]
    set again [dict create]
    dict for {tag r} $res {
        if {[dict get $r rc] == 0} { dict set logs $tag [dict get $r log] } else { dict set again $tag [dict get $decks $tag] }
    }
    if {![dict size $again]} break
    if {$try == 2} { fail 1 "ngspice failed twice on [dict keys $again] (see $dir)" }
    puts "  ngspice exited non-zero on [dict keys $again]: running again"
    set decks $again
}
puts "  [dict size $logs] corners in [expr {[clock seconds]-$t0}] s"
# every view's text first: a measurement that fails leaves no view written
set texts [dict create]
foreach p $pvt {
    lassign $p c T v
    if {[catch {lib::text $c $T $v [cmb::results [dict get $logs lib_$c]]} txt]} { fail 1 "$c: $txt (see $dir)" }
    dict set texts [file join $out [lib::libfile $c]] $txt
}
set bad 0
dict for {f txt} $texts {
    if {[dict get $o check]} {
        set old ""; if {[file exists $f]} { set fh [open $f]; set old [read $fh]; close $fh }
        if {$old ne $txt} { puts "STALE $f"; set bad 1 } else { puts "up to date: $f" }
    } else {
        set fh [open $f.tmp w]; puts -nonewline $fh $txt; close $fh
        file rename -force $f.tmp $f
        puts "wrote $f"
    }
}
exit $bad
