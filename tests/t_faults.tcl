# The planted-fault suite (make faults): every fault is caught by its check
# with the message named for it, and the clean design passes the same
# checks in the same run. Then the suite's own proof that it cannot be
# fooled: the broken faults of tests/cases/faults/broken.cases (the old
# vote_bypass edit, a SPICE syntax break, an edit matching nothing, a layout
# edit changing nothing, a wrong message, a wrong check, a missing input)
# must each get the result below, none "caught", and the suite exit 1.
source [file join [file dirname [info script]] lib.tcl]
set suite [file join $::root flow faults.tcl]
set re {^(\(clean \S+\)|\S+)\s+(\S+)\s+(caught|MISSED|WRONG MESSAGE|CHECK BROKEN|NOT PLANTED|passes|FAILS)\s+[0-9.]+s(?:\s+(.*))?$}

# rows of the suite's table: a list of {name check result message}
proc rows {out} {
    set rows {}
    foreach line [split $out \n] {
        if {[regexp $::re $line -> name check res msg]} { lappend rows [list $name $check $res $msg] }
    }
    return $rows
}

set rc [catch {exec tclsh $suite 2>@1} out]
set rows [rows $out]
foreach r $rows {
    lassign $r name check res msg
    check fault_[string map {( "" ) "" " " _} $name]_$check [expr {$res in {caught passes}}] "$res: $msg"
}
check faults_table_rows [expr {[llength $rows] >= 8}] "[llength $rows] rows"
check faults_exit_clean [expr {!$rc}]
puts $out

set rc [catch {exec tclsh $suite -cases [file join $::root tests cases faults broken.cases] -builtin 0 -clean 0 2>@1} out]
set want {
    old_vote_bypass  {NOT PLANTED}   {changed its line count}
    spice_syntax     {CHECK BROKEN}  {ngspice .* failed: }
    edit_no_match    {NOT PLANTED}   {matched nothing}
    layout_no_change {NOT PLANTED}   {changed nothing}
    wrong_message    {WRONG MESSAGE} {poly\.2}
    wrong_check      MISSED          {match}
    missing_input    {CHECK BROKEN}  {no schematic}
}
set got [dict create]
foreach r [rows $out] { dict set got [lindex $r 0] [lrange $r 2 3] }
foreach {name res why} $want {
    set g [expr {[dict exists $got $name] ? [dict get $got $name] : {none {}}}]
    check broken_${name}_[string map {" " _} $res] [expr {[lindex $g 0] eq $res && [regexp -- $why [lindex $g 1]]}] "got: $g"
}
check broken_none_caught [expr {[lsearch -index 0 -exact [dict values $got] caught] < 0}] $out
check broken_rows [expr {[dict size $got] == [llength $want] / 3}] "[dict size $got] rows"
check broken_suite_exit_1 [expr {$rc && [regexp -line {^faults: FAILED} $out]}] $out
puts $out
tdone
