# The ring check on hand-written cases (tests/cases/ring/): a good ring and
# one planted fault each: a deleted segment, a ring that does not enclose
# the device, one side without contacts, no tie to a port, no ring at all;
# and the contact pitch at its boundary, for licon (bottom side) and mcon
# (right side) apart, as the check counts them apart: a gap of exactly
# 2.000 um passes, one grid step more (2.005 um) fails. Every case is
# checked at the pitch make ringcheck uses (rules.tcl ring_pitch, as
# flow/ringcheck.tcl passes it), so the rule table is what is tested: the
# cases are drawn at 2.000 and 2.005 um, so a ring_pitch other than 2.00
# fails one of them.
source [file join [file dirname [info script]] lib.tcl]
lappend auto_path [file join $::root tcl]
package require irradcell
set dir [file join $::root tests cases ring]
set pitch [irc::pitch ring_pitch]
proc rc {cell} {
    lassign [irc::ringcheck $cell $::dir -pitch $::pitch] ok lines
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
foreach what {licon mcon} side {bottom right} {
    lassign [rc ring_pitch_${what}_at] ok txt
    check ring_pitch_${what}_at_passes [expr {$ok == 1}] $txt
    lassign [rc ring_pitch_${what}_past] ok txt
    set pat "*FAIL ring ring_pitch_${what}_past (ptap): $side side $what gap 2.005 um > pitch $pitch um*"
    check ring_pitch_${what}_past_fails [expr {$ok == 0 && [string match $pat $txt]}] "expected $pat, got: $txt"
}
# the driver's exit codes: 0 pass, 1 fail, 2 missing cell
set drv [file join $::root flow ringcheck.tcl]
check driver_pass [expr {![catch {exec tclsh $drv ring_ok $dir}]}]
set r [catch {exec tclsh $drv ring_gap $dir} out opts]
check driver_fail_rc1 [expr {$r && [lindex [dict get $opts -errorcode] 2] == 1}] $out
# the driver at the boundary: it passes the rule table's pitch
foreach what {licon mcon} {
    check driver_pitch_${what}_at [expr {![catch {exec tclsh $drv ring_pitch_${what}_at $dir} out]}] $out
    set r [catch {exec tclsh $drv ring_pitch_${what}_past $dir} out opts]
    check driver_pitch_${what}_past_rc1 [expr {$r && [lindex [dict get $opts -errorcode] 2] == 1 && [string match "*$what gap 2.005 um > pitch*" $out]}] $out
}
set r [catch {exec tclsh $drv no_such_cell $dir} out opts]
check driver_missing_rc2 [expr {$r && [lindex [dict get $opts -errorcode] 2] == 2}] $out
tdone
