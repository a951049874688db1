# The cells and their sign-off on a second kit (make cells|signoff|faults PDK=ihp-sg13g2):
#
#   tclsh flow/klayout/signoff.tcl cells            describe + draw: GDS into build/<kit>/cells,
#                                                    netlists (.cdl) into cells/<kit>/
#   tclsh flow/klayout/signoff.tcl signoff ?CELL..?  the kit's DRC (deep, no density) and LVS of each
#                                                    drawn cell, the ring check of each ring; a table
#   tclsh flow/klayout/signoff.tcl faults           plants each fault in a copy and shows the check
#                                                    that catches it
#
#   tclsh flow/klayout/signoff.tcl judge RUN FAULT ?EXPECT?  a fault's finished run folder judged
#                                                    again (exit 0 only when caught)
#
# The kit is the run's (PDK=..., lib/kit.tcl); klayout.db runs in $PYTHON_EXE
# (python3 if unset). The kit's decks exit 0 whatever they find, so the
# verdicts are read from their reports (ks::verdict): DRC passes on no
# <item> in any .lyrdb of its run folder, LVS on "Comparison mode: PASS
# (netlists match)"; a deck that did not finish is neither pass nor fail.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib flowlib.tcl]

namespace eval ks {
    variable kit [kit::name]
    variable py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
}

proc ks::here {args} { return [file join $::root flow klayout {*}$args] }
proc ks::out {args} { variable kit; return [bdir $kit {*}$args] }

# describe + draw (FAULT: a planted fault of draw.py) into DIR; returns DIR.
proc ks::draw {dir {fault ""}} {
    variable kit; variable py
    set json [file join [out] design.json]
    exec tclsh [here describe.tcl] $kit $json
    set f [expr {$fault eq "" ? {} : [list --fault $fault]}]
    exec $py [here draw.py] $json $dir {*}$f
    return $dir
}

# The drawn cells: a list of {name kind ?tap pin?} from the manifest.
proc ks::manifest {dir} {
    set fh [open [file join $dir manifest.txt]]; set t [read $fh]; close $fh
    return [lmap l [split [string trim $t] \n] {string trim $l}]
}

proc ks::cells {} {
    variable kit
    set dir [draw [out cells]]
    set views [file join $::root cells $kit]
    file mkdir $views
    foreach c [manifest $dir] {
        set n [lindex $c 0]
        file copy -force [file join $dir $n.cdl] [file join $views $n.cdl]
    }
    puts "cells of $kit: GDS in $dir, netlists in cells/$kit/ ([join [lmap c [manifest $dir] {lindex $c 0}] {, }])"
}

# Pool jobs of one cell's checks: DRC, LVS (GDS against its .cdl), the ring
# check for a ring. Tags cell/drc, cell/lvs, cell/ring; run folders under RUN.
proc ks::jobs {dir run c} {
    variable kit; variable py
    lassign $c n kind tap pin
    set gds [file join $dir $n.gds]
    set j {}
    set d [file join $run $n drc]; file delete -force $d; file mkdir $d
    lappend j [list $n/drc "[pool::shq $py] [pool::shq [kit::path drc]] --path=[pool::shq $gds] --topcell=$n --run_mode=deep --no_density --run_dir=[pool::shq $d]" [file join $run $n drc.log]]
    set d [file join $run $n lvs]; file delete -force $d; file mkdir $d
    lappend j [list $n/lvs "[pool::shq $py] [pool::shq [kit::path lvs]] --layout=[pool::shq $gds] --netlist=[pool::shq [file join $dir $n.cdl]] --topcell=$n --run_mode=deep --run_dir=[pool::shq $d]" [file join $run $n lvs.log]]
    if {$kind eq "ring"} {
        lappend j [list $n/ring "[pool::shq $py] [pool::shq [here ringcheck.py]] $kit [pool::shq $gds] $n $tap $pin" [file join $run $n ring.log]]
    }
    return $j
}

# The verdict of a finished check: {state note texts} (lib/faults.tcl:
# state pass, fail or broken; texts what a planted fault's message is
# sought in). The decks exit 0 or 1 whatever happened, so a check ran to
# the end only when its own last words are in its log: DRC "Violated rules
# are" or "Check Passed" and a .lyrdb; LVS "Comparison mode: PASS|FAIL"
# (and, on a FAIL, a .lvsdb lvsdiff.py reads); the ring check PASS/FAIL lines.
proc ks::verdict {run tag} {
    lassign [split $tag /] n what
    set f [file join $run $n $what.log]
    if {![file exists $f]} { return [list broken "no log $f" {}] }
    return [verdict_$what [file join $run $n] $n [read_text $f]]
}

proc ks::verdict_drc {dir n log} {
    set dbs [glob -nocomplain -directory [file join $dir drc] *.lyrdb]
    if {![llength $dbs] || ![regexp {Violated rules are|DRC Check Passed} $log]} {
        return [list broken "the deck did not finish (no report or no verdict; see $dir/drc.log)" {}]
    }
    # each item names its rule in a <category> of text alone (the rule
    # definitions' <category> elements hold a <name>)
    set cats [dict create]; set items 0
    foreach f $dbs {
        set t [read_text $f]
        incr items [regexp -all {<item>} $t]
        foreach {- c} [regexp -all -inline {<category>([^<]+)</category>} $t] { dict incr cats $c }
    }
    set lines [lmap {c k} $cats {format "%d x %s" $k $c}]
    set note "$items violations[expr {$items ? " ([join $lines {, }])" : ""}]"
    return [list [expr {$items ? "fail" : "pass"}] $note [list [join $lines \n]]]
}

proc ks::verdict_lvs {dir n log} {
    variable py
    if {![regexp {Comparison mode: (PASS|FAIL) } $log -> res]} {
        return [list broken "no comparison result (see $dir/lvs.log)" {}]
    }
    if {$res eq "PASS"} { return [list pass match {}] }
    set db [file join $dir lvs $n.lvsdb]
    if {![file exists $db] || [catch {exec $py [here lvsdiff.py] $db 2>@1} diff]} {
        return [list broken "no readable $db" {}]
    }
    return [list fail "no match: [string range [join [split [string trim $diff] \n] {; }] 0 150]" [list $diff]]
}

proc ks::verdict_ring {dir n log} {
    set bad [regexp -all -inline -line {^FAIL .*$} $log]
    set p [regexp -all -line {^PASS .*$} $log]
    if {[regexp -line {^ERROR} $log] || [llength $bad] + $p == 0} { return [list broken "the ring check did not run (see $dir/ring.log)" {}] }
    return [list [expr {[llength $bad] ? "fail" : "pass"}] [expr {[llength $bad] ? [join $bad {; }] : "$p checks pass"}] [list $log]]
}

# Run the checks of the cells (all drawn, or NAMES) on the pool; prints the
# table, returns the number of failed checks.
proc ks::signoff {names} {
    variable kit
    set dir [out cells]
    if {![file exists [file join $dir manifest.txt]]} { draw $dir }
    set run [out signoff]
    set jobs {}; set sel {}
    foreach c [manifest $dir] {
        if {[llength $names] && [lindex $c 0] ni $names} continue
        lappend sel [lindex $c 0]
        lappend jobs {*}[jobs $dir $run $c]
    }
    foreach n $names { if {$n ni $sel} { fail 2 "CELL $n is not a cell drawn on $kit (cells: [join [lmap c [manifest $dir] {lindex $c 0}] {, }])" } }
    set t0 [clock milliseconds]
    set done [pool::run $jobs]
    set bad 0
    puts [format "%-12s %-5s %-6s %s" cell check result note]
    foreach j $jobs {
        set tag [lindex $j 0]
        lassign [verdict $run $tag] state note
        set ok [expr {$state eq "pass"}]
        lassign [split $tag /] n what
        lassign [dict get $done $tag] rc sec
        if {!$ok} { incr bad }
        puts [format "%-12s %-5s %-6s %s (%.0f s)" $n $what [expr {$ok ? "PASS" : "FAIL"}] $note $sec]
    }
    puts [format "sign-off of %d cells on %s: %d checks, %d failed, %.0f s" [llength $sel] $kit [llength $jobs] $bad [expr {([clock milliseconds]-$t0)/1000.0}]]
    return $bad
}

# The planted faults: name, the check (cell/check) that must catch it and
# the message it must print (a -line regexp in its report, lib/faults.tcl):
# missize draws the netlist's unit W +20 % (draw.py), spacing pushes a unit
# to 0.105 um from its dummy (Act.b), plant.py opens, uncontacts or unties
# the ring's top side.
namespace eval ks {
    variable faults {
        missize {mir4/lvs       {^mnp device \S+/A MatchWithWarning: W 1 vs 1\.2, L 4 vs 4$}}
        spacing {mir4/drc       {^\d+ x 'Act\.b'$}}
        open    {mir4_ring/ring {^FAIL mir4_ring ntap: ring closed}}
        nocont  {mir4_ring/ring {^FAIL mir4_ring ntap: contacted on the top side}}
        untied  {mir4_ring/ring {^FAIL mir4_ring ntap: tied to VDD}}
    }
}

# Plant fault F in a copy of the cells (folder D); returns the pool jobs of
# its check. An error names why it is not planted.
proc ks::plant {f d} {
    variable kit; variable py; variable faults
    set base [out cells]
    set tag [lindex [dict get $faults $f] 0]
    lassign [split $tag /] cell what
    if {$f in {missize spacing}} {
        draw $d $f
    } else {
        file mkdir $d
        file copy -force [file join $base manifest.txt] [file join $base $cell.cdl] $d
        exec $py [here plant.py] $kit [file join $base $cell.gds] $cell $f [file join $d $cell.gds] 2>@1
    }
    if {![changed $base $d $cell]} { error "the fault changed neither $cell.gds nor a netlist" }
    set c [lsearch -inline -index 0 [manifest $d] $cell]
    return [lsearch -all -inline -index 0 [jobs $d [file join [out faults] $f] $c] $tag]
}

# 1 when CELL's geometry (samelayout.py) or any netlist differs from BASE's.
proc ks::changed {base d cell} {
    variable py
    set rc [catch {exec $py [here samelayout.py] [file join $base $cell.gds] [file join $d $cell.gds] $cell} out opts]
    if {$rc && [lindex [dict get $opts -errorcode] end] ne "1"} { error "comparing $cell.gds: $out" }
    if {$rc} { return 1 }
    foreach f [glob -nocomplain -directory $d *.cdl] {
        set b [file join $base [file tail $f]]
        if {![file exists $b] || [read_text $f] ne [read_text $b]} { return 1 }
    }
    return 0
}

# The result of fault F from its run folder RUN: {result note}.
proc ks::judge {run f {expect ""}} {
    variable faults
    lassign [dict get $faults $f] tag exp
    if {$expect eq ""} { set expect $exp }
    lassign [verdict $run $tag] state note texts
    return [fault::verdict $state $texts $note $expect]
}

# Each fault planted in a copy and its check run (all on the pool); prints
# one row each. Returns the number of faults not caught.
proc ks::faults {} {
    variable kit; variable faults
    if {![file exists [file join [out cells] manifest.txt]]} { draw [out cells] }
    set rows {}; set jobs {}
    foreach f [dict keys $faults] {
        file delete -force [out faults $f]
        if {[catch {plant $f [out faults $f cells]} js]} {
            dict set rows $f [list "NOT PLANTED" $js]
            continue
        }
        foreach j $js { lappend jobs [list $f {*}[lrange $j 1 end]] }
    }
    pool::run $jobs
    set bad 0
    dict for {f fs} $faults {
        set tag [lindex $fs 0]
        if {![dict exists $rows $f]} { dict set rows $f [judge [out faults $f] $f] }
        lassign [dict get $rows $f] res note
        if {![fault::good $res]} { incr bad }
        puts [format "%-8s %-15s %s: %s" $f $tag $res $note]
    }
    set np [llength [lsearch -all -not -index 0 -exact [dict values $rows] "NOT PLANTED"]]
    puts "faults on $kit: $np of [dict size $faults] planted, $bad not caught"
    return $bad
}

lassign $argv mode
check_env {}
if {[kit::name] eq "sky130A"} { fail 2 "flow/klayout/signoff.tcl draws a second kit: run it with PDK=ihp-sg13g2" }
if {[catch {exec $ks::py -c "import klayout.db"} err]} { fail 2 "PYTHON_EXE=$ks::py has no klayout module: $err" }
switch -- $mode {
    cells   { ks::cells }
    signoff { exit [expr {[ks::signoff [lrange $argv 1 end]] ? 1 : 0}] }
    faults  { exit [expr {[ks::faults] ? 1 : 0}] }
    judge   {
        # a finished fault's run folder judged again (tests/t_sg13g2_mir4.tcl
        # tampers with a copy): judge RUN FAULT ?EXPECT?
        lassign $argv - run f expect
        if {![dict exists $ks::faults $f]} { fail 2 "FAULT $f: not a fault ([join [dict keys $ks::faults] {, }])" }
        lassign [ks::judge $run $f $expect] res note
        puts "$f: $res: $note"
        exit [expr {[fault::good $res] ? 0 : 1}]
    }
    default { fail 2 "usage: tclsh flow/klayout/signoff.tcl cells|signoff ?CELL ...?|faults|judge RUN FAULT ?EXPECT?" }
}
