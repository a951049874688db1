# The SG13G2 ring check (flow/klayout/ringcheck.py) held at its pitch
# (kits/ihp-sg13g2/rules.py PITCH ring_pitch): small rings drawn by
# tests/cases/sg13g2/ring_pitch.py with one gap each, at 2.000 um and one
# grid step past (2.005 um). Each side of the ring has a gap from or to one
# of its hole's corners (so each side's extent is held) and the gap is
# found inside a side on both axes: a Cont gap inside the bottom side and
# from the right side's first corner, to the left side's far corner (ntap);
# inside the left side and to the bottom side's far corner (ptap); and
# Cont kept but Metal1 cut over the gap from the top side's corner (a Cont
# counts only under Metal1: SG13G2's counterpart of SKY130's mcon). The at
# case passes all 7 questions; the past case fails the contact question of
# its side alone, naming the side, the gap and the pitch. The cases fix the
# gaps, so a ring_pitch other than 2.000 fails one of them.
source [file join [file dirname [info script]] lib.tcl]
set env(PDK) ihp-sg13g2
set py [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set out [file join $::root build test sg13g2_ring_pitch]
file delete -force $out
set rc [catch {exec $py [file join $::root tests cases sg13g2 ring_pitch.py] $out 2>@1} txt]
check ring_pitch_cases_drawn [expr {!$rc && [llength [glob -nocomplain -directory $out *.gds]] == 12}] $txt

# Runs the check on one case: {rc output}.
proc ringcheck {name tap pin} {
    set gds [file join $::out $name.gds]
    set rc [catch {exec $::py [file join $::root flow klayout ringcheck.py] ihp-sg13g2 $gds $name $tap $pin 2>@1} txt]
    return [list $rc $txt]
}

foreach {case tap pin side} {
    ring_pitch_cont   ntap VDD bottom
    ring_pitch_corner ntap VDD right
    ring_pitch_far    ntap VDD left
    ring_pitch_metal1 ntap VDD top
    ring_pitch_ptap   ptap VSS left
    ring_pitch_ptap_far ptap VSS bottom
} {
    lassign [ringcheck ${case}_at $tap $pin] rc txt
    set npass [regexp -all -line {^PASS } $txt]
    check ${case}_at_passes [expr {!$rc && $npass == 7 && ![regexp -line {^FAIL } $txt]}] $txt
    lassign [ringcheck ${case}_past $tap $pin] rc txt
    set fails [regexp -all -inline -line {^FAIL .*$} $txt]
    set pat "FAIL ${case}_past $tap: contacted on the $side side: Cont under Metal1 gap 2.005 um > pitch 2.000 um *"
    check ${case}_past_fails [expr {$rc == 1 && [llength $fails] == 1 && [string match $pat [lindex $fails 0]]}] \
        "expected one line $pat, got: $txt"
}
tdone
