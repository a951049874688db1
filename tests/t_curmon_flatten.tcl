# The curmon benches' netlist flattener (bench/curmon_lib.tcl), which the
# SET bench uses to find every drain: hierarchy, continuation lines, pins
# bound to the bench nets, internal nets prefixed, junction geometry added
# only where missing.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root bench curmon_lib.tcl]
set case [file join $::root tests cases curmon flat_case.spice]
lassign [cmb::flat_dut $case] els mos
check flat_elements [expr {[llength $els] == 8}] "[llength $els]: $els"
check flat_mos [expr {[llength $mos] == 5}] $mos
set drains [lsort [lmap m $mos {lindex $m 2}]]
check flat_drains [expr {$drains eq [lsort {xdut_xu1_x1_mid vout xdut_xu1_x2_mid iref alarm}]}] $drains
set p [lsearch -inline -index 0 $mos Xxdut_x0]
check flat_pfet [expr {[lrange $p 1 end] eq {p alarm xdut_n1_x vin vin}}] $p
set r [lsearch -inline -index 0 $els Rxdut_xu1_r1]
check flat_resistor [expr {[lrange $r 1 2] eq {vout xdut_xu1_a_10_20_}}] $r
check flat_mim [expr {[llength [lsearch -all -index 0 $els Xxdut_xc1]] == 1}]
# continuation joined: XMB of X2 keeps its parameters
set mb [lsearch -inline -index 0 $els Xxdut_xu1_x2_xmb]
check flat_continuation [expr {[lsearch $mb W=4] > 0}] $mb
check inst_line [expr {[cmb::inst $case] eq "Xdut vin vout 0 iref alarm curmon"}] [cmb::inst $case]
tdone
