# make bench B=setsweep runs again over its own earlier output (the short
# form's report/ folder inside the run folder made the second run fail:
# "error deleting .../report: directory not empty"), and the short form
# says truly where it wrote its report: under build/, not docs/.
# Runs in a build folder of its own, planted with an earlier run's report.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
check_env {ngspice}
set b [bdir test setsweep_rerun]
file delete -force $b
file mkdir [file join $b bench setsweep report]
set fh [open [file join $b bench setsweep report set-sweep.md] w]; puts $fh "earlier run"; close $fh
set doc [file join $::root docs set-sweep.md]
set before [expr {[file exists $doc] ? [file mtime $doc] : 0}]
set rc [catch {exec env BUILD=$b tclsh [file join $::root bench run.tcl] setsweep short 2>@1} out]
check setsweep_rerun_ok [expr {!$rc}] [string range $out end-800 end]
check setsweep_no_delete_error [expr {![string match "*error deleting*" $out]}]
set rep ""; set p1 ""; set p2 ""
regexp -line {^\s+report (\S+), plots (\S+) (\S+) \(} $out -> rep p1 p2
check setsweep_says_where [expr {$rep eq [file join $b bench setsweep report set-sweep.md]}] "report line: '$rep'"
# written by this run: it replaces the planted earlier report (next check),
# freshness by content, not by file times
check setsweep_report_written [expr {$rep ne "" && [file exists $rep]}]
set fh [open [file join $b bench setsweep report set-sweep.md]]; set t [read $fh]; close $fh
check setsweep_report_replaced [expr {![string match "earlier run*" $t]}]
check setsweep_plots_exist [expr {$rep ne "" && [file exists $p1] && [file exists $p2]}] "$p1 $p2"
check setsweep_short_leaves_docs [expr {([file exists $doc] ? [file mtime $doc] : 0) == $before}]
tdone
