# Generate the curmon datasheet (docs/curmon.md) and the list of every measured figure (docs/curmon-figures.md) from measured results and the design's one description.
#   tclsh flow/datasheet.tcl ?-results DIR? ?-from-figures RECORD? ?-out FILE?
#       ?-figures FILE? ?-pexcheck FILE? ?OUT?
# (defaults: build/results, none, docs/curmon.md, OUT's name with
# -figures.md, docs/pexcheck.md)
# Reads: DIR/*.res (schematic NAME.res, post-layout NAME_post.res or a
# condition tagged post/layout) or, with -from-figures, a record of every
# figure as this script writes it (docs/curmon-figures.md: its lines name
# their results file and the run's date); DIR/alarm_dc.txt and
# alarm_dc_post.txt (bench alarm_dc), every
# spec/*.spec (spec::load_all: limits, conditions, reasons, margin rule), the
# circuit (irc::curmon_circuit, curmon_params, curmon_mirrors, curmon_caps,
# curmon_pin_use) and the device table (irc::devices). Nothing below is a
# typed figure. Every figure the sheet quotes of a row (its sentence, its
# min, typ and max) is the extreme over every stage and form measured, with
# its condition and stage; min <= typ <= max is checked first (a row that
# breaks it: exit 1, nothing written). docs/pexcheck.md's table is called
# the same netlist as the figures only where its figures agree with them.
# Prints the sign-off summary; exits 1 when a row FAILs, is SHORT of its
# margin, is measured at neither stage (or at one stage where it needs
# two), or a report the sheet quotes is missing.
set ::root [file dirname [file dirname [file normalize [info script]]]]
# IRC_ROOT: the repository when this script runs from a copy elsewhere
# (tests/t_xcheck.tcl runs copies with a planted fault)
if {[info exists ::env(IRC_ROOT)] && $::env(IRC_ROOT) ne ""} { set ::root [file normalize $::env(IRC_ROOT)] }
source [file join $::root lib flowlib.tcl]
need_package

namespace eval ds {
    # rows measured at one stage by nature: area is a layout figure; the CI
    # yield runs on the schematic (`make yield PEX=1` is a separate report)
    variable one_stage {area post yield_ci pre}
    # reports the sheet quotes that are missing (the exit status is then 1)
    variable bad {}
}

proc ds::fmt {v} { return [format %.4g $v] }

# ---------------------------------------------------------------- figures
# A condition tag split into corner, temperature, supply, load fraction and
# the rest (node, run ...): tt_27C_1.20V_load50_ALARM_p, "ss -40C 1.08V pre".
proc ds::cond_parse {cond} {
    set d [dict create corner "" T "" V "" load "" rest {}]
    foreach t [split [string map {" " _} $cond] _] {
        if {$t eq ""} continue
        if {[regexp {^(tt|ss|ff|sf|fs)$} $t] && [dict get $d corner] eq ""} { dict set d corner $t
        } elseif {$t eq "mm" && [dict get $d corner] ne ""} { dict append d corner _mm
        } elseif {[regexp {^(-?\d+)C$} $t -> T]} { dict set d T $T
        } elseif {[regexp {^(\d+(?:\.\d+)?)V$} $t -> V]} { dict set d V [format %.2f $V]
        } elseif {[regexp {^load(\d+)$} $t -> l]} { dict set d load [scan $l %d]
        } elseif {$t ni {pre post}} { dict lappend d rest $t }
    }
    return $d
}

# The stage of a figure: post-layout when its file is a _post one or its
# condition is tagged post or layout, else the schematic's (pre).
proc ds::stage_of {file cond} {
    set post [expr {[string match *_post [file rootname [file tail $file]]] || [regexp {\mpost\M|layout} $cond]}]
    return [expr {$post ? "post" : "pre"}]
}

# A results file whose figures are rows: the yield reports other than the CI
# yield (yield.res) are not.
proc ds::row_file {file} {
    set base [file rootname [file tail $file]]
    return [expr {$base eq "yield" || ![string match yield* $base]}]
}

# Every figure of the results folder: {figs errors}, figs a dict id -> list
# of dicts {cond val stage file}.
proc ds::figures {resdir spec} {
    set figs [dict create]; set errors {}
    foreach f [lsort [glob -nocomplain -directory $resdir *.res]] {
        if {![row_file $f]} continue
        lassign [spec::results $f] rows errs
        lappend errors {*}$errs
        foreach r $rows {
            lassign $r id cond val n
            if {![dict exists $spec $id]} { lappend errors "$f:$n: id '$id' is not in any spec/*.spec"; continue }
            dict lappend figs $id [dict create cond $cond val $val stage [stage_of $f $cond] file [file tail $f]]
        }
    }
    return [list $figs $errors]
}

# The figures of a record that figures_md wrote (-from-figures): {figs
# errors}, as ds::figures. A line's file column names its results file;
# the stage is derived from it as from a results folder and must agree with
# the record's own stage column; the unit must be the row's.
proc ds::figures_record {file spec} {
    set figs [dict create]; set errors {}; set n 0
    foreach line [split [read_text $file] \n] {
        incr n
        if {![string match "| *" $line] || [string match "|-*" $line]} continue
        set c [lmap x [split [string trim $line |] |] {string trim $x}]
        if {[lindex $c 0] eq "row"} continue
        if {[llength $c] != 8} { lappend errors "$file:$n: expected 8 cells (row | condition | stage | file | measured | unit | margin | verdict), got [llength $c]"; continue }
        lassign $c id cond stage src val unit m
        if {$val eq "not measured"} continue
        if {![dict exists $spec $id]} { lappend errors "$file:$n: id '$id' is not in any spec/*.spec"; continue }
        if {![spec::isnum $val]} { lappend errors "$file:$n: measured '$val' is not a number"; continue }
        if {$unit ne [dict get $spec $id unit]} { lappend errors "$file:$n: unit '$unit' is not row $id's [dict get $spec $id unit]"; continue }
        if {![string match *.res $src]} { lappend errors "$file:$n: file '$src' is not a results file (NAME.res)"; continue }
        if {![row_file $src]} continue
        set st [stage_of $src $cond]
        if {$stage ne $st} { lappend errors "$file:$n: stage '$stage', but file $src and condition '$cond' make it $st"; continue }
        set it [dict create cond $cond val $val stage $st file $src]
        if {[spec::isnum $m]} {
            if {abs($m - [spec::margin $spec $id $val]) > [ulp4 $val] + [ulp4 $m]} {
                lappend errors "$file:$n: margin $m is not row $id's margin at $val ([fmt [spec::margin $spec $id $val]]): judged against another limit"; continue
            }
            dict set it margin $m
        }
        dict lappend figs $id $it
    }
    if {![dict size $figs] && ![llength $errors]} { lappend errors "$file: no figure (lines | row | condition | stage | file | measured | ...)" }
    return [list $figs $errors]
}

# A figure's margin to row ID's limit as the sheet states it: the record's
# own where it was read from one (computed from the measured value before it
# was rounded to 4 digits; figures_record holds it to today's limit), else
# from its value. Figures are ranked by their value (ds::worst): a margin
# to 4 digits can be coarser than the value.
proc ds::margin_of {spec id it} {
    return [expr {[dict exists $it margin] ? [dict get $it margin] : [spec::margin $spec $id [dict get $it val]]}]
}

# The last digit of a number written with 4 significant digits (fmt).
proc ds::ulp4 {x} {
    return [expr {$x == 0 ? 1e-300 : pow(10, floor(log10(abs($x))) - 3)}]
}

# The figure of ITEMS with the least margin to row ID's limit (or "").
proc ds::worst {spec id items} {
    set w ""; set wm 1e99
    foreach it $items {
        set m [spec::margin $spec $id [dict get $it val]]
        if {$m < $wm} { set wm $m; set w $it }
    }
    return $w
}

proc ds::of_stage {items stage} {
    return [lmap it $items { if {[dict get $it stage] ne $stage} continue; set it }]
}

# The typical figure: tt 27 C at 1.20 V, the worst of them over every stage
# and form (nodes, loads, schematic and post-layout); where a row has none
# at 1.20 V, the worst tt 27 C figure at another supply, which every quote
# of it names (typ_quote). "" if none.
proc ds::typical {spec id items} {
    set tt [lmap it $items {
        set c [cond_parse [dict get $it cond]]
        if {[dict get $c corner] ne "tt" || [dict get $c T] ne "27"} continue
        set it
    }]
    set at12 [lmap it $tt { if {[supply $it] ne "1.20"} continue; set it }]
    return [worst $spec $id [expr {[llength $at12] ? $at12 : $tt}]]
}

proc ds::supply {it} { return [dict get [cond_parse [dict get $it cond]] V] }

# What the sheet quotes of a row, over every stage and form measured: the
# min, typ and max columns (in that order) and the worst figure (least
# margin, what the summary says), each an item or "".
proc ds::extremes {spec id items} {
    set lo ""; set hi ""
    foreach it $items {
        if {$lo eq "" || [dict get $it val] < [dict get $lo val]} { set lo $it }
        if {$hi eq "" || [dict get $it val] > [dict get $hi val]} { set hi $it }
    }
    return [dict create min $lo typ [typical $spec $id $items] max $hi worst [worst $spec $id $items]]
}

# min <= typ <= max for every row, as the columns are about to be written:
# the list of violations, each naming its row.
proc ds::disorder {order ex} {
    set bad {}
    foreach id $order {
        set e [dict get $ex $id]
        foreach {a b} {min typ typ max min max} {
            set x [dict get $e $a]; set y [dict get $e $b]
            if {$x eq "" || $y eq "" || [dict get $x val] <= [dict get $y val]} continue
            lappend bad "row $id: $a [fmt [dict get $x val]] ([cond_text $x]) > $b [fmt [dict get $y val]] ([cond_text $y])"
        }
    }
    return $bad
}

# A figure's condition in words, with its stage: "ss 125 C 1.08 V, load 0 %,
# ALARM_p, schematic".
proc ds::cond_text {it} {
    set c [cond_parse [dict get $it cond]]
    set where [join [lmap {x u} [list [dict get $c corner] "" [dict get $c T] " C" [dict get $c V] " V"] { if {$x eq ""} continue; set x $x$u }]]
    set parts [lmap x [list $where [expr {[dict get $c load] eq "" ? "" : "load [dict get $c load] %"}] \
        [join [dict get $c rest] [expr {[string first " " [dict get $it cond]] >= 0 ? " " : "_"}]]] { if {$x eq ""} continue; set x }]
    lappend parts [expr {[dict get $it stage] eq "post" ? "post-layout" : "schematic"}]
    return [join $parts {, }]
}

# A quoted figure: "10.7 %VDD (ss 125 C 1.08 V, load 0 %, ALARM_p, schematic)".
proc ds::quote {it {unit ""}} {
    return "[fmt [dict get $it val]][expr {$unit eq "" ? "" : " $unit"}] ([cond_text $it])"
}

# A typical figure, WORD after its value ("typical" in a sentence), and
# beside it its supply when that is not 1.20 V: "40.69 mV typical at 1.08 V
# (tt 27 C 1.08 V, post-layout)".
proc ds::typ_quote {it {unit ""} {word ""}} {
    set V [supply $it]
    set at [expr {$V eq "1.20" ? "" : $V eq "" ? " at a supply not recorded" : " at $V V"}]
    set head [join [lmap x [list [fmt [dict get $it val]] $unit $word] { if {$x eq ""} continue; set x }]]
    return "$head$at ([cond_text $it])"
}

# What the figures cover: corners, temperatures, supplies, loads, counts.
proc ds::coverage {items} {
    set cs {}; set Ts {}; set Vs {}; set Ls {}
    foreach it $items {
        set c [cond_parse [dict get $it cond]]
        foreach {k var} {corner cs T Ts V Vs load Ls} {
            set x [dict get $c $k]
            if {$x ne "" && $x ni [set $var]} { lappend $var $x }
        }
    }
    set parts {}
    if {[llength $cs]} { lappend parts [join $cs /] }
    if {[llength $Ts]} { lappend parts "[join [lsort -integer $Ts] /] C" }
    if {[llength $Vs]} { lappend parts "[join [lsort -real $Vs] /] V" }
    if {[llength $Ls]} { lappend parts "load [join [lsort -integer $Ls] /] % of the trip" }
    set np [llength [of_stage $items pre]]; set nq [llength [of_stage $items post]]
    lappend parts "$np pre- + $nq post-layout figures"
    return [join $parts {; }]
}

# One row's judgement: dict with the worst pre and post figures, the stage
# that decides (post where measured), its margin, the need, the verdict
# (PASS, SHORT, FAIL, NOT MEASURED; 'pre-layout only' and the like when a
# stage the row needs has no figure) and ok (1 only for a complete PASS).
proc ds::judge {spec id items} {
    variable one_stage
    set r [dict create need [spec::need $spec $id] pre "" post "" stage "" margin "" verdict "NOT MEASURED" ok 0 note ""]
    foreach st {pre post} { dict set r $st [worst $spec $id [of_stage $items $st]] }
    if {![llength $items]} { return $r }
    set st [expr {[dict get $r post] ne "" ? "post" : "pre"}]
    set w [dict get $r $st]
    dict set r stage $st
    dict set r margin [margin_of $spec $id $w]
    set v [spec::verdict $spec $id [dict get $w val]]
    # a figure failing at the other stage fails the row too
    foreach o {pre post} {
        set x [dict get $r $o]
        if {$x ne "" && [spec::verdict $spec $id [dict get $x val]] eq "FAIL"} { set v FAIL }
    }
    set need_stages [expr {[dict exists $one_stage $id] ? [dict get $one_stage $id] : {pre post}}]
    set missing [lmap s $need_stages { if {[dict get $r $s] ne ""} continue; set s }]
    if {[llength $missing]} { dict set r note "[join $missing { and }]-layout not measured" }
    dict set r verdict $v
    dict set r ok [expr {$v eq "PASS" && ![llength $missing]}]
    return $r
}

# ---------------------------------------------------------------- sections
proc ds::cell {it} {
    if {$it eq ""} { return "not measured" }
    return "[fmt [dict get $it val]] ([dict get $it cond])"
}

proc ds::verdict_text {j} {
    set v [dict get $j verdict]
    if {[dict get $j note] ne ""} { append v " ([dict get $j note])" }
    return $v
}

# The summary paragraph: the design's key figures, each the extreme over
# every stage and form of its row (ex: ds::extremes per row), with its
# condition and stage.
proc ds::summary {spec ex p} {
    set q [list apply {{spec ex id k} {
        if {![dict exists $ex $id]} { return "(no such row $id)" }
        set it [dict get $ex $id $k]
        if {$it eq ""} { return "(not measured)" }
        set u [dict get $spec $id unit]
        return [expr {$k eq "typ" ? [ds::typ_quote $it $u typical] : [ds::quote $it $u]}]
    }} $spec $ex]
    set s "curmon watches the current a load draws through its pass device ([dict get $p ratio] fingers of W/L "
    append s "[dict get $p wpass]/[dict get $p lpass] um beside a one-finger replica) and raises ALARM when it exceeds "
    append s "[dict get $p ratio] x the replica's [format %g [expr {[dict get $p iref] * 1e6}]] uA. Each figure below is the "
    append s "extreme over every stage and form measured (schematic and post-layout; short, full and Monte Carlo), with the "
    append s "condition and stage it was measured at. The trip measures [{*}$q trip_threshold typ] and spans "
    append s "[{*}$q trip_threshold min] .. [{*}$q trip_threshold max] over corners, temperature, supply and mismatch. "
    append s "ALARM rises within [{*}$q trip_delay worst] of a step to 40 mA and ignores over-current pulses up to "
    append s "[{*}$q deglitch worst]. The pass device drops at most [{*}$q pass_drop worst] at 10 mA; the block draws "
    append s "[{*}$q iq typ], [{*}$q iq worst] at worst, its reference included, and covers [{*}$q area worst]. "
    append s "A 27 fC strike on any single drain moves ALARM by at most [{*}$q set_immunity worst], where an alarm is 50 %VDD; "
    append s "the smallest charge that raises a false alarm is [{*}$q qcrit_10mA worst] at 10 mA and "
    append s "[{*}$q qcrit_trip97 worst] at 97 % of the trip."
    return $s
}

proc ds::counts {judged} {
    set n [dict create PASS 0 SHORT 0 FAIL 0 "NOT MEASURED" 0 partial 0]
    dict for {id j} $judged {
        dict incr n [dict get $j verdict]
        if {[dict get $j note] ne ""} { dict incr n partial }
    }
    return "[dict size $judged] rows: [dict get $n PASS] PASS, [dict get $n SHORT] SHORT of the margin rule, [dict get $n FAIL] FAIL, [dict get $n {NOT MEASURED}] not measured; [dict get $n partial] measured at one stage only where both are needed."
}

# Min/typ/max with the test conditions of every row, each figure with its
# condition and stage (ex: ds::extremes per row, checked by ds::disorder).
proc ds::char_table {spec order figs ex} {
    set t "| row | what | test conditions (spec) | measured at | min (condition, stage) | typ: tt 27 C 1.20 V (another supply named) | max (condition, stage) | unit | limit: ours (brief) |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    foreach id $order {
        set s [dict get $spec $id]
        set items [expr {[dict exists $figs $id] ? [dict get $figs $id] : {}}]
        set e [dict get $ex $id]
        set mn [expr {[dict get $e min] eq "" ? "not measured" : [quote [dict get $e min]]}]
        set ty [expr {[dict get $e typ] eq "" ? "-" : [typ_quote [dict get $e typ]]}]
        set mx [expr {[dict get $e max] eq "" ? "not measured" : [quote [dict get $e max]]}]
        set lim "[dict get $s ours] ([dict get $s brief])"
        append t "| $id | [dict get $s desc] | [dict get $s cond] | [coverage $items] | $mn | $ty | $mx | [dict get $s unit] | $lim |\n"
    }
    return $t
}

# The specification: brief beside ours, worst before and after layout, the
# margin at the deciding stage, the margin the rule needs, the verdict.
proc ds::spec_table {spec order judged} {
    set t "| row | brief | ours | unit | pre-layout worst (condition) | post-layout worst (condition) | margin | margin needed | verdict |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    foreach id $order {
        set s [dict get $spec $id]
        set j [dict get $judged $id]
        set m [expr {[dict get $j margin] eq "" ? "-" : "[fmt [dict get $j margin]] ([dict get $j stage])"}]
        set nd [expr {[dict get $j need] eq "" ? "- (opts out)" : [fmt [dict get $j need]]}]
        append t "| $id | [dict get $s brief] | [dict get $s ours] | [dict get $s unit] | [cell [dict get $j pre]] | [cell [dict get $j post]] | $m | $nd | [verdict_text $j] |\n"
    }
    return $t
}

# The SET row per load fraction: worst excursion, where, and its verdict.
proc ds::set_table {spec figs} {
    if {![dict exists $figs set_immunity]} { return "SET: not measured.\n" }
    set by [dict create]
    foreach it [dict get $figs set_immunity] {
        set l [dict get [cond_parse [dict get $it cond]] load]
        dict lappend by [expr {$l eq "" ? "-" : $l}] $it
    }
    set t "| load (% of the die's DC trip) | stage | worst ALARM excursion (%VDD) | struck node, condition | drains x conditions | verdict |\n|---|---|---|---|---|---|\n"
    foreach l [lsort -dictionary [dict keys $by]] {
        foreach st {pre post} {
            set items [of_stage [dict get $by $l] $st]
            if {![llength $items]} { append t "| $l | $st | not measured | | | NOT MEASURED |\n"; continue }
            set w [worst $spec set_immunity $items]
            append t "| $l | $st | [fmt [dict get $w val]] | [dict get $w cond] | [llength $items] | [spec::verdict $spec set_immunity [dict get $w val]] |\n"
        }
    }
    return $t
}

# Critical charge: the minimum per row and corner, and the overall minimum.
proc ds::qcrit_table {spec order figs} {
    set t "| row | limit (fC) | corner | stage | smallest critical charge (fC) | struck node | groups | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach id [lsearch -all -inline -glob $order qcrit_*] {
        if {![dict exists $figs $id]} { append t "| $id | [dict get $spec $id ours] | - | - | not measured | | | NOT MEASURED |\n"; continue }
        set by [dict create]
        foreach it [dict get $figs $id] {
            set c [cond_parse [dict get $it cond]]
            dict lappend by "[dict get $c corner] [dict get $c T] C [dict get $c V] V|[dict get $it stage]" $it
        }
        foreach k [lsort [dict keys $by]] {
            lassign [split $k |] corner st
            set items [dict get $by $k]
            set w [worst $spec $id $items]
            set node [join [dict get [cond_parse [dict get $w cond]] rest] _]
            append t "| $id | [dict get $spec $id ours] | $corner | $st | [fmt [dict get $w val]] | $node | [llength $items] | [spec::verdict $spec $id [dict get $w val]] |\n"
        }
    }
    return $t
}

# ---------------------------------------------------------------- the design
proc ds::pins_table {top} {
    set use [irc::curmon_pin_use]
    set t "| pin | direction | use | description |\n|---|---|---|---|\n"
    foreach pd [dict get $top pins] {
        lassign $pd pin dir
        if {![dict exists $use $pin]} { error "datasheet: pin $pin of curmon has no description in irc::curmon_pin_use" }
        lassign [dict get $use $pin] u txt
        append t "| $pin | $dir | $u | $txt |\n"
    }
    return $t
}

# Absolute maximum ratings from the device table: the fets' limits, and
# what they mean at the pins (flat netlist: a pin on an n-diffusion in the
# VSS p-well may go 'vbs hi' below it; one on a p-diffusion may go -'vbs lo'
# above its n-well's pin).
proc ds::absmax {spec flat pins} {
    set devs [lsort -unique [lmap r $flat { set d [lindex $r 1]; if {[irc::devinfo $d type] ni {n p}} continue; set d }]]
    set t "| device | max abs(V_DS) | max abs(V_GS) | V_BS range | kit document |\n|---|---|---|---|---|\n"
    set vmax 1e9
    foreach d $devs {
        lassign [irc::devinfo $d vbs] lo hi
        set vmax [expr {min($vmax, [irc::devinfo $d vds], [irc::devinfo $d vgs])}]
        append t "| $d | [irc::devinfo $d vds] V | [irc::devinfo $d vgs] V | $lo .. $hi V | [string map [list DEV $d] $irc::vdoc] |\n"
    }
    set lim [dict create]
    foreach r $flat {
        lassign $r inst d W L nf m nets
        if {[irc::devinfo $d type] ni {n p}} continue
        lassign [irc::devinfo $d vbs] lo hi
        set b [dict get $nets b]
        foreach term {d s} {
            set n [dict get $nets $term]
            if {$n eq $b || $n ni $pins || $b ni $pins} continue
            set k "$n - $b"
            set was [expr {[dict exists $lim $k] ? [lindex [dict get $lim $k] 2] : {}}]
            if {$inst ni $was} { lappend was $inst }
            if {[irc::devinfo $d type] eq "n"} {
                dict set lim $k [list min [expr {-$hi}] $was]
            } else {
                dict set lim $k [list max [expr {-$lo}] $was]
            }
        }
    }
    append t "\nAt the pins (every transistor's terminals lie between VSS and VDD_IN):\n\n| quantity | min | max | from |\n|---|---|---|---|\n"
    append t "| any pin to VSS | - | [fmt $vmax] V | smallest abs(V_DS), abs(V_GS) limit above |\n"
    foreach k [lsort [dict keys $lim]] {
        lassign [dict get $lim $k] kind v inst
        set mn [expr {$kind eq "min" ? "[fmt $v] V" : "-"}]; set mx [expr {$kind eq "max" ? "[fmt $v] V" : "-"}]
        append t "| $k | $mn | $mx | V_BS of [join $inst {, }] (junction forward bias) |\n"
    }
    lassign [temp_range $spec] tlo thi
    append t "| operating temperature (the spec's verified range) | $tlo C | $thi C | spec/curmon.spec conditions |\n"
    set sr [dict get $spec supply_range lim]
    append t "| operating supply VDD_IN (row supply_range) | [lindex $sr 0] V | [lindex $sr 1] V | spec/curmon.spec |\n"
    return $t
}

# The temperatures the spec's conditions name: {lowest highest}.
proc ds::temp_range {spec} {
    set Ts {}
    dict for {id s} $spec {
        foreach {- a b} [regexp -all -inline {(-?\d+)\s*\.\.\s*(-?\d+)\s*C\M} [dict get $s cond]] { lappend Ts $a $b }
        foreach m [regexp -all -inline {(?:-?\d+/)+-?\d+\s*C\M} [dict get $s cond]] {
            lappend Ts {*}[split [string trimright [string trim $m] C] /]
        }
    }
    return [list [tcl::mathfunc::min {*}$Ts] [tcl::mathfunc::max {*}$Ts]]
}

# alarm_dc.txt and alarm_dc_post.txt (bench alarm_dc, PEX=1) as a list of
# dicts (test cond iref load what val unit); a post-layout row's cond says so.
proc ds::alarm_dc {resdir} {
    set out {}
    foreach {name tag} {alarm_dc.txt "" alarm_dc_post.txt " (post-layout)"} {
        set f [file join $resdir $name]
        if {![file readable $f]} continue
        foreach rec [spec::records $f] {
            set fl [lindex $rec 2]
            if {[llength $fl] != 7} { error "$f:[lindex $rec 0]: expected 7 fields, got [llength $fl]" }
            set r [dict create {*}[concat {*}[lmap k {test cond iref load what val unit} v $fl {list $k $v}]]]
            dict append r cond $tag
            lappend out $r
        }
    }
    return $out
}

proc ds::dc_rows {dc test {iref ""}} {
    return [lmap r $dc { if {[dict get $r test] ne $test || ($iref ne "" && [dict get $r iref] ne $iref)} continue; set r }]
}

# ALARM drive: the output inverter (the devices whose drain is ALARM), C_out
# (the cap on ALARM), the measured drive; latching from the circuit.
proc ds::alarm_section {top dc} {
    set p [dict get $top params]
    set inv {}; set caps {}; set gates {}
    foreach d [dict get $top devices] {
        switch [dict get $d kind] {
            mos { if {[dict get $d d] eq "ALARM"} { lappend inv "[dict get $d inst] [dict get $d dev] W/L [dict get $d W]/[dict get $d L] um" }
                  if {[dict get $d g] eq "ALARM"} { lappend gates [dict get $d inst] } }
            cap { if {"ALARM" in [list [dict get $d c0] [dict get $d c1]]} { lappend caps "[dict get $d inst] [dict get $d dev] [dict get $d W] x [dict get $d L] um" } }
            sub { if {[lindex [dict get $d nets] 1] eq "ALARM"} { lappend gates [dict get $d inst] } }
        }
    }
    set s "ALARM is driven by the inverter [join $inv { and }], loaded by [join $caps {, }]"
    set cm [dc_rows $dc cap]
    if {[llength $cm]} { append s " ([fmt [dict get [lindex $cm 0] val]] [dict get [lindex $cm 0] unit] from the kit's model at tt)" }
    append s ".\n\n"
    set drive {}
    foreach test {sink source} {
        foreach r [dc_rows $dc $test] { lappend drive "$test [fmt [dict get $r val]] [dict get $r unit] at [dict get $r cond] ([dict get $r what], load [dict get $r load] mA)" }
    }
    if {[llength $drive]} {
        append s "Measured drive (bench alarm_dc, DC, ALARM held by the bench):\n\n" [join [lmap x $drive {set x "- $x"}] \n] "\n\n"
    } else {
        append s "Measured drive: NOT MEASURED (no alarm_dc.txt in the results; `make bench B=alarm_dc`).\n\n"
    }
    if {![llength $gates]} {
        append s "**ALARM does not latch:** in the circuit ALARM drives no gate (only its capacitor), so nothing holds it: it follows the load and falls once the load is back below the trip and the deglitch node has recovered.\n"
    } else {
        append s "**ALARM feeds back** into [join $gates {, }]: see the circuit for whether it latches.\n"
    }
    return $s
}

# The currents that stop with IREF: the mirrors whose diode hangs on IREF,
# then the mirrors those feed (irc::curmon_mirrors).
proc ds::iref_chain {p} {
    set m [irc::curmon_mirrors $p]
    set fed {IREF}; set out {}
    for {set k 0} {$k < 3} {incr k} {
        dict for {name md} $m {
            if {[dict get $md gate] ni $fed || $name in $out} continue
            lappend out $name
            foreach {net n} [dict get $md groups] { if {$net ni $fed} { lappend fed $net } }
        }
    }
    return [list $out [lrange $fed 1 end]]
}

# The contrast: with IREF present, ALARM low at the low load and high at the
# high one? Names each condition that is not.
proc ds::iref_present {dc} {
    set rows [dc_rows $dc state on]
    if {![llength $rows]} { return "With IREF present: NOT MEASURED." }
    set loads [lsort -real -unique [lmap r $rows {dict get $r load}]]
    set odd {}
    foreach r $rows {
        regexp {\((\w+)\)} [dict get $r unit] -> st
        set want [expr {[dict get $r load] == [lindex $loads 0] ? "low" : "high"}]
        if {$st ne $want} { lappend odd "[dict get $r cond] at [dict get $r load] mA: $st" }
    }
    if {![llength $odd]} {
        return "With IREF present the same operating points give ALARM low at [lindex $loads 0] mA and high at [lindex $loads end] mA at every condition measured."
    }
    return "With IREF present ALARM is not as expected at: [join $odd {; }]."
}

proc ds::iref_section {top dc} {
    lassign [iref_chain [dict get $top params]] ms nets
    set s "Every bias current is mirrored from the IREF pin: mirror [lindex $ms 0] has its diode on IREF and feeds [join [lrange $ms 1 end] {, }], "
    append s "so with IREF open the nets [join $nets {, }] carry no current: the comparators, the deglitch sink and the block's bias are all off. "
    append s "The nodes they bias are then held only by leakage, so ALARM's state is not designed: it depends on the corner (below) and, "
    append s "where the leakages are smallest (cold, slow), can depend on the simulator's minimum conductance too.\n\n"
    set rows [dc_rows $dc state open]
    if {![llength $rows]} { return "$s**Measured: NOT MEASURED** (no alarm_dc.txt in the results; `make bench B=alarm_dc`).\n" }
    append s "Measured (bench alarm_dc, DC operating point, IREF open):\n\n| condition | load (mA) | V(ALARM) | I(VDD_IN) - Iload |\n|---|---|---|---|\n"
    set where [dict create]
    foreach r $rows {
        set sup [lindex [lmap x [dc_rows $dc supply open] { if {[dict get $x cond] ne [dict get $r cond] || [dict get $x load] ne [dict get $r load]} continue; set x }] 0]
        set iq [expr {$sup eq "" ? "-" : "[fmt [dict get $sup val]] [dict get $sup unit]"}]
        append s "| [dict get $r cond] | [dict get $r load] | [dict get $r val] [dict get $r unit] | $iq |\n"
        regexp {\((\w+)\)} [dict get $r unit] -> st
        dict lappend where $st [dict get $r cond] [dict get $r load]
    }
    set states [dict create]
    dict for {st cl} $where {
        set bc [dict create]
        foreach {c l} $cl { dict lappend bc $c $l }
        dict set states $st [lmap {c ls} $bc {set x "$c ([join $ls { and }] mA)"}]
    }
    append s "\n[iref_present $dc]\n\n"
    if {[dict keys $states] eq "low"} {
        append s "**With IREF missing ALARM stays low at every load measured: the monitor is blind, it cannot alarm.**\n"
    } elseif {[dict keys $states] eq "high"} {
        append s "**With IREF missing ALARM is high at every load measured: a false alarm.**\n"
    } else {
        append s "**With IREF missing ALARM is undefined: high at [join [dict get $states high] {, }] (a false alarm), "
        append s "low at [join [dict get $states low] {, }] (an over-current goes unreported). IREF must be present whenever ALARM is used.**\n"
    }
    return $s
}

# One sentence: why the deglitch limit differs from the brief's.
proc ds::deglitch_reason {spec} {
    set s [dict get $spec deglitch]
    set why [regsub {^(revised|confirmed|added)[^:]*:\s*} [dict get $s reason] ""]
    return "Why the deglitch limit is [dict get $s ours] [dict get $s unit] (brief: [dict get $s brief] [dict get $s unit]): it $why.\n"
}

# ---------------------------------------------------------------- the files
# A path as the sheet names it: relative to the repository inside it.
proc ds::shown {path} {
    set p [file normalize $path]
    return [expr {[string first $::root/ $p] == 0 ? [string range $p [string length $::root/] end] : $p}]
}

# The date of a committed file: {date how}, its last commit's date where git
# has it unchanged, else its modification time.
proc ds::file_date {f} {
    set dir [file dirname [file normalize $f]]; set tail [file tail $f]
    if {![catch {exec git -C $dir status --porcelain -- $tail} st] && $st eq ""
            && ![catch {exec git -C $dir log -1 {--format=%cs %h} -- $tail} lc] && $lc ne ""} {
        lassign $lc date h
        return [list $date "date of [shown $f]'s last commit, $h"]
    }
    return [list [clock format [file mtime $f] -format %Y-%m-%d -gmt 1] "date of the file [shown $f]"]
}

# The run the figures come from: dict date how src. From a results folder:
# its newest results file's date; from a record: the run it names
# ("Run of DATE (HOW)."), or, for a record that names none, file_date.
proc ds::run_of {o} {
    set rec [dict get $o from-figures]
    if {$rec ne ""} {
        set src "the record [shown $rec]"
        if {[regexp {Run of (\d{4}-\d\d-\d\d) \(([^()]*)\)} [read_text $rec] -> date how]} { return [dict create date $date how $how src $src] }
        lassign [file_date $rec] date how
        return [dict create date $date how "the record states no run date: $how" src $src]
    }
    set dir [dict get $o results]
    set t [lmap f [glob -nocomplain -directory $dir *.res] { if {![row_file $f]} continue; file mtime $f }]
    set src "the results in [shown $dir]/"
    if {![llength $t]} { return [dict create date - how "no results file" src $src] }
    return [dict create date [clock format [tcl::mathfunc::max {*}$t] -format %Y-%m-%d -gmt 1] how "its newest results file's date" src $src]
}

proc ds::figures_md {spec order figs run cmd} {
    set d "# curmon: every measured figure\n\nGenerated by `$cmd` with docs/curmon.md from [dict get $run src]; one line per figure "
    append d "(4 significant digits). Run of [dict get $run date] ([dict get $run how]).\n\n"
    append d "| row | condition | stage | file | measured | unit | margin | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach id $order {
        if {![dict exists $figs $id]} { append d "| $id | - | - | - | not measured | [dict get $spec $id unit] | - | NOT MEASURED |\n"; continue }
        foreach it [dict get $figs $id] {
            set v [dict get $it val]
            append d "| $id | [dict get $it cond] | [dict get $it stage] | [dict get $it file] | [fmt $v] | [dict get $spec $id unit] | [fmt [margin_of $spec $id $it]] | [spec::verdict $spec $id $v] |\n"
        }
    }
    return $d
}

# docs/pexcheck.md's reduced-netlist figures held against this sheet's
# post-layout figures at the same row and condition, within the pexcheck
# tolerances (TL: flow/pex_params.tcl; ID in the row's unit, ID_pct in %):
# {agree table}, agree 1 only when every row has a figure here and agrees.
proc ds::pex_agreement {spec tab figs tl} {
    set agree 1; set rows {}
    foreach l [lrange [split $tab \n] 2 end] {
        set c [lmap x [split [string trim $l |] |] {string trim $x}]
        if {[llength $c] < 4} continue
        lassign $c id cond - red
        set mine [expr {[dict exists $figs $id] ? [lmap it [of_stage [dict get $figs $id] post] {
            if {[dict get $it cond] ne $cond} continue; set it }] : {}}]
        set tol ""; set tu [expr {[dict exists $spec $id] ? " [dict get $spec $id unit]" : ""}]
        if {[dict exists $tl $id]} { set tol [dict get $tl $id] }
        if {[dict exists $tl ${id}_pct]} { set tol [dict get $tl ${id}_pct]; set tu " %" }
        if {![llength $mine] || $tol eq "" || ![spec::isnum $red]} {
            set agree 0
            lappend rows [list $id $cond "not measured" $red - [expr {$tol eq "" ? "none" : "$tol$tu"}] NO]
            continue
        }
        foreach it $mine {
            set v [dict get $it val]
            set dv [expr {$tu eq " %" ? 100.0 * ($red - $v) / $v : $red - $v}]
            set ok [expr {abs($dv) <= $tol}]
            if {!$ok} { set agree 0 }
            lappend rows [list $id $cond [fmt $v] $red "[format %+.4g $dv]$tu" "$tol$tu" [expr {$ok ? "yes" : "NO"}]]
        }
    }
    if {![llength $rows]} { set agree 0 }
    return [list $agree [md_table {figure condition "this sheet (post-layout)" "pexcheck reduced" "pexcheck - this sheet" tolerance agrees} $rows]]
}

# The post-layout netlist's settings, each from its one home
# (flow/pex_params.tcl: extraction, reduction, simulator settings), and the
# reduced netlist held against the full R+C one (PC: docs/pexcheck.md),
# labelled the same netlist as this sheet's figures only where its figures
# agree with them (pex_agreement). Empty where the flow has no such file.
proc ds::pex_section {spec figs pc} {
    set f [file join $::root flow pex_params.tcl]
    if {![file exists $f]} { return "" }
    set prm [source $f]
    set why {
        r_short     "resistors shorted below (ohm; 0: none, the pass current's bus is built of milliohm segments in series)"
        c_frac      "coupling cap moved to ground below this fraction of its smaller node's total"
        c_min       "caps dropped below (F)"
        tau_max     "node without devices eliminated (star-mesh, exact at DC) when C/sum(G) below (s)"
        elim_deg    "largest resistor degree of an eliminated node"
        array_min   "fingers with the same nets, model, W and L making an array"
        bin_frac    "array source/drain nets: equipotential bin, fraction of the net's voltage spread"
        bin_frac_g  "array gate/well nets: bin, fraction of the spread of their displacement map"
        bin_local   "1: bins merged only along their own resistors"
        calibrate   "1: bin-to-bin conductance carries the reference current (kept nodes' reference voltages exact)"
        keep_hops   "resistors deep around every pin and device outside the array kept as extracted"
        merge_mos   "1: fingers left on the same four nodes become one instance m=k mult=k"
        gnd         "node coupling caps are moved to"
    }
    set d "\n## Post-layout netlist\n\nThe post-layout figures come from curmon's R+C extraction (Magic extresist, tolerance "
    append d "[dict get $prm extract extresist_tolerance]) reduced by lib/pexred.tcl; every parameter below is read from "
    append d "flow/pex_params.tcl, their one home.\n\n| reduction | parameter | value |\n|---|---|---|\n"
    dict for {k v} [dict get $prm reduce] {
        append d "| [expr {[dict exists $why $k] ? [dict get $why $k] : ""}] | `$k` | $v |\n"
    }
    append d "\nSimulator settings of the post-layout benches (reduced netlist; the full one's in brackets):\n\n| setting | value |\n|---|---|\n"
    dict for {k v} [dict get $prm sim reduced] { append d "| `$k` | $v ([dict get $prm sim full $k]) |\n" }
    if {![file exists $pc]} { return $d }
    set pt [read_text $pc]
    if {![regexp {(?s)\n(\| figure .*?)\n*$} $pt -> tab]} { return $d }
    set tl [dict get $prm tolerance]
    lassign [pex_agreement $spec $tab $figs $tl] agree cmp
    append d "\nThe reduced netlist held against the full R+C netlist ([shown $pc], `make pexcheck`; tolerances "
    append d "trip [dict get $tl trip_threshold] mA, drop [dict get $tl pass_drop] mV, delay [dict get $tl trip_delay_pct] %). "
    if {$agree} {
        append d "Same netlist as this sheet's post-layout figures (agreement shown: its reduced-netlist figures beside this sheet's "
        append d "at the same conditions, within those tolerances):\n\n$tab\n\n$cmp"
        return $d
    }
    set head [string range $pt 0 [string first $tab $pt]-1]
    set net [expr {[regexp {reduced: ([^;,]*?\([^)]*\))} $head -> n] ? $n : "a reduced netlist its header does not name"}]
    if {[regexp {\d{4}-\d\d-\d\d} $head date]} {
        set when "$date (its header)"
    } else {
        lassign [file_date $pc] date how
        set when "$date (its header gives no date; $how)"
    }
    append d "**This table is from another netlist or run than this sheet's figures:** its reduced netlist $net, of $when; "
    append d "its figures differ from this sheet's post-layout ones at the same conditions beyond those tolerances, "
    append d "or this sheet has none there (below). Its table, as [shown $pc] has it:\n\n$tab\n\n"
    append d "Against this sheet's post-layout figures:\n\n$cmp"
    return $d
}

proc ds::docs_links {} {
    set d ""
    foreach {f what} {
        yield.md "Low-voltage yield (make yield, 500 runs)"
        yield-process.md "Yield with process variation"
        yield-pex.md "Yield on the R+C extracted netlists"
        curmon-qcrit.md "Critical charge per struck node (flow/qcrit_report.tcl)"
        set-sweep.md "The redundant pair against the single mirror (switch method)"
        curmon-netlist.md "The flat netlist"
        xcheck.md "Every figure of this sheet and of the Liberty views against an independent simulation (make xcheck)"
    } {
        set p [file join $::root docs $f]
        set when [expr {[file exists $p] ? "" : " (not generated yet)"}]
        append d "- $what: \[docs/$f\]($f)$when\n"
    }
    return $d
}

proc ds::plots {} {
    set d ""
    foreach {png cap} {
        curmon-layout.png    "Layout (Magic, rendered by KLayout)"
        curmon-schematic.png "Schematic"
        curmon-trip-temp.png "Trip threshold over temperature, each corner at its own supply"
        curmon-delay.png     "Alarm delay: load step to 40 mA"
        curmon-set.png       "SET response: ALARM under a 27 fC strike"
    } {
        if {[file exists [file join $::root docs $png]]} { append d "!\[$cap\]($png)\n\n*$cap.*\n\n" }
    }
    return $d
}

proc ds::write_atomic {files} {
    # every file to its .tmp first, so a failure leaves none half-written
    foreach {file text} $files {
        file mkdir [file dirname $file]
        set fh [open $file.tmp w]; puts -nonewline $fh $text; close $fh
    }
    foreach {file text} $files { file rename -force $file.tmp $file }
}

# ---------------------------------------------------------------- main
# The options: -results, -out, -figures (beside OUT by default),
# -from-figures (a record instead of the results' .res files), -pexcheck; a
# plain word is OUT (the former usage).
proc ds::options {argv} {
    set usage "tclsh flow/datasheet.tcl ?-results DIR? ?-from-figures RECORD? ?-out FILE? ?-figures FILE? ?-pexcheck FILE? ?OUT?"
    set o [cli::parse flow/datasheet.tcl [list \
        [list -results [file join [build_root] results] str] \
        [list -from-figures "" str] \
        [list -out [file join $::root docs curmon.md] str] \
        [list -figures "" str] \
        [list -pexcheck [file join $::root docs pexcheck.md] str]] $argv $usage]
    if {[llength [dict get $o args]] > 1} { fail 2 "datasheet: one OUT at most, got '[dict get $o args]'\nusage: $usage" }
    if {[llength [dict get $o args]]} { dict set o out [lindex [dict get $o args] 0] }
    if {[dict get $o figures] eq ""} { dict set o figures "[file rootname [dict get $o out]]-figures.md" }
    set rec [dict get $o from-figures]
    if {$rec ne "" && ![file readable $rec]} { fail 2 "datasheet: -from-figures $rec is not a readable file\nusage: $usage" }
    # no results folder: every row is NOT MEASURED (and the exit status 1);
    # from a record, only ALARM's DC figures are read from it
    if {![file isdirectory [dict get $o results]]} {
        puts stderr "datasheet: -results [dict get $o results] is not a folder: [expr {$rec eq "" ? "nothing is measured" : "no alarm_dc.txt"}]"
    }
    return $o
}

# The header's sources: the figures' run, and, from a record, the files
# ALARM's DC figures come from (another run: their own date).
proc ds::sources {o run dc} {
    set gen [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    if {[dict get $o from-figures] eq ""} {
        return "Generated by `tclsh flow/datasheet.tcl` on $gen from [dict get $run src] (run of [dict get $run date], [dict get $run how])"
    }
    set s "Generated by `tclsh flow/datasheet.tcl -from-figures [shown [dict get $o from-figures]]` on $gen from [dict get $run src]: "
    append s "the figures of the run of [dict get $run date] ([dict get $run how]), as recorded to 4 significant digits; "
    set fs [lmap n {alarm_dc.txt alarm_dc_post.txt} { set f [file join [dict get $o results] $n]; if {![file readable $f]} continue; set f }]
    if {![llength $fs]} { return "${s}ALARM's DC figures: no alarm_dc.txt in [shown [dict get $o results]]/;" }
    set d [clock format [tcl::mathfunc::max {*}[lmap f $fs {file mtime $f}]] -format %Y-%m-%d -gmt 1]
    return "${s}ALARM's DC figures (bench alarm_dc, its own run) from [join [lmap f $fs {shown $f}] { and }] of $d;"
}

# The datasheet's text. ctx: spec order figs judged ex top dc src figfile pc.
proc ds::document {ctx} {
    dict with ctx {}
    set p [dict get $top params]
    set d "# curmon: supply-current monitor and latch-up sentinel (datasheet), irradcell $irc::version\n\n"
    append d "$src and the design's description (tcl/irradcell/block.tcl); "
    append d "every figure is a simulation result or a design parameter. SKY130 (sky130_fd_pr).\n\n"
    append d "[summary $spec $ex $p]\n\n[counts $judged]\n\n"
    append d "## Characteristics (min / typ / max over every measured condition)\n\n"
    append d "min and max: the extremes over every figure of the row, schematic and post-layout, short, full and Monte Carlo forms, "
    append d "each with its condition and stage. typ: the worst tt 27 C 1.20 V figure over those; a row with none at 1.20 V "
    append d "quotes its worst tt 27 C figure at the supply named beside it. min <= typ <= max is checked before the sheet is written. "
    append d "Every figure: \[$figfile\]($figfile).\n\n"
    append d [char_table $spec $order $figs $ex]
    append d "\n## Specification and verdicts\n\n"
    append d "Brief's limit beside ours. Verdict (spec::verdict): FAIL outside the limit at any stage; SHORT inside it by less than the margin rule needs; "
    append d "judged at the worst post-layout figure where there is one, else the worst pre-layout one. Margin: to our limit at that figure (positive = inside).\n\n"
    append d [spec_table $spec $order $judged]
    append d "\n[deglitch_reason $spec]"
    append d "\n## SET immunity per load (the set_immunity row's strike on every drain)\n\n[set_table $spec $figs]"
    append d "\n## Critical charge (bisection, each drain group alone)\n\nPer node: \[docs/curmon-qcrit.md\](curmon-qcrit.md) (flow/qcrit_report.tcl).\n\n[qcrit_table $spec $order $figs]"
    append d "\n## Pins\n\n[pins_table $top]"
    append d "\n## Absolute maximum ratings\n\nThe kit documents the range in which its models of the thin-oxide 1.8 V devices are valid; the block is rated at that range (irc::devices).\n\n"
    append d [absmax $spec [irc::curmon_flat] [lmap x [dict get $top pins] {lindex $x 0}]]
    append d "\n## ALARM output\n\n[alarm_section $top $dc]"
    append d "\n## IREF missing\n\n[iref_section $top $dc]"
    append d [pex_section $spec $figs $pc]
    append d "\n## Plots and pictures\n\n[plots]"
    append d "## More\n\n[docs_links]"
    return $d
}

proc ds::main {argv} {
    variable bad
    set o [options $argv]
    set resdir [dict get $o results]
    set rec [dict get $o from-figures]
    lassign [spec::load_all [file join $::root spec]] spec order errs
    lassign [expr {$rec eq "" ? [figures $resdir $spec] : [figures_record $rec $spec]}] figs ferrs
    foreach e [concat $errs $ferrs] { puts stderr "ERROR: $e" }
    if {[llength $errs] || [llength $ferrs]} { fail 1 "datasheet: unreadable spec or figures (above); nothing written" }
    set run [run_of $o]
    lassign [irc::curmon_circuit] top
    set dc [alarm_dc $resdir]
    if {![llength $dc]} { lappend bad "alarm_dc.txt" }
    set judged [dict create]; set ex [dict create]
    foreach id $order {
        set items [expr {[dict exists $figs $id] ? [dict get $figs $id] : {}}]
        dict set judged $id [judge $spec $id $items]
        dict set ex $id [extremes $spec $id $items]
    }
    set dis [disorder $order $ex]
    foreach e $dis { puts stderr "ERROR: $e" }
    if {[llength $dis]} { fail 1 "datasheet: min <= typ <= max does not hold (above); nothing written" }
    set cmd [expr {$rec eq "" ? "tclsh flow/datasheet.tcl" : "tclsh flow/datasheet.tcl -from-figures [shown $rec]"}]
    set sheet [document [dict create spec $spec order $order figs $figs judged $judged ex $ex top $top dc $dc \
        src [sources $o $run $dc] figfile [file tail [dict get $o figures]] pc [dict get $o pexcheck]]]
    write_atomic [list [dict get $o out] $sheet [dict get $o figures] [figures_md $spec $order $figs $run $cmd]]
    puts "wrote [dict get $o out] and [dict get $o figures]"
    return [console $spec $order $judged]
}

# The sign-off summary on stdout; 1 when any row is not a complete PASS or
# a quoted report is missing.
proc ds::console {spec order judged} {
    variable bad
    set rc [expr {[llength $bad] > 0}]
    foreach b $bad { puts "MISSING report $b" }
    puts [format "%-17s %-11s %-11s %-6s %-40s %-40s %s" row brief ours unit "pre-layout worst" "post-layout worst" verdict]
    foreach id $order {
        set s [dict get $spec $id]; set j [dict get $judged $id]
        puts [format "%-17s %-11s %-11s %-6s %-40s %-40s %s" $id [dict get $s brief] [dict get $s ours] [dict get $s unit] \
            [string range [cell [dict get $j pre]] 0 39] [string range [cell [dict get $j post]] 0 39] [verdict_text $j]]
        if {![dict get $j ok]} { set rc 1 }
    }
    puts "specification: [counts $judged]"
    return $rc
}

exit [ds::main $argv]
