# The datasheet (flow/datasheet.tcl) from a fixed results folder (tests/cases/datasheet/): nothing not measured passes, SHORT shows as SHORT, a planted FAIL as FAIL, pins are the circuit's, the brief's figure stands beside ours; every sentence and min/typ/max column quotes the extreme over every stage, a typical figure off 1.20 V names its supply, min <= typ <= max stops the sheet, and planted copies of the generator (columns swapped, the kindest stage quoted, 1.08 V called typical, min over one stage) are caught; the pexcheck table is called the same netlist only where it agrees; -from-figures reads the record back; docs/curmon-netlist.md is what flow/netlist_doc.tcl writes today.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
need_package
set cases [file join $::root tests cases datasheet]
set work [bdir test datasheet]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# Generate from DIR into work/NAME.md with SCRIPT (the generator, or a
# planted copy) and EXTRA options: {exit_code text log}.
proc sheet {dir name {script ""} {extra {}}} {
    if {$script eq ""} { set script [file join $::root flow datasheet.tcl] }
    set out [file join $::work $name.md]
    file delete -force $out
    set rc [catch {exec tclsh $script -results $dir -out $out {*}$extra 2>@1} log]
    set txt [expr {[file exists $out] ? [slurp $out] : ""}]
    return [list $rc $txt $log]
}

# The rows of the first table after heading HEAD: a list of cell lists.
proc table_rows {txt head} {
    set i [string first "\n## $head" $txt]
    if {$i < 0} { return {} }
    set rows {}; set in 0
    foreach l [split [string range $txt $i end] \n] {
        if {[string match |* $l]} {
            set in 1
            if {[string match |---* $l]} continue
            lappend rows [lmap c [split [string trim $l |] |] {string trim $c}]
        } elseif {$in} break
    }
    return [lrange $rows 1 end]
}

# id -> {brief ours unit pre post margin need verdict} of the spec table
proc spec_rows {txt} {
    set d [dict create]
    foreach r [table_rows $txt "Specification and verdicts"] { dict set d [lindex $r 0] [lrange $r 1 end] }
    return $d
}

lassign [spec::load_all [file join $::root spec]] spec order
lassign [sheet $cases fixed] rc txt log
check ds_written [expr {$txt ne ""}] $log
set rows [spec_rows $txt]
check ds_every_row [expr {[lsort [dict keys $rows]] eq [lsort $order]}] "rows [dict keys $rows]"

# nothing 'not measured' passes silently: a row with no figure is NOT
# MEASURED, a row missing a stage it needs names it; the run exits 1
set silent {}
# area (a layout figure) and yield_ci (the schematic CI yield) may lack this stage
set may_lack {area pre yield_ci post}
dict for {id r} $rows {
    lassign $r b o u pre post m n v
    set lack [lmap {st x} [list pre $pre post $post] { if {$x ne "not measured"} continue; set st }]
    set ok_lack [expr {[dict exists $may_lack $id] ? [list [dict get $may_lack $id]] : {}}]
    if {$v eq "PASS" && [llength $lack] && $lack ne $ok_lack} { lappend silent $id }
}
check ds_no_silent_pass [expr {![llength $silent]}] "rows passing with a stage not measured: $silent"
check ds_unmeasured_row [string match "NOT MEASURED*" [lindex [dict get $rows yield_ci] end]] [dict get $rows yield_ci]
check ds_one_stage_named [expr {[lindex [dict get $rows trip_delay] end] eq "PASS (post-layout not measured)"}] [dict get $rows trip_delay]
check ds_unmeasured_exit [expr {$rc != 0}] "exit $rc"
check ds_counts [string match "*1 not measured; 1 measured at one stage only*" $txt]

# SHORT shows as SHORT (pass_drop: 58.99 mV after layout, margin 1 of 6 mV)
check ds_short_row [expr {[lindex [dict get $rows pass_drop] end] eq "SHORT"}] [dict get $rows pass_drop]
check ds_short_need [expr {[lindex [dict get $rows pass_drop] end-1] == [spec::need $spec pass_drop]}] [dict get $rows pass_drop]
check ds_short_counted [string match "*, 1 SHORT of the margin rule,*" $txt]

# the brief's figure beside ours, for every row, as the spec has them
set bad {}
foreach id $order {
    lassign [dict get $rows $id] b o u
    if {$b ne [dict get $spec $id brief] || $o ne [dict get $spec $id ours] || $u ne [dict get $spec $id unit]} { lappend bad "$id: $b $o $u" }
}
check ds_brief_beside_ours [expr {![llength $bad]}] [join $bad {; }]

# the pin table is the circuit's pins, in order, with their directions
lassign [irc::curmon_circuit] top
set got [lmap r [table_rows $txt Pins] {lrange $r 0 1}]
check ds_pins_are_circuit [expr {$got eq [dict get $top pins]}] "table $got, circuit [dict get $top pins]"

# the SET row per load, the IREF-open states and the drive from the folder
set loads [lsort -unique [lmap r [table_rows $txt "SET immunity per load"] {lindex $r 0}]]
check ds_set_loads [expr {$loads eq {0 50 90 97}}] $loads
check ds_iref_open [regexp {IREF missing ALARM is undefined: high at ss_-40C_1.08V \(1 and 30 mA\)} $txt]
check ds_iref_open_post [regexp {\| tt_27C_1.20V \(post-layout\) \| 30 \| 0.0020 V \(low\)} $txt]
check ds_iref_present [string match "*With IREF present the same operating points give ALARM low at 1 mA and high at 30 mA*" $txt]
check ds_drive [string match "*sink 27.8 uA at tt_27C_1.20V*" $txt]
check ds_not_latched [string match "*ALARM does not latch*" $txt]
check ds_figures_file [expr {[llength [regexp -all -inline {\n\| pass_drop \|} [slurp [file join $work fixed-figures.md]]]] == 4}]

# a planted wrong figure: trip 9.7 mA after layout is a FAIL; so is one
# failing before layout while the post-layout figures pass
foreach {tag file line} {
    post trip_post.res "trip_threshold | ss_-40C_1.08V | 9.7"
    pre  trip.res      "trip_threshold | ss_-40C_1.08V | 26.1"
} {
    set d [file join $work plant_$tag]
    file delete -force $d; file copy $cases $d
    set fh [open [file join $d $file] a]; puts $fh $line; close $fh
    lassign [sheet $d plant_$tag] prc ptxt plog
    set v [lindex [dict get [spec_rows $ptxt] trip_threshold] end]
    check ds_planted_fail_$tag [expr {$v eq "FAIL"}] "trip_threshold verdict '$v'"
    check ds_planted_fail_${tag}_exit [expr {$prc != 0}]
}

# an unparsable results line stops the sheet: nothing half-written
set d [file join $work plant_bad]
file delete -force $d; file copy $cases $d
set fh [open [file join $d iq.res] a]; puts $fh "iq | tt_27C_1.20V | twelve"; close $fh
lassign [sheet $d plant_bad] brc btxt blog
check ds_bad_line_refused [expr {$brc != 0 && $btxt eq "" && [string match "*unparsable line*" $blog]}] $blog

# ---------------------------------------------------------------- issue 25
# The sheet quotes its worst. What it should quote is worked out here from
# the folder's .res files on their own: id -> list of {value cond stage}.
proc fixture_figs {dir} {
    set figs [dict create]
    foreach f [lsort [glob -directory $dir *.res]] {
        set post [string match *_post [file rootname [file tail $f]]]
        lassign [spec::results $f] rows
        foreach r $rows {
            lassign $r id cond val
            set st [expr {$post || [regexp {\mpost\M|layout} $cond] ? "post-layout" : "schematic"}]
            dict lappend figs $id [list $val $cond $st]
        }
    }
    return $figs
}

# The figures of row ID with the least margin, the smallest, the largest,
# and the typical one (tt 27 C at 1.20 V, else at any supply; least margin).
proc expect {figs id} {
    set its [expr {[dict exists $figs $id] ? [dict get $figs $id] : {}}]
    if {![llength $its]} { return {} }
    set by_m [lsort -real -index 0 [lmap x $its {list [spec::margin $::spec $id [lindex $x 0]] {*}$x}]]
    set by_v [lsort -real -index 0 $its]
    set tt {}; set tt12 {}
    foreach x $its {
        set tok [split [string map {" " _} [lindex $x 1]] _]
        if {"tt" ni $tok || "27C" ni $tok} continue
        lappend tt $x
        foreach t $tok { if {[regexp {^(\d+(?:\.\d+)?)V$} $t -> v] && $v == 1.2} { lappend tt12 $x } }
    }
    set pool [expr {[llength $tt12] ? $tt12 : $tt}]
    set typ [lrange [lindex [lsort -real -index 0 [lmap x $pool {list [spec::margin $::spec $id [lindex $x 0]] {*}$x}]] 0] 1 end]
    return [dict create worst [lrange [lindex $by_m 0] 1 end] min [lindex $by_v 0] max [lindex $by_v end] typ $typ]
}

# A quoted cell or phrase "VALUE( at X V)? (COND)": {value atV cond} or {}.
proc quoted {s} {
    if {![regexp {^(\S+)(?: at (\S+) V)? \(([^()]*)\)$} $s -> v at c]} { return {} }
    return [list $v $at $c]
}

# The problems of a quote against the expected figure X ({value cond stage}):
# another value, or a condition not naming X's stage.
proc quote_problems {what q x} {
    if {$x eq ""} { return [expr {$q eq "" ? {} : [list "$what: quoted, but nothing measured"]}] }
    if {$q eq ""} { return [list "$what: no quoted figure"] }
    lassign $q v at c; lassign $x xv xc xs
    set p {}
    if {$v ne [format %.4g $xv]} { lappend p "$what: $v, the extreme over every stage is [format %.4g $xv] ($xc, $xs)" }
    if {![string match "*, $xs" $c]} { lappend p "$what: condition '$c' does not end with its stage $xs" }
    return $p
}

# A typical quote must name its supply when it is not 1.20 V: the problem or "".
proc typ_supply_problem {what q} {
    lassign $q v at c
    set V $at
    if {$at eq ""} { set V 1.20 }
    if {![string match "* $V V,*" $c]} { return "$what: '$v' called typical [expr {$at eq "" ? "without a supply beside it" : "at $at V"}] but measured at ($c)" }
    return ""
}

# Every min/typ/max cell of the Characteristics table against the folder.
proc column_problems {txt figs} {
    set p {}
    foreach r [table_rows $txt Characteristics] {
        lassign $r id - - - mn ty mx
        set e [expect $figs $id]
        foreach {k cell} [list min $mn typ $ty max $mx] {
            set x [expr {[dict exists $e $k] ? [dict get $e $k] : ""}]
            set q [quoted $cell]
            if {$x eq "" && $cell in {- "not measured"}} continue
            lappend p {*}[quote_problems "$id $k" $q $x]
            if {$k eq "typ" && $q ne ""} { set t [typ_supply_problem "$id typ" $q]; if {$t ne ""} { lappend p $t } }
        }
        set vs [lmap c [list $mn $ty $mx] { set q [quoted $c]; if {$q eq ""} continue; lindex $q 0 }]
        if {[llength $vs] >= 2 && $vs ne [lsort -real $vs]} { lappend p "$id: min/typ/max $vs out of order" }
    }
    if {![llength [table_rows $txt Characteristics]]} { lappend p "no Characteristics table" }
    return $p
}

# Every figure of the summary paragraph against the folder: each sentence's
# figure the extreme over every stage, each typical one naming its supply.
proc summary_problems {txt figs} {
    set sum [lindex [regexp -inline -line {^curmon watches .*$} $txt] 0]
    if {$sum eq ""} { return [list "no summary paragraph"] }
    set p {}
    foreach {what re id k} {
        trip_typ    {trip measures (\S+ mA typical(?: at \S+ V)? \([^()]*\))} trip_threshold typ
        trip_min    {spans (\S+ mA \([^()]*\)) \.\.} trip_threshold min
        trip_max    {\.\. (\S+ mA \([^()]*\)) over corners} trip_threshold max
        delay       {rises within (\S+ ns \([^()]*\))} trip_delay worst
        deglitch    {pulses up to (\S+ ns \([^()]*\))} deglitch worst
        drop        {drops at most (\S+ mV \([^()]*\))} pass_drop worst
        iq_typ      {draws (\S+ uA typical(?: at \S+ V)? \([^()]*\))} iq typ
        iq_worst    {, (\S+ uA \([^()]*\)) at worst} iq worst
        set         {moves ALARM by at most (\S+ %VDD \([^()]*\))} set_immunity worst
        qcrit_10mA  {false alarm is (\S+ fC \([^()]*\)) at 10 mA} qcrit_10mA worst
        qcrit_97    {at 10 mA and (\S+ fC \([^()]*\)) at 97 %} qcrit_trip97 worst
    } {
        if {![regexp $re $sum -> phrase]} { lappend p "summary: no $what sentence"; continue }
        # the value, an optional 'at X V' and the condition, unit and word dropped
        set q [quoted [regsub {^(\S+) \S+(?: typical)?} $phrase {\1}]]
        set e [expect $figs $id]
        lappend p {*}[quote_problems "summary $what" $q [expr {[dict exists $e $k] ? [dict get $e $k] : ""}]]
        if {$k eq "typ" && $q ne ""} { set t [typ_supply_problem "summary $what" $q]; if {$t ne ""} { lappend p $t } }
    }
    return $p
}

set figs [fixture_figs $cases]
check ds_columns_extreme [expr {![llength [set cp [column_problems $txt $figs]]]}] [join $cp {; }]
check ds_summary_extreme [expr {![llength [set sp [summary_problems $txt $figs]]]}] [join $sp {; }]
# the folder holds the case the issue names: a schematic figure worse than
# every post-layout one (deglitch 35.5 ns before, 39 after; iq; qcrit)
foreach id {deglitch iq qcrit_10mA} {
    check ds_fixture_pre_worse_$id [expr {[lindex [dict get [expect $figs $id] worst] 2] eq "schematic"}] [dict get [expect $figs $id] worst]
}
check ds_fixture_typ_108 [string match "*| 49.1 at 1.08 V (tt 27 C 1.08 V, post-layout) |*" $txt] "pass_drop's typical at 1.08 V must say so"

# Planted copies of the generator (::root pinned to this tree, one change):
# the path, or "" when the change no longer applies to the source.
proc mutant {name from to} {
    set src [slurp [file join $::root flow datasheet.tcl]]
    set rootline {set ::root [file dirname [file dirname [file normalize [info script]]]]}
    if {[string first $rootline $src] < 0 || [string first $from $src] < 0} { return "" }
    set f [file join $::work mut_$name.tcl]
    set fh [open $f w]; puts -nonewline $fh [string map [list $rootline "set ::root [list $::root]" $from $to] $src]; close $fh
    return $f
}

# A copy of the folder with FILE's lines rewritten by MAP and LINES added.
proc plant_dir {name file map lines} {
    set d [file join $::work $name]
    file delete -force $d; file copy $::cases $d
    set f [file join $d $file]
    set t [string map $map [slurp $f]]
    foreach l $lines { append t "$l\n" }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $d
}

# iq's typical figures moved to 1.08 V (schematic and post-layout): the
# summary's "typical" must then say 1.08 V
set iq108 [plant_dir plant_iq108 iq.res {tt_27C_1.20V tt_27C_1.08V} {}]
set fh [open [file join $iq108 iq_post.res] w]
puts -nonewline $fh [string map {tt_27C_1.20V tt_27C_1.08V} [slurp [file join $cases iq_post.res]]]; close $fh
# a schematic tt 27 C 1.20 V critical charge below every post-layout one: a
# minimum taken over one stage only then lies above the typical figure
set typlow [plant_dir plant_typlow qcrit.res {} {{qcrit_10mA | tt_27C_1.20V_CMP1_n | 120}}]

# each fault: {name from to folder what}; what: written (the sheet's own
# checks must find it) or stopped (the generator must refuse, naming a row)
foreach {name from to dir what} [list \
    swap_columns {dict create min $lo typ [typical $spec $id $items] max $hi} {dict create min $hi typ [typical $spec $id $items] max $lo} $cases stopped \
    swap_cells {| $mn | $ty | $mx |} {| $mx | $ty | $mn |} $cases written \
    kindest_stage {worst [worst $spec $id $items]]} {worst [worst $spec $id [expr {[llength [of_stage $items post]] ? [of_stage $items post] : $items}]]]} $cases written \
    typ_108_unnamed {$V eq "1.20" ? ""} {1 ? ""} $iq108 written \
    min_one_stage {if {$lo eq "" || [dict get $it val] < [dict get $lo val]} { set lo $it }} {if {[dict get $it stage] eq "post" && ($lo eq "" || [dict get $it val] < [dict get $lo val])} { set lo $it }} $typlow stopped] {
    set dfigs [fixture_figs $dir]
    # the control: the clean generator on the same folder
    lassign [sheet $dir ctl_$name] crc ctxt clog
    set cprob [concat [column_problems $ctxt $dfigs] [summary_problems $ctxt $dfigs]]
    check ds_fault_${name}_control [expr {$ctxt ne "" && ![llength $cprob]}] "[join $cprob {; }] $clog"
    set m [mutant $name $from $to]
    if {$m eq ""} { check ds_fault_${name}_planted 0 "the planted change no longer applies to flow/datasheet.tcl"; continue }
    lassign [sheet $dir mut_$name $m] mrc mtxt mlog
    if {$what eq "stopped"} {
        check ds_fault_${name}_caught [expr {$mrc != 0 && $mtxt eq "" && [regexp {row \w+: (min|typ) \S+ \([^)]*\) > (typ|max)} $mlog]}] "exit $mrc, [string length $mtxt] chars written: $mlog"
    } else {
        set mprob [concat [column_problems $mtxt $dfigs] [summary_problems $mtxt $dfigs]]
        check ds_fault_${name}_caught [expr {$mtxt ne "" && [llength $mprob]}] "written: [expr {$mtxt ne ""}], problems: none found"
    }
}

# the pexcheck table: the same netlist only where its figures agree with
# the sheet's post-layout ones; else labelled with its own netlist and date
lassign [sheet $cases pex_same "" [list -pexcheck [file join $cases pexcheck_same.md]]] - ptxt
check ds_pexcheck_same [string match "*Same netlist as this sheet's post-layout figures (agreement shown*| trip_threshold | tt_27C_1.20V | 19.9 | 19.9500 | +0.05 mA | 0.1 mA | yes |*" $ptxt]
check ds_pexcheck_same_not_other [expr {![string match "*from another netlist*" $ptxt]}]
lassign [sheet $cases pex_other "" [list -pexcheck [file join $cases pexcheck_other.md]]] - ptxt
check ds_pexcheck_other [string match "*This table is from another netlist or run than this sheet's figures:** its reduced netlist curmon.red.spice (912 R, 376 C, 780 MOS), of 2026-11-30 (its header)*" $ptxt]
check ds_pexcheck_other_differs [string match "*| pass_drop | tt_27C_1.08V | 49.1 | 56.2707 | +7.171 mV | 0.5 mV | NO |*| trip_delay | tt_27C_1.20V | not measured |*" $ptxt]
check ds_pexcheck_other_not_same [expr {![string match "*Same netlist*" $ptxt]}]

# -from-figures: the record written beside the sheet gives the same sheet
# back (its header names the record and the run's date instead)
set rec [file join $work fixed-figures.md]
lassign [sheet $cases from_rec "" [list -from-figures $rec -figures [file join $work from_rec-figures.md]]] rrc rtxt rlog
set body {{t} { return [join [lreplace [split $t \n] 2 2] \n] }}
check ds_from_figures_same [expr {$rtxt ne "" && [apply $body [string map {from_rec-figures.md fixed-figures.md} $rtxt]] eq [apply $body $txt]}] $rlog
check ds_from_figures_header [regexp {from the record \S*fixed-figures.md: the figures of the run of \d{4}-\d\d-\d\d \(its newest results file's date\)} $rtxt] [lindex [split $rtxt \n] 2]
check ds_from_figures_record [expr {[apply $body [slurp [file join $work from_rec-figures.md]]] eq [apply $body [slurp $rec]]}]
# a record line in another unit, or whose stage its file contradicts, stops it
foreach {tag map pat} {
    unit  {"| 49.1 | mV |" "| 49.1 | V |"} {*unit 'V' is not row pass_drop's mV*}
    stage {"| post | drop_post.res" "| pre | drop_post.res"} {*stage 'pre', but file drop_post.res*}
} {
    set bad [file join $work bad_$tag-figures.md]
    set fh [open $bad w]; puts -nonewline $fh [string map $map [slurp $rec]]; close $fh
    lassign [sheet $cases bad_$tag "" [list -from-figures $bad -figures [file join $work bad_$tag-out.md]]] brc btxt blog
    check ds_from_figures_bad_$tag [expr {$brc != 0 && $btxt eq "" && [string match $pat $blog]}] $blog
}

# docs/curmon-netlist.md is generated from today's design
set nl [file join $work netlist.md]
catch {exec tclsh [file join $::root flow netlist_doc.tcl] $nl 2>@1} nlog
check netlist_doc_current [expr {[file exists $nl] && [slurp $nl] eq [slurp [file join $::root docs curmon-netlist.md]]}] \
    "docs/curmon-netlist.md differs from flow/netlist_doc.tcl's output ($nlog): run tclsh flow/netlist_doc.tcl"
tdone
