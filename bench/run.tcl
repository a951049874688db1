# make bench B=name [FULL=1]: runs bench/NAME.tcl, which defines
# proc run_NAME {form} (form = short|full) and records figures with
# bench::result; the figures are written to build/results/NAME.res and held
# against spec/ by spec/check.tcl. B=all runs every bench in turn.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv which form
if {$form eq ""} { set form short }
check_env {ngspice}
if {$which eq "all"} {
    set names {}
    foreach f [lsort [glob -directory [file join $root bench] *.tcl]] {
        set n [file rootname [file tail $f]]
        if {$n ni {lib run yield}} { lappend names $n }
    }
} else {
    set names [list $which]
}
set bad 0
foreach n $names {
    set f [file join $root bench $n.tcl]
    if {![file exists $f]} { fail 2 "no bench '$n' (bench/$n.tcl)" }
    source $f
    puts "== bench $n ($form)"
    if {[catch {run_$n $form} err]} {
        puts stderr "bench $n: $err"
        set bad 1
        continue
    }
    set res [bench::write_results $n]
    if {[bench::check [list $res]]} { set bad 1 }
}
exit $bad
