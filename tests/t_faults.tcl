# The planted-fault suite (make faults): every fault is caught by its check
# and the clean design passes the same checks in the same run.
source [file join [file dirname [info script]] lib.tcl]
set rc [catch {exec tclsh [file join $::root flow faults.tcl] 2>@1} out]
set n 0
foreach line [split $out \n] {
    if {[regexp {^(\(clean \S+\)|\S+)\s+(\S+)\s+(caught|MISSED|NOT PLANTED|passes|FAILS)\s*(.*)$} $line -> name check res msg]} {
        incr n
        set ok [expr {$res in {caught passes}}]
        check fault_[string map {( "" ) "" " " _} $name]_$check $ok "$res: $msg"
    }
}
check faults_table_rows [expr {$n >= 8}] "$n rows"
check faults_exit_clean [expr {!$rc}]
puts $out
tdone
