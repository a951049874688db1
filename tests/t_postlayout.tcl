# Post-layout: curmon's R+C extraction re-simulated. CI runs the benches
# whose rows the layout moves most (drop: metal in the 40 mA path; trip:
# metal in the sense path; delay: wiring capacitance; iq) at typical and the
# two extreme combinations; `make bench B=all PEX=1` runs every bench
# (deglitch, startup, set too) on the extracted netlist.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root flow tools.tcl]
check_env {magic ngspice}
set rc [catch {exec tclsh [file join $::root flow signoff.tcl] pex curmon [file join $::root cells] 2>@1} out]
check pex_curmon_extracted [expr {!$rc}] $out
# The SET bench strikes one drain per (net, polarity, bulk): on the R+C
# netlist the subnodes of a net must group back to the schematic's strikes
# (plus the VSS drains, which are real nodes behind the rail's metal there),
# not one strike per subnode (2000 pass fingers).
source [file join $::root bench lib.tcl]
source [file join $::root bench set.tcl]
lassign [cmb::flat_dut [file join $::root cells curmon.spice]] - mos
lassign [setb::strikes $mos 0] s_sch - r_sch
lassign [cmb::flat_dut [file join [bdir ext] pex curmon curmon.pex.spice]] - mos
lassign [setb::strikes $mos 1] s_pex
set ns [llength $s_sch]; set np [llength $s_pex]
check post_set_strikes_group_by_net [expr {$np >= $ns && $np <= $ns + [llength $r_sch]}] \
    "schematic $ns strikes (+[llength $r_sch] on VSS), extracted $np"
# the same check fails without the grouping (the fault it guards against)
set nu [llength [lindex [setb::strikes $mos 0] 0]]
check post_set_strikes_check_catches_ungrouped [expr {!($nu >= $ns && $nu <= $ns + [llength $r_sch])}] \
    "ungrouped: $nu strikes"
set pids {}
foreach b {drop iq delay trip} {
    set log [file join [bdir test] post_$b.log]
    file delete -force $log.rc
    lappend pids [exec sh -c "PEX=1 tclsh [file join $::root bench run.tcl] $b short > $log 2>&1; echo \$? > $log.rc" &]
}
foreach b {drop iq delay trip} {
    set log [file join [bdir test] post_$b.log]
    while {![file exists $log.rc] || [file size $log.rc] == 0} { after 500 }
    set fh [open $log.rc]; set r [string trim [read $fh]]; close $fh
    set fh [open $log]; set txt [read $fh]; close $fh
    set summary ""; regexp -line {^SUMMARY:.*$} $txt summary
    check post_${b}_meets_spec [expr {$r eq "0"}] "exit $r; $summary (see $log)"
    puts "post-layout $b: $summary"
}
tdone
