# CI runs the short form of every bench: each writes its figures and holds
# them against spec/ (bench/run.tcl exits non-zero on a FAIL or a missing
# figure). One assertion per bench; the checker's table is in the log.
# Benches run three at a time (each also runs its own decks in parallel).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root flow tools.tcl]
check_env {ngspice}
set names {}
foreach f [lsort [glob -directory [file join $::root bench] *.tcl]] {
    set n [file rootname [file tail $f]]
    # a bench is a file that defines run_NAME (lib, plot, yield helpers are not)
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp "\nproc run_$n " $t]} continue
    lappend names $n
}
set par 3
set queue $names
set running [dict create]
set t0 [clock milliseconds]
proc launch {n} {
    set log [file join [bdir test] bench_$n.log]
    set pid [exec sh -c "tclsh [file join $::root bench run.tcl] $n short > $log 2>&1; echo \$? > $log.rc" &]
    dict set ::running $n [list $pid [clock milliseconds]]
}
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $par} {
        launch [lindex $queue 0]; set queue [lrange $queue 1 end]
    }
    after 200
    dict for {n v} $running {
        set rcf [file join [bdir test] bench_$n.log.rc]
        if {[file exists $rcf] && [file size $rcf] > 0} {
            set fh [open $rcf]; set rc [string trim [read $fh]]; close $fh
            file delete $rcf
            set fh [open [file join [bdir test] bench_$n.log]]; set log [read $fh]; close $fh
            set summary ""
            regexp -line {^SUMMARY:.*$} $log summary
            check bench_${n}_short [expr {$rc eq "0"}] "exit $rc; $summary (build/test/bench_$n.log)"
            puts [format "  bench %-10s %5.1f s  %s" $n [expr {([clock milliseconds] - [lindex $v 1]) / 1000.0}] $summary]
            dict unset running $n
        }
    }
}
check bench_found_some [expr {[llength $names] >= 2}]
tdone
