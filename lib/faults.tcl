# The verdict of a planted fault, shared by both kits' fault suites
# (flow/faults.tcl, flow/klayout/signoff.tcl faults). A check ends in one
# of three states:
#   pass    it ran to the end and found nothing
#   fail    it ran to the end and found something
#   broken  it did not run to the end (a tool error, a simulator error, a
#           missing or empty report): never a catch
# A fault is caught only when its check failed AND every report it wrote
# shows the message named for the fault (a -line regexp): a check that
# fails for another reason has not shown that the fault is there.

namespace eval fault {
    # the results that leave the suite clean (a fault row, a clean-design row)
    variable good {caught passes}
}

# {result message} of a fault's check: caught, MISSED, WRONG MESSAGE or
# CHECK BROKEN. texts: the reports (each must show EXPECT); note: what the
# check said, for the table (run_check's {state texts note}, then EXPECT).
proc fault::verdict {state texts note expect} {
    switch -- $state {
        broken { return [list "CHECK BROKEN" $note] }
        pass   { return [list MISSED $note] }
        fail   {}
        default { error "fault::verdict: state '$state' is not pass, fail or broken" }
    }
    if {![llength $texts]} { return [list "CHECK BROKEN" "no report to read ($note)"] }
    set shown ""
    foreach t $texts {
        if {![regexp -line -- $expect $t line]} {
            return [list "WRONG MESSAGE" "expected /$expect/, the check printed: $note"]
        }
        if {$shown eq ""} { set shown [string trim $line] }
    }
    return [list caught $shown]
}

# The row of the clean design through a check: passes, FAILS or CHECK BROKEN.
proc fault::clean {state} {
    return [dict get {pass passes fail FAILS broken {CHECK BROKEN}} $state]
}

# 1 when a row's result leaves the suite clean.
proc fault::good {result} {
    variable good
    return [expr {$result in $good}]
}
