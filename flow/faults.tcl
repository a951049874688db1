# make faults: plant each fault in a copy of the design under build/faults/,
# run the check that must catch it, and print the table. The clean copy goes
# through the same checks in the same run, so a check that fails everything
# cannot pass. Exit 1 unless every fault is caught and the clean design
# passes every check.
#
#   tclsh flow/faults.tcl ?-cases FILE? ?-builtin 0|1? ?-only NAME,..? ?-clean 0|1?
#     -cases FILE  more cases, a Tcl list of them (# lines are comments),
#                  e.g. tests/cases/faults/broken.cases
#     -builtin 0   the file's cases alone, without the suite's own
#     -only        run these faults only (and the clean checks they use)
#     -clean 0     skip the clean design (the suite's own test, whose
#                  cases must all fail)
#
# A case: {name top plant check expect description}
#   plant  {magic CELL FAULT ?ARGS?}  flow/plant.tcl on CELL of the copy
#          {regen CELL COMMAND}       CELL redrawn by an irc:: command
#          {netlist FILE {RE SUB ..} ?N?}  regsub -line on FILE; N lines
#                                     (default: one per RE SUB) must change
#   check  drc        Magic full-style DRC of the top cell
#          lvs        netgen of the top cell's extraction vs .sch and .spice
#          ringcheck  flow/ringcheck.tcl
#          spec:BENCH?:FORM?  bench/run.tcl (default the short form; the
#                     fault form: typical alone) on the copy's netlist
#          pexspec:BENCH?:FORM?  the same on the R+C extraction of the copy
#   expect a -line regexp the check must print (in every report it writes:
#          both LVS comparisons)
# Results (lib/faults.tcl): caught; MISSED (the check passed); WRONG
# MESSAGE (it failed for another reason); CHECK BROKEN (it did not run to
# the end: a tool or simulator error, a missing or empty report); NOT
# PLANTED (the planting failed, changed nothing, changed another cell or
# another count of netlist lines). Only "caught" keeps the suite clean.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib flowlib.tcl]
set ::signoff_lib 1
source [file join $root flow signoff.tcl]

# Pair parameters of the cells the faults are planted in: cells/units.tcl,
# as cells/recipe.tcl draws them. The mis-sized unit is 1.5 times as wide.
set pairs [dict filter [source [file join $root cells units.tcl]] key mnp]
lassign [dict get $pairs mnp] mnp_t mnp_a
set mnp_w [dict get $mnp_a -w]
set mnp_w2 [expr {1.5 * $mnp_w}]
set mnp_wide [dict replace $mnp_a -w $mnp_w2]

# The planted DRC spacing cuts sit one grid step past their rule (the rule
# table tcl/irradcell/rules.tcl; tests/t_drc_edge.tcl holds it to the kit's
# decks and shows the rule itself clean), so a check that caught only gross
# cuts would miss them.
lappend auto_path [file join $root tcl]
package require irradcell
set poly_past [format %.3f [expr {[irc::r poly_space] - [irc::r grid]}]]
set m1_past [format %.3f [expr {[irc::r m1_space] - [irc::r grid]}]]

# netgen's lines, as it prints them (two columns: layout | reference)
set nomatch_mid {^\(no matching net\)\s*\|Net: \S+/MID\s*$}
set cases [subst -nocommands -nobackslashes {
    {mid_short    mir4_ring {magic mnp mid_short}                              lvs
        {$nomatch_mid}
        "mid node of a redundant pair shorted to its source (layout)"}
    {poly_space   mir4_ring {magic mnp {poly_space $poly_past}}                drc
        {\(poly\.2\)$}
        "a poly spacing cut to $poly_past um, one grid step under poly.2"}
    {ring_segment mir4_ring {magic mir4_ring ring_cut 0.5}                     ringcheck
        {^FAIL ring mir4_ring \(\S+\): not closed}
        "a ring segment deleted"}
    {mis_size     mir4_ring {regen mnp {irc::pair $mnp_t $mnp_wide -name mnp}} lvs
        {^\s*w circuit1: $mnp_w2\s+circuit2: $mnp_w\s}
        "a key device mis-sized in layout (mirror unit W $mnp_w -> $mnp_w2)"}
    {net_short    mir4_ring {magic mir4 short_nets {IN OUT metal2}}            lvs
        {^\(no pin, node is IN\)\s*\|OUT\s*$}
        "a net shorted in layout (IN to OUT)"}
    {net_open     mir4_ring {magic mir4 open_net {IN metal2}}                  lvs
        {^Cell mir4_ring \(0\) disconnected node: IN\s*$}
        "a net opened in layout (IN track cut)"}
    {m1_space     mir4_ring {magic mnp {m1_space $m1_past}}                    drc
        {\(met1\.2\)$}
        "a metal1 spacing cut to $m1_past um, one grid step under met1.2"}
    {nat_to_lvt   shifter   {magic shifter {retype {nnmos nmoslvt mvndiff ndiff mvndiffc ndiffc}}} lvs
        {^\(no matching element\)\s*\|sky130_fd_pr__nfet_03v3_nvt \(1\)}
        "the native follower of the level shifter replaced by an lvt nfet (layout)"}
}]
# curmon's faults join when its layout is signed off (see flow/faults_curmon.tcl).
if {[file exists [file join $root flow faults_curmon.tcl]]} {
    source [file join $root flow faults_curmon.tcl]
}

# Cases from a file: a Tcl list of cases, # lines are comments.
proc read_cases {file} {
    if {![file readable $file]} { fail 2 "-cases $file: no such file" }
    set txt [join [lsearch -all -inline -not -regexp [split [read_text $file] \n] {^\s*#}] \n]
    if {[catch {llength $txt}]} { fail 2 "-cases $file: not a Tcl list of cases" }
    foreach c $txt {
        if {[llength $c] != 6} { fail 2 "-cases $file: case '[lindex $c 0]' has [llength $c] fields, not 6 (name top plant check expect description)" }
    }
    return $txt
}

proc copy_design {dst} {
    file delete -force $dst
    file mkdir $dst
    foreach f [glob -directory [file join $::root cells] *.mag *.sch *.sym *.spice] {
        file copy $f $dst
    }
}

# The layout of a copy: dict cell -> its .mag text without timestamps
# (Magic rewrites them on every save).
proc mag_state {dir} {
    set s [dict create]
    foreach f [glob -nocomplain -directory $dir *.mag] {
        dict set s [file rootname [file tail $f]] [regsub -all -line {^timestamp .*$} [read_text $f] ""]
    }
    return $s
}

# The cells whose layout differs between two mag_state dicts.
proc mag_changed {a b} {
    set out {}
    foreach c [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $a $c] || ![dict exists $b $c] || [dict get $a $c] ne [dict get $b $c]} { lappend out $c }
    }
    return $out
}

# Plant a fault in the copy DIR; an error names why it is not planted.
proc plant {dir what} {
    set kind [lindex $what 0]
    switch $kind {
        magic - regen {
            set before [mag_state $dir]
            plant_$kind $dir {*}[lrange $what 1 end]
            set changed [mag_changed $before [mag_state $dir]]
            set cell [lindex $what 1]
            if {$changed ne [list $cell]} {
                error "the layout edit changed [expr {[llength $changed] ? "cells {$changed}" : "nothing"}] (meant: cell $cell alone)"
            }
        }
        netlist { plant_netlist $dir {*}[lrange $what 1 end] }
        default { error "plant kind '$kind' is not magic, regen or netlist" }
    }
}

# FAULT ARGS, or {FAULT ARG ..} as one word (retype's map, via_cut's place)
proc plant_magic {dir cell fault {fargs ""}} {
    if {[llength $fault] > 1} { set fargs [lrange $fault 1 end]; set fault [lindex $fault 0] }
    set pt ""; set pa ""
    if {[dict exists $::pairs $cell]} { lassign [dict get $::pairs $cell] pt pa }
    set rc [run_magic [file join $::root flow plant.tcl] \
        [list CELL $cell CELLDIR $dir FAULT $fault FARGS $fargs PTYPE $pt PARGS $pa] \
        [file join $dir plant.log]]
    if {$rc} { error "planting $fault in $cell failed (see $dir/plant.log)" }
}

proc plant_regen {dir cell cmd} {
    set gen [file join $dir regen.tcl]
    set fh [open $gen w]
    puts $fh "package require irradcell; cd [list $dir]; $cmd; exit 0"
    close $fh
    if {[run_magic $gen {} [file join $dir regen.log]]} { error "regenerating $cell in $dir failed (see $dir/regen.log)" }
    # only the layout changes: the schematic views stay the signed-off ones
    foreach f [glob -directory [file join $::root cells] *.sch *.sym *.spice] { file copy -force $f $dir }
}

# Each RE of EDITS (RE SUB pairs) must match; the file keeps its line count
# and exactly N lines change (a SUB that joins or splits lines, an edit that
# matches nothing or more than meant, is not the fault described).
proc plant_netlist {dir file edits {n ""}} {
    if {[llength $edits] % 2} { error "netlist edits of $file: {RE SUB ...} has an odd count" }
    if {$n eq ""} { set n [expr {[llength $edits] / 2}] }
    if {![string is integer -strict $n] || $n < 1} { error "netlist edits of $file: the count of lines to change '$n' is not a whole number >= 1" }
    set f [file join $dir $file]
    if {![file exists $f]} { error "no netlist $file in the copy" }
    set t0 [read_text $f]
    set t $t0
    foreach {re sub} $edits {
        if {![regsub -all -line -- $re $t $sub t]} { error "netlist edit /$re/ matched nothing in $file" }
    }
    set a [split $t0 \n]; set b [split $t \n]
    if {[llength $a] != [llength $b]} { error "the edit of $file changed its line count ([llength $a] -> [llength $b])" }
    set d 0
    foreach x $a y $b { if {$x ne $y} { incr d } }
    if {$d != $n} { error "the edit of $file changed $d lines, not $n" }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
}

# Run a check on the copy DIR: {state texts note} (lib/faults.tcl).
proc run_check {check top dir tag} {
    switch -glob $check {
        drc       { return [check_drc $top $dir $tag] }
        lvs       { return [check_lvs $top $dir $tag] }
        ringcheck { return [check_ring $top $dir] }
        pexspec:* - spec:* {
            lassign [split $check :] kind bench form
            if {$form eq ""} { set form short }
            if {$kind eq "pexspec"} { return [check_pexspec $bench $form $top $dir $tag] }
            return [check_bench $bench $form [file join $dir $top.spice] [bdir faults chk_$tag b]]
        }
    }
    error "unknown check '$check' (drc, lvs, ringcheck, spec:BENCH, pexspec:BENCH)"
}

proc check_drc {top dir tag} {
    set out [file join [bdir faults chk_$tag] $top.drc.txt]
    file delete -force $out
    set log [file join [bdir faults chk_$tag] drc.log]
    set rc [run_magic [file join $::root flow magic_drc.tcl] [list CELL $top CELLDIR $dir OUT $out] $log]
    if {$rc ni {0 1} || ![file exists $out]} { return [list broken {} "Magic DRC exit $rc, [expr {[file exists $out] ? "" : "no report, "}]see $log"] }
    set txt [read_text $out]
    if {![regexp -line {^errors (\d+)$} $txt -> n]} { return [list broken {} "unreadable DRC report $out"] }
    set why [lmap l [lsearch -all -inline -regexp [split $txt \n] {^\d+ x }] {string range $l 0 60}]
    return [list [expr {$n ? "fail" : "pass"}] [list $txt] "$n errors[expr {$n ? ": [join $why {; }]" : ""}]"]
}

# LVS against both references; each netgen report must end in a final result.
proc check_lvs {top dir tag} {
    set work [bdir faults chk_$tag]
    lassign [lindex [signoff_cells $top $dir faults/chk_$tag] 0] - - a b
    if {![file exists [file join $work $top.lvs.spice]]} { return [list broken {} "no extraction (see $work/magic.log)"] }
    set texts {}
    foreach t {xschem spice} {
        set rpt [file join $work lvs_$top $t.out]
        if {![file exists $rpt]} { return [list broken {} "netgen wrote no report vs $t ($rpt)"] }
        set txt [read_text $rpt]
        if {![regexp -line {^Final result:} $txt]} { return [list broken {} "netgen's report vs $t has no final result ($rpt)"] }
        lappend texts $txt
    }
    set bad [expr {$a ne "match" || $b ne "match"}]
    return [list [expr {$bad ? "fail" : "pass"}] $texts [string range "sch: $a / spice: $b" 0 110]]
}

proc check_ring {top dir} {
    set rc [catch {exec tclsh [file join $::root flow ringcheck.tcl] $top $dir 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    if {$code ni {0 1} || ![regexp -line "^RINGCHECK $top: (pass|FAIL)$" $out]} {
        return [list broken {} "ringcheck exit $code: [string range [string map {\n { }} $out] 0 100]"]
    }
    set msg [lindex [lsearch -all -inline -regexp [split $out \n] {^FAIL}] 0]
    return [list [expr {$code ? "fail" : "pass"}] [list $out] [expr {$msg eq "" ? "pass" : $msg}]]
}

# The specification check on the R+C extraction of the copy's layout; an
# extraction that fails is a broken check, not a catch.
proc check_pexspec {bench form top dir tag} {
    set b [bdir faults chk_$tag b]
    if {[catch {exec env BUILD=$b tclsh [file join $::root flow signoff.tcl] pex $top $dir 2>@1} out]} {
        return [list broken {} "extraction failed: [string range [string map {\n { }} $out] 0 80]"]
    }
    return [check_bench $bench $form [file join $b ext pex $top $top.pex.spice] $b]
}

# A bench on NET, held against spec/ by bench/run.tcl. It ran to the end
# only when: no bench error, no ngspice error in any deck's log, and the
# spec check printed its summary with figures, none missing, no errors.
proc check_bench {bench form net b} {
    set rc [catch {exec env IRC_NETLIST=$net BUILD=$b tclsh [file join $::root bench run.tcl] $bench $form 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set why [bench_broken $bench $out $code $b]
    if {$why ne ""} { return [list broken {} $why] }
    regexp {SUMMARY: (\d+) pass, (\d+) fail} $out -> np nf
    set rows [lsearch -all -inline -regexp [split $out \n] {\sFAIL\s*$}]
    set note [expr {$nf ? [regsub -all {\s+} [lindex $rows 0] { }] : "SUMMARY: $np pass, 0 fail"}]
    return [list [expr {$nf ? "fail" : "pass"}] [list $out] [string range $note 0 110]]
}

# Why a bench run did not run to the end, or "".
proc bench_broken {bench out code b} {
    if {$code ni {0 1}} { return "bench/run.tcl exit $code: [string range [string map {\n { }} $out] 0 80]" }
    if {[regexp -line "^bench $bench: (.*)$" $out -> err]} { return "the bench stopped: [string range $err 0 90]" }
    foreach log [glob -nocomplain -directory [file join $b bench] */*.log */*/*.log] {
        set line [spice::error_line [read_text $log]]
        if {$line ne ""} { return "ngspice: [string trim $line] ([file tail $log])" }
    }
    if {![regexp {SUMMARY: (\d+) pass, (\d+) fail, (\d+) missing, (\d+) errors} $out -> np nf nm ne]} {
        return "no spec check summary (exit $code)"
    }
    if {$np + $nf == 0} { return "no figure measured" }
    if {$nm || $ne} { return "spec check: $nm missing, $ne errors" }
    if {$code && !$nf} { return "exit $code without a FAIL row" }
    return ""
}

# The checks below end in a row, never in an exit of the suite: a flow
# error (fail) inside a check becomes that check's CHECK BROKEN.
check_env
proc fail {code msg} { error $msg }

set o [cli::parse flow/faults.tcl {{-cases "" str} {-builtin 1 {enum {0 1}}} {-only "" str} {-clean 1 {enum {0 1}}}} $argv \
    "tclsh flow/faults.tcl ?-cases FILE? ?-builtin 0|1? ?-only NAME,..? ?-clean 0|1?"]
if {![dict get $o builtin]} { set cases {} }
if {[dict get $o cases] ne ""} {
    if {[catch {read_cases [dict get $o cases]} more]} { puts stderr "ERROR: $more"; exit 2 }
    lappend cases {*}$more
}
set only [split [dict get $o only] ,]
foreach n $only {
    if {[lsearch -index 0 -exact $cases $n] < 0} { puts stderr "ERROR: -only $n: no such fault ([join [lmap c $cases {lindex $c 0}] {, }])"; exit 2 }
}
if {[llength $only]} { set cases [lmap c $cases {expr {[lindex $c 0] in $only ? $c : [continue]}}] }

# Run a check in a folder of its own (a check reads only what it writes in
# this run); any error inside it is the check's CHECK BROKEN. Returns
# {state texts note seconds}.
proc timed_check {check top dir tag} {
    file delete -force [bdir faults chk_$tag]
    set t [clock milliseconds]
    if {[catch {run_check $check $top $dir $tag} r]} { set r [list broken {} $r] }
    return [list {*}$r [expr {([clock milliseconds] - $t) / 1000.0}]]
}

set t0 [clock seconds]
set rows {}
# the clean design through every check the faults use
set checks [lsort -unique [lmap c $cases {list [lindex $c 1] [lindex $c 3]}]]
if {![dict get $o clean]} { set checks {} }
foreach tc $checks {
    lassign $tc top check
    set tag clean_[string map {: _} $check]_$top
    copy_design [bdir faults $tag]
    lassign [timed_check $check $top [bdir faults $tag] $tag] state - note sec
    lappend rows [list "(clean $top)" $check [fault::clean $state] $sec $note]
}
foreach c $cases {
    lassign $c name top what check expect
    set dir [bdir faults $name]
    copy_design $dir
    if {[catch {plant $dir $what} err]} {
        lappend rows [list $name $check "NOT PLANTED" 0 $err]
        continue
    }
    lassign [timed_check $check $top $dir $name] state texts note sec
    lappend rows [list $name $check {*}[linsert [fault::verdict $state $texts $note $expect] 1 $sec]]
}
set bad [lmap r $rows {expr {[fault::good [lindex $r 2]] ? [continue] : [lindex $r 0]}}]
puts ""
puts [format "%-20s %-19s %-13s %6s  %s" fault check result time "check's message"]
foreach r $rows { puts [format "%-20s %-19s %-13s %5.1fs  %s" {*}$r] }
puts "faults: [expr {[llength $bad] ? "FAILED ([join $bad {, }])" : "every fault caught, clean design passes"}] ([expr {[clock seconds] - $t0}] s)"
exit [expr {[llength $bad] ? 1 : 0}]
