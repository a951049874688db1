# CI runs the short form of every bench: each writes its figures and holds
# them against spec/ (bench/run.tcl exits non-zero on a FAIL or a missing
# figure). One assertion per bench; the checker's table is in the log.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root flow tools.tcl]
check_env {ngspice}
set skip {lib run yield curmon_lib}
set names {}
foreach f [lsort [glob -directory [file join $::root bench] *.tcl]] {
    set n [file rootname [file tail $f]]
    if {$n ni $skip} { lappend names $n }
}
foreach n $names {
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh [file join $::root bench run.tcl] $n short >& [file join [bdir test] bench_$n.log]}]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fh [open [file join [bdir test] bench_$n.log]]; set log [read $fh]; close $fh
    set fails [regexp -all -line {FAIL} $log]
    check bench_${n}_short [expr {!$rc}] "exit $rc, $fails FAIL lines (build/test/bench_$n.log)"
    puts "  bench $n short: [format %.1f $dt] s"
}
check bench_found_some [expr {[llength $names] >= 2}]
tdone
