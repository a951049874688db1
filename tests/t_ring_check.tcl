# The ring check on hand-written cases (tests/cases/ring/): a good ring and
# one planted fault each: a deleted segment, a ring that does not enclose
# the device, one side without contacts, no tie to a port, no ring at all.
source [file join [file dirname [info script]] lib.tcl]
lappend auto_path [file join $::root tcl]
package require irradcell
set dir [file join $::root tests cases ring]
proc rc {cell} {
    lassign [irc::ringcheck $cell $::dir] ok lines
    puts "  $cell: [join $lines {; }]"
    return [list $ok [join $lines {; }]]
}
lassign [rc ring_ok] ok txt
check ring_ok_passes [expr {$ok == 1}] $txt
foreach {cell pat} {
    ring_gap    "*not closed*"
    ring_far    "*not enclosed*"
    ring_nocont "*top side has no licon*"
    ring_notie  "*not tied*"
    ring_none   "*no ring*"
} {
    lassign [rc $cell] ok txt
    check ${cell}_fails [expr {$ok == 0}] "ring check passed a faulty ring"
    check ${cell}_reason [string match $pat $txt] "expected $pat, got: $txt"
}
# the driver's exit codes: 0 pass, 1 fail, 2 missing cell
set drv [file join $::root flow ringcheck.tcl]
check driver_pass [expr {![catch {exec tclsh $drv ring_ok $dir}]}]
set r [catch {exec tclsh $drv ring_gap $dir} out opts]
check driver_fail_rc1 [expr {$r && [lindex [dict get $opts -errorcode] 2] == 1}] $out
set r [catch {exec tclsh $drv no_such_cell $dir} out opts]
check driver_missing_rc2 [expr {$r && [lindex [dict get $opts -errorcode] 2] == 2}] $out
tdone
