# What make macro hands librelane (flow/macro_lib.tcl), without running it (the
# run itself is make macro, minutes long: docs/macro.md): the black-box module
# has exactly curmon's LEF pins with their directions; the flow's LEF copy differs
# from cells/curmon.lef only in its supply pins' USE (SIGNAL); the config names the
# macro's GDS, LEF, one Liberty per corner that exist, places u_mon, and keeps the
# resizer off IREF and the three supply wires of macro/curmon_chip.v. A LEF without
# supply pins is refused; a black box from a LEF missing a pin is caught.
# The run's constraints (spec/macro.tsv: SDC, corner pairs, die) are
# tests/t_macro_spec.tcl's.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
source [file join $::root flow macro_lib.tcl]
set dir [bdir test macro]
set lef [file join $::root cells curmon.lef]
set pins [mac::lef_pins $lef]
set spec [mac::spec]
lassign [mac::config $dir /nowhere/curmon.gds $spec] c bb libs gds flef place
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc bb_ports {f} {
    set out {}
    foreach {- d n} [regexp -all -inline {\n\s+(input|output|inout) wire (\w+)} [readf $f]] { lappend out [list $n $d] }
    return $out
}
set want [lmap p $pins {list [lindex $p 0] [dict get {INPUT input OUTPUT output INOUT inout} [lindex $p 1]]}]
check blackbox_ports_are_lef_pins [expr {[lsort $want] eq [lsort [bb_ports $bb]]}] "bb [bb_ports $bb] lef $want"
# flow LEF: only USE lines of supply pins differ
set a [split [readf $lef] \n]; set b [split [readf $flef] \n]
set diffs {}
foreach x $a y $b { if {$x ne $y} { lappend diffs "$x -> $y" } }
set nsup [llength [lsearch -all -regexp [lmap p $pins {lindex $p 2}] {POWER|GROUND}]]
check flow_lef_only_use_changed [expr {[llength $a] == [llength $b] && [llength $diffs] == $nsup && [llength [lsearch -all -regexp $diffs {^\s*USE (POWER|GROUND) ; -> \s*USE SIGNAL ;$}]] == $nsup}] [join $diffs {; }]
# config
set ok 1
dict for {pat fs} $libs { foreach f $fs { if {![file exists $f]} { set ok 0 } } }
check config_libs_exist [expr {$ok && [dict size $libs] == [dict size [dict get $spec corners]]}] $libs
set rx [dict get $c RSZ_DONT_TOUCH_RX]
set v [readf [file join $::root macro curmon_chip.v]]
set nets {}
foreach p {VDD_IN VDD_OUT VSS IREF} { if {[regexp "\\.$p\\((\\w+)\\)" $v -> n]} { lappend nets $n } }
check config_dont_touch_analog [expr {[llength $nets] == 4 && [llength [lmap n $nets {expr {[regexp $rx $n] ? $n : [continue]}}]] == 4}] "nets $nets rx $rx"
set json [mac::json $c $bb $libs $gds $flef $place]
set pat1 "\"MACROS\": \{\"curmon\": \{\"gds\": \[\"/nowhere/curmon.gds\"\]"
set pat2 "\"instances\": \{\"u_mon\""
check config_json_macro [expr {[string first $pat1 $json] >= 0 && [string first $pat2 $json] >= 0}] $json
# faults: a LEF without supply pins; a LEF with one pin removed
set f1 [file join $dir nosupply.lef]
set fh [open $f1 w]; puts $fh [regsub -all {USE (POWER|GROUND) ;} [readf $lef] {USE SIGNAL ;}]; close $fh
check flow_lef_refuses_no_supply [catch {mac::flow_lef $f1 [file join $dir x.lef]} err] "no error"
set f2 [file join $dir noalarm.lef]
set fh [open $f2 w]; puts $fh [regsub {PIN ALARM\n.*?END ALARM\n} [readf $lef] ""]; close $fh
mac::blackbox $f2 [file join $dir bb2.v]
check blackbox_catches_missing_pin [expr {[lsort $want] ne [lsort [bb_ports [file join $dir bb2.v]]]}]
tdone
