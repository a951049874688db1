# The test runner: runs every tests/t_*.tcl (tclsh) and tests/t_*.magic.tcl
# (inside Magic, with the package on TCLLIBPATH), counts PASS/FAIL lines and
# ends with the list of figures not yet met (spec/unmet.tcl: spec/unmet.tsv
# plus every spec row failing in $BUILD/results) and then, always last,
# "N passed, N failed"; exits non-zero on any failure. The list is printed
# whatever happened before it (a runner error is a FAIL, not an early exit).
#   tclsh tests/run.tcl ?PATTERN?
set root [file dirname [file dirname [file normalize [info script]]]]
set pat [lindex $argv 0]
set env(TCLLIBPATH) [file join $root tcl]
set pass 0; set fail 0
set build [file join $root build]
if {[info exists env(BUILD)] && $env(BUILD) ne ""} { set build [file normalize $env(BUILD)] }
set logdir [file join $build test]
set t00 [clock seconds]
# the run's id: every results file written under it names it (results::write),
# so the list below tells this run's figures from an earlier run's by id
set env(IRC_RUN) run-[clock seconds]-[pid]
if {[catch {
set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
file mkdir $logdir
foreach f [lsort [glob -directory [file join $root tests] t_*.tcl]] {
    set name [file tail $f]
    if {$pat ne "" && ![string match *$pat* $name]} { continue }
    set log [file join $logdir $name.log]
    set t0 [clock milliseconds]
    if {[string match *.magic.tcl $name]} {
        set cmd [list magic -dnull -noconsole -rcfile $magicrc $f]
    } else {
        set cmd [list tclsh $f]
    }
    set rc [catch {exec {*}$cmd < /dev/null >& $log}]
    set fh [open $log]; set out [read $fh]; close $fh
    set p 0; set n 0
    foreach line [split $out \n] {
        set line [string trimleft $line "\x00\x1b"]
        if {[regexp {^PASS } $line]} { incr p }
        if {[regexp {^FAIL } $line]} { incr n; puts "  $name: $line" }
    }
    if {$rc && $n == 0} { incr n; puts "  $name: FAIL exited non-zero without a FAIL line (see $log)" }
    if {$p + $n == 0} { incr n; puts "  $name: FAIL ran no assertion (see $log)" }
    incr pass $p; incr fail $n
    puts [format "%-32s %3d passed %3d failed  %5.1f s" $name $p $n [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
} err]} {
    puts "  run.tcl: FAIL the runner stopped: [string map {\n { }} $err]"
    incr fail
}
# the list of figures not yet met, as one table; an unreadable list or
# results file is a failure of the run
if {[catch {
    source [file join $root lib flowlib.tcl]
    set rows [unmet::collect [file join $root spec unmet.tsv] [file join $build results] $env(IRC_RUN)]
    puts [unmet::table $rows]
    foreach r $rows { if {[dict get $r src] eq "error"} { incr fail } }
} err]} {
    puts "  unmet list: FAIL could not be printed: [string map {\n { }} $err]"
    incr fail
}
puts "total wall time [expr {[clock seconds] - $t00}] s"
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
