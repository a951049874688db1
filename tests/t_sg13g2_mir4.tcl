# SG13G2 mir4 (short, CI): drawn from the one recipe with klayout.db, the
# kit's DRC (deep, no density) and LVS decks pass on it, its netlist is the
# committed cells/ihp-sg13g2/mir4.cdl, the ring check passes on mir4_ring,
# and each planted fault is caught with its message (flow/klayout/signoff.tcl
# faults: W +20 % by LVS on mnp's device A, a unit 0.105 um from its dummy
# by DRC Act.b, the ring opened, uncontacted on one side, untied by the ring
# check); a fault's run folder with its report removed or its deck's last
# words missing is judged CHECK BROKEN, never caught. Bad input is refused
# with the argument named. 110 s on one shared core (measured 16 Dec).
source [file join [file dirname [info script]] lib.tcl]
set env(PDK) ihp-sg13g2
set env(BUILD) [file join $::root build test sg13g2]
file delete -force $env(BUILD)
set flow [file join $::root flow klayout signoff.tcl]

set rc [catch {exec tclsh $flow signoff mir4 2>@1} out]
check sg13_mir4_signoff_rc [expr {!$rc}] $out
check sg13_mir4_drc [regexp -line {^mir4\s+drc\s+PASS\s+0 violations} $out] $out
check sg13_mir4_lvs [regexp -line {^mir4\s+lvs\s+PASS\s+match} $out] $out
set cells [file join $env(BUILD) ihp-sg13g2 cells]
foreach c {mnp mir4 mir4_ring mpp} {
    set a [file join $cells $c.cdl]; set b [file join $::root cells ihp-sg13g2 $c.cdl]
    set same [expr {[file exists $a] && [file exists $b] && [exec cat $a] eq [exec cat $b]}]
    check sg13_${c}_netlist_committed $same "$a differs from $b (make cells PDK=ihp-sg13g2)"
}
set py [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set rc [catch {exec $py [file join $::root flow klayout ringcheck.py] ihp-sg13g2 [file join $cells mir4_ring.gds] mir4_ring ntap VDD 2>@1} out]
check sg13_mir4_ring_check [expr {!$rc && [regexp -all -line {^PASS } $out] == 7}] $out

# the drawer's n side (a SKY130-style n mirror in a p-tap ring, tests/cases/sg13g2)
set nd [file join $env(BUILD) nmirror]
set rc [catch {exec $py [file join $::root flow klayout draw.py] [file join $::root tests cases sg13g2 n_mirror.json] $nd 2>@1} out]
check sg13_n_mirror_drawn [expr {!$rc && [file exists [file join $nd mir4n_ring.gds]]}] $out
set rc [catch {exec $py [file join $::root flow klayout ringcheck.py] ihp-sg13g2 [file join $nd mir4n_ring.gds] mir4n_ring ptap VSS 2>@1} out]
check sg13_n_mirror_ring_check [expr {!$rc && [regexp -all -line {^PASS } $out] == 7}] $out

set rc [catch {exec tclsh $flow faults 2>@1} out]
check sg13_faults_rc [expr {!$rc}] $out
foreach {f what} {missize mir4/lvs spacing mir4/drc open mir4_ring/ring nocont mir4_ring/ring untied mir4_ring/ring} {
    check sg13_fault_${f}_caught [regexp -line "^$f\\s+$what\\s+caught" $out] $out
}
check sg13_fault_missize_is_w [regexp -line {^missize .*caught: mnp device \S+/A \S+: W 1 vs 1\.2} $out] $out
check sg13_fault_spacing_is_act [regexp -line {^spacing .*caught: \d+ x 'Act\.b'$} $out] $out
check sg13_faults_all_planted [regexp -line {^faults on ihp-sg13g2: 5 of 5 planted, 0 not caught$} $out] $out

# a fault's run folder judged again after tampering with a copy: a deck
# that did not finish (no report, no verdict line, an empty log) is CHECK
# BROKEN, another rule is WRONG MESSAGE, a passing check is MISSED; never caught
set fr [file join $env(BUILD) ihp-sg13g2 faults]
proc tamper {name f edit} {
    set d [file join $::env(BUILD) tamper $name]
    file delete -force $d; file mkdir [file dirname $d]
    file copy [file join $::fr $f] $d
    {*}$edit $d
    return $d
}
# the tampering must change something, or the case proves nothing
proc rm {sub pat d} {
    set fs [glob -nocomplain -directory [file join $d {*}$sub] $pat]
    if {![llength $fs]} { error "tamper: no $pat in $sub" }
    file delete {*}$fs
}
proc unsay {re f d} {
    set fh [open [file join $d $f]]; set t [read $fh]; close $fh
    if {![regsub -all -line $re $t "" t]} { error "tamper: /$re/ not in $f" }
    set fh [open [file join $d $f] w]; puts -nonewline $fh $t; close $fh
}
foreach {name f edit expect res} [list \
    drc_no_report  spacing [list rm {mir4 drc} *.lyrdb]             "" {CHECK BROKEN} \
    drc_no_verdict spacing [list unsay {^.*Violated rules.*$} mir4/drc.log] "" {CHECK BROKEN} \
    lvs_no_verdict missize [list unsay {^.*Comparison mode.*$} mir4/lvs.log] "" {CHECK BROKEN} \
    lvs_no_db      missize [list rm {mir4 lvs} *.lvsdb]             "" {CHECK BROKEN} \
    ring_crashed   open    [list unsay {^.*$} mir4_ring/ring.log]    "" {CHECK BROKEN} \
    drc_other_rule spacing list {^\d+ x 'Act\.a'$} {WRONG MESSAGE} \
] {
    set d [tamper $name $f $edit]
    set rc [catch {exec tclsh $flow judge $d $f {*}[expr {$expect eq "" ? {} : [list $expect]}] 2>@1} o]
    check sg13_judge_$name [expr {$rc && [string match "$f: $res: *" $o]}] $o
}
set rc [catch {exec tclsh $flow judge [file join $env(BUILD) ihp-sg13g2 signoff] missize 2>@1} o]
check sg13_judge_clean_is_missed [expr {$rc && [string match "missize: MISSED: match\n*" $o]}] $o

# bad input: unknown cell, unknown kit, bad fault name
set rc [catch {exec tclsh $flow signoff nosuch 2>@1} out]
check sg13_bad_cell [expr {$rc && [string match "*CELL nosuch is not a cell drawn on ihp-sg13g2*" $out]}] $out
set rc [catch {exec tclsh [file join $::root flow klayout describe.tcl] nokit [file join $env(BUILD) x.json] 2>@1} out]
check sg13_bad_kit [expr {$rc && [string match "*KIT nokit: no *units.tcl*" $out] && ![file exists [file join $env(BUILD) x.json]]}] $out
set rc [catch {exec $py [file join $::root flow klayout draw.py] [file join $env(BUILD) ihp-sg13g2 design.json] [file join $env(BUILD) f] --fault nosuch 2>@1} out]
check sg13_bad_fault [expr {$rc && [string match "*--fault takes missize or spacing*" $out]}] $out
tdone
