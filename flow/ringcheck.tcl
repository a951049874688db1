# make ringcheck CELL=x [CELLDIR=dir]: the tap-ring check (tclsh, reads the
# .mag files). Extraction cannot see substrate coupling, so this check
# confirms that each ring in CELL's hierarchy (a cell with property
# irc_ring, written by irc::ring) is closed, contacted along every side
# (licon and mcon, no gap over the ring pitch of rules.tcl), tied to a
# metal1 port of its net, and encloses every device of the cell it guards.
# Exit 0 = pass, 1 = a ring fails (or there is none), 2 = usage/flow error.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require irradcell
lassign $argv cell dir
if {$cell eq ""} { puts stderr "usage: ringcheck.tcl CELL ?CELLDIR?"; exit 2 }
if {$dir eq ""} { set dir [file join $root cells] }
if {![file exists [file join $dir $cell.mag]]} {
    puts stderr "ERROR: ringcheck $cell: no layout [file join $dir $cell.mag]"; exit 2
}
if {[catch {irc::ringcheck $cell $dir -pitch [irc::pitch ring_pitch]} res]} {
    puts stderr "ERROR: ringcheck $cell: $res"; exit 2
}
lassign $res ok lines
puts [join $lines \n]
puts "RINGCHECK $cell: [expr {$ok ? "pass" : "FAIL"}]"
exit [expr {$ok ? 0 : 1}]
