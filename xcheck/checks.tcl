# What make xcheck holds to what (xcheck/xcheck.tcl reads this file): the
# committed figures, where they are read, the independent run and key that
# re-measures each, and the tolerance, with the reason for each tolerance.
# Agreement: |independent - committed| <= max(abs, rel x |committed|).

namespace eval xck {
    # Conditions: typical and the two extremes of the short form; a figure
    # whose worst sits elsewhere is also measured there (see figs below).
    variable tt tt_27C_1.20V
    variable ss ss_-40C_1.08V
    variable ff ff_125C_1.32V

    # Tolerances, family -> {rel R abs A why}. Each is far inside a factor
    # of 2 and inside the gap that a swapped rise/fall (5x), a swapped sense
    # (the sign) or min written for max opens on these figures.
    variable tol {
        cap      {rel 0.01 abs 0.001 why "pin capacitance by AC current injected into the pin at 1 MHz, resting state; measured agreement 0.02 %"}
        leak     {rel 0.01 abs 0     why "VDD_IN x (I(VDD_IN) - 1 mA) at the 1 mA operating point; agreement 0.001 %"}
        volt     {rel 0.01 abs 0.001 why "supply pins at the 1 mA operating point: VDD_OUT is the map's VDD less the pass drop (2.3..3.7 mV)"}
        edge     {rel 0.01 abs 0.01  why "20..80 % transition, 0.2 ns step cap as the generator's; agreement 0.02 % (views print 1 ps)"}
        edly     {rel 0.01 abs 0.1   why "step-to-50 % delay; the views print 0.1 ns"}
        trip     {rel 0.01 abs 0     why "load current at which ALARM crosses VDD/2 on the same slow ramp; agreement 0.03 % (the record prints 4 digits)"}
        delay    {rel 0.01 abs 0     why "1 -> 40 mA step to ALARM at VDD/2; agreement 0.01 %"}
        drop     {rel 0.01 abs 0.05  why "a DC operating point at 10 mA; agreement 0.01 %"}
        iq       {rel 0.01 abs 0     why "a DC operating point at no load; agreement 0.04 %"}
        deglitch {rel 0.01 abs 0.3   why "bisection to 0.3 ns on both sides (the bench's 10 steps); agreement 0.005 ns"}
        startup  {rel 0.02 abs 0.005 why "settling into a 1 % band, 5 ns step cap as the bench's; agreement 0.5 ns"}
        set      {rel 0.01 abs 0.1   why "peak after a 10/50 ps strike: the decks' strike (two first-order stages) peaks 0.5 % above the bench's PWL; agreement +0.04..+0.06 %VDD"}
        qcrit    {rel 0    abs 2     why "bisection to 1 fC on both sides; agreement -1 fC (the strike shape above)"}
    }
    # spec row -> {deck key family}
    variable rowdeck {
        trip_threshold {trip trip trip}
        trip_delay     {delay delay delay}
        pass_drop      {drop drop drop}
        iq             {iq iq iq}
        deglitch       {deglitch deglitch deglitch}
        startup_time   {startup startup startup}
        set_immunity   {set set set}
        qcrit_10mA     {qcrit qcrit qcrit}
        qcrit_trip97   {qcrit qcrit qcrit}
    }
}

proc xck::tol {family} {
    variable tol
    return [dict get $tol $family]
}

# ---------------------------------------------------------------- Liberty
# One Liberty view as a dict: corner T V cin_iref cout_alarm leak maxcap
# maxtran vmap(VDD_IN VDD_OUT VSS) loads {C_L ...} table {k -> {rise fall drise dfall}}.
proc xck::lib_read {f} {
    set t [read_text $f]
    set d [dict create file [file tail $f]]
    if {![regexp {library \(curmon_(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)\)} $t -> c neg T vi vf]} { error "xcheck: $f: no library (curmon_CORNER_TTTC_VvVV)" }
    dict set d corner $c
    dict set d T [expr {($neg eq "n" ? -1 : 1) * [scan $T %d]}]
    dict set d V "$vi.$vf"
    foreach {k re} {
        cin_iref   {pin \(IREF\) \{[^\}]*?capacitance : (\S+) ;}
        cout_alarm {pin \(ALARM\) \{[^\}]*?\n\s+capacitance : (\S+) ;}
        leak       {cell_leakage_power : (\S+) ;}
        maxcap     {max_capacitance : (\S+) ;}
        maxtran    {max_transition : (\S+) ;}
    } {
        dict set d $k [expr {[regexp $re $t -> v] ? $v : ""}]
    }
    foreach p {VDD_IN VDD_OUT VSS} {
        dict set d vmap_$p [expr {[regexp "voltage_map \\($p, (\\S+)\\)" $t -> v] ? $v : ""}]
    }
    # the drive table of the header comment: C_L (pF) rise fall step->rise release->fall
    set loads {}; set k 0
    foreach line [split $t \n] {
        if {[regexp {^\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s*$} $line -> cl r f dr df]} {
            lappend loads $cl
            dict set d table $k [dict create rise $r fall $f drise $dr dfall $df]
            incr k
        }
    }
    dict set d loads $loads
    return $d
}

proc xck::lib_cond {l} { return [format "%s_%sC_%.2fV" [dict get $l corner] [dict get $l T] [dict get $l V]] }

# The checks of one view.
proc xck::lib_checks {f} {
    set l [lib_read $f]
    set n [dict get $l file]
    set cond [lib_cond $l]
    set out {}
    set pins [xc::run lib_pins pre $cond]
    foreach {what k key fam} {
        "IREF capacitance (pF)" cin_iref cin_iref cap
        "ALARM capacitance (pF)" cout_alarm cout_alarm cap
        "cell_leakage_power (nW)" leak leak_nw leak
    } {
        lappend out [list "$n $what" "$n at $cond" [dict get $l $k] $pins $key [tol $fam]]
    }
    foreach {p key} {VDD_IN v_vdd_in VDD_OUT v_vdd_out VSS v_vss} {
        lappend out [list "$n voltage_map $p (V)" "$n at $cond" [dict get $l vmap_$p] $pins $key [tol volt]]
    }
    # ALARM's drive, at the loads the view lists (F)
    set loads [dict get $l loads]
    if {[llength $loads] != 4} {
        lappend out [list "$n drive table (4 loads)" "$n header" "[llength $loads] loads" "" "" [tol edge]]
        return $out
    }
    set params {}
    foreach cl $loads i {0 1 2 3} { lappend params CL$i [format %g [expr {max($cl, 1e-6) * 1e-12}]] }
    set drive [xc::run lib_drive pre $cond $params]
    set slow 0
    foreach cl $loads i {0 1 2 3} {
        foreach {col key fam} {rise rise edge fall fall edge drise drise edly dfall dfall edly} {
            lappend out [list "$n ALARM $col at C_L $cl pF (ns)" "$n header table" [dict get $l table $i $col] $drive ${key}_$i [tol $fam]]
        }
    }
    # max_transition: the slowest edge measured, at the largest load
    lappend out [list "$n max_transition (ns)" "$n at $cond" [dict get $l maxtran] $drive slowest [tol edge]]
    # max_capacitance: the largest load of the table, at which the slowest edge is measured
    lappend out [list "$n max_capacitance (pF)" "$n at $cond" [dict get $l maxcap] "=[lindex $loads end]" "" [tol cap]]
    return $out
}

# ---------------------------------------------------------------- figures
# docs/curmon-figures.md -> dict row -> {cond stage} -> value
proc xck::figures {f} {
    set d [dict create]
    foreach line [split [read_text $f] \n] {
        set c [lmap x [split [string trim $line |] |] {string trim $x}]
        if {[llength $c] < 5 || ![string is double -strict [lindex $c 4]]} continue
        lassign $c row cond stage - val
        dict set d $row [list $cond $stage] $val
    }
    return $d
}

proc xck::fig {figs row cond stage} {
    if {[dict exists $figs $row [list $cond $stage]]} { return [dict get $figs $row [list $cond $stage]] }
    return ""
}

# The drain group a figure's condition names (..._ALARM_p) -> {net pol}
proc xck::drain {cond} {
    set rest [regsub {^[a-z]+_-?\d+C_[\d.]+V(_load\d+)?} $cond ""]
    if {![regexp {^_([A-Za-z0-9_]+)_([np])$} $rest -> net pol]} { error "xcheck: no drain in '$cond'" }
    return [list $net $pol]
}

# The worst drain of ROW at CONDITION and STAGE in the record: {cond value}
# (largest excursion for set_immunity, smallest charge for qcrit).
proc xck::worst_drain {figs row prefix stage} {
    set best ""; set bv ""
    dict for {cs v} [dict get $figs $row] {
        lassign $cs c s
        if {$s ne $stage || ![string match ${prefix}_* $c]} continue
        set worse [expr {$row eq "set_immunity" ? $bv eq "" || $v > $bv : $bv eq "" || $v < $bv}]
        if {$worse} { set best $c; set bv $v }
    }
    return [list $best $bv]
}

# The figure checks: {row cond stage} for each spec row at typical and the
# extremes, pre (the schematic) and post (the R+C layout). FORM short (CI)
# keeps typical and ss -40 C 1.08 V before layout, typical after it, and
# each row's quoted worst (the datasheet's opening figures: trip 17.8 mA fs
# 125 C after layout, delay 145.8 ns fs, drop 48.63 mV sf -40 C, ...); full adds ff 125 C 1.32 V,
# ss after layout and the post-layout deglitch, start-up and Qcrit (the
# transients on the R+C netlist, 15..32 s each).
proc xck::fig_plan {figs stages form} {
    variable tt; variable ss; variable ff
    set plan {}
    # {row cond stage forms}
    foreach row {trip_threshold trip_delay iq deglitch} {
        foreach c [list $tt $ss] { lappend plan [list $row $c pre {short full}] }
        lappend plan [list $row $ff pre full]
        lappend plan [list $row $tt post [expr {$row eq "deglitch" ? "full" : "short full"}]] [list $row $ss post full]
    }
    foreach c {tt_27C_1.08V ss_-40C_1.08V} { lappend plan [list pass_drop $c pre {short full}] }
    lappend plan [list pass_drop tt_27C_1.08V post {short full}] [list pass_drop ss_-40C_1.08V post full]
    lappend plan [list startup_time ${tt}_fast pre {short full}]
    foreach c [list $ss $ff] { lappend plan [list startup_time ${c}_fast pre full] }
    lappend plan [list startup_time ${tt}_fast post full]
    # SET: the worst drain at loads 0 and 97 % at the short form's
    # conditions, and the full form's worst (ss 125 C 1.08 V, load 0)
    foreach c {tt_27C_1.08V ss_-40C_1.08V ff_125C_1.32V} {
        foreach ld {00 97} {
            set f [expr {$c eq "tt_27C_1.08V" && $ld eq "97" ? {short full} : "full"}]
            lappend plan [list set_immunity [lindex [worst_drain $figs set_immunity ${c}_load$ld pre] 0] pre $f]
        }
    }
    lappend plan [list set_immunity [lindex [worst_drain $figs set_immunity ss_125C_1.08V_load00 pre] 0] pre {short full}]
    lappend plan [list set_immunity [lindex [worst_drain $figs set_immunity tt_27C_1.08V_load97 post] 0] post {short full}]
    # critical charge of the weakest drain; fs 125 C 1.32 V is the worst of trip97
    foreach row {qcrit_10mA qcrit_trip97} {
        lappend plan [list $row [lindex [worst_drain $figs $row $tt pre] 0] pre [expr {$row eq "qcrit_10mA" ? {short full} : "full"}]]
        lappend plan [list $row [lindex [worst_drain $figs $row $ss pre] 0] pre full]
    }
    lappend plan [list qcrit_trip97 [lindex [worst_drain $figs qcrit_trip97 fs_125C_1.32V pre] 0] pre {short full}]
    lappend plan [list qcrit_10mA [lindex [worst_drain $figs qcrit_10mA $tt post] 0] post full]
    # the figure the datasheet quotes for each row (its extreme over every
    # stage and form, on its limit's side), where a deck can reach it: not a
    # Monte Carlo run, not the 100 us ramp's start-up
    lassign [spec::load_all [file join $::root spec]] spec
    foreach row [dict keys $xck::rowdeck] {
        foreach w [quoted_worst $figs $row [dict get $spec $row kind]] {
            lassign $w cond stage
            if {[string match *_mm* $cond] || [string match *_slow $cond]} continue
            set i [lsearch -exact [lmap p $plan {lrange $p 0 2}] [list $row $cond $stage]]
            if {$i >= 0} { lset plan $i 3 {short full}; continue }
            lappend plan [list $row $cond $stage {short full}]
        }
    }
    return [lmap p $plan { if {[lindex $p 2] ni $stages || $form ni [lindex $p 3]} continue; lrange $p 0 2 }]
}

# The record's extreme figure(s) of ROW on its limit's side (max rows: the
# largest; min rows: the smallest; window rows: both): {cond stage} each.
proc xck::quoted_worst {figs row kind} {
    set out {}
    foreach side [dict get {max {max} min {min} window {min max}} $kind] {
        set best ""; set bv ""
        dict for {cs v} [dict get $figs $row] {
            if {$bv eq "" || ($side eq "max" ? $v > $bv : $v < $bv)} { set bv $v; set best $cs }
        }
        if {$best ne ""} { lappend out $best }
    }
    return $out
}

# The run that re-measures figure ROW at COND on STAGE: {tag key}
proc xck::fig_run {row cond stage} {
    variable rowdeck
    lassign [dict get $rowdeck $row] deck key
    lassign [xc::cond $cond] c T v
    set base [format "%s_%sC_%.2fV" $c $T $v]
    set params {}
    switch -- $row {
        set_immunity {
            regexp {_load(\d+)_} $cond -> ld
            lassign [drain $cond] net pol
            set params [list FRAC [format %.2f [expr {[scan $ld %d] / 100.0}]] NET $net POL $pol]
        }
        qcrit_10mA - qcrit_trip97 {
            lassign [drain $cond] net pol
            set params [list LOAD [expr {$row eq "qcrit_10mA" ? "10mA" : "trip97"}] NET $net POL $pol]
        }
    }
    return [list [xc::run $deck $stage $base $params] $key]
}

# ---------------------------------------------------------------- all
proc xck::checks {o stages} {
    set form [dict get $o form]
    variable rowdeck
    set out {}
    if {"pre" in $stages} {
        foreach v {curmon.lib curmon_ss.lib curmon_ff.lib} {
            set f [file join [dict get $o lib] $v]
            if {![file exists $f]} { lappend out [list "$v" "[dict get $o lib]" "" "" "" [tol cap]]; continue }
            lappend out {*}[lib_checks $f]
        }
    }
    variable measured_rows [dict create]
    set figs [figures [dict get $o figures]]
    foreach p [fig_plan $figs $stages $form] {
        lassign $p row cond stage
        lassign [fig_run $row $cond $stage] tag key
        dict lappend measured_rows $row [list $cond $stage $tag $key]
        set fam [lindex [dict get $rowdeck $row] 2]
        lappend out [list "$row $cond $stage" "[file tail [dict get $o figures]]" [fig $figs $row $cond $stage] $tag $key [tol $fam]]
    }
    return $out
}

# ---------------------------------------------------------------- datasheet
# The first number of a table cell and what its parentheses say.
proc xck::cellval {cell} {
    if {![regexp {^\s*(-?[0-9.]+(?:e[-+]?\d+)?)} $cell -> v]} { return [list "" ""] }
    set why ""; regexp {\(([^)]*)\)} $cell -> why
    return [list $v $why]
}

# Rows of the markdown table after heading HEAD: id -> list of cells.
proc xck::md_rows {txt head} {
    set i [string first "\n## $head" $txt]
    if {$i < 0} { return {} }
    set d [dict create]; set in 0; set hdr 1
    foreach l [split [string range $txt $i end] \n] {
        if {[string match |* $l]} {
            set in 1
            if {[string match |---* $l]} continue
            set c [lmap x [split [string trim $l |] |] {string trim $x}]
            if {$hdr} { set hdr 0; continue }
            dict set d [lindex $c 0] $c
        } elseif {$in} break
    }
    return $d
}

# What the sheet's parentheses say of a figure ("tt 27 C 1.08 V, load 97 %,
# ALARM_p, post-layout") as the record's condition tag and stage:
# {tt_27C_1.08V_load97_ALARM_p post}.
proc xck::quoted {why} {
    set c ""; set T ""; set V ""; set tail ""
    regexp {^\s*([a-z]{2}(?:_mm)?)\M} $why -> c
    regexp {(-?\d+) C\M} $why -> T
    regexp {([\d.]+) V\M} $why -> V
    if {[regexp {load (\d+) %} $why -> ld]} { append tail [format _load%02d $ld] }
    if {[regexp {\m(fast|slow)\M} $why -> ramp]} { append tail _$ramp }
    if {[regexp {\m([A-Z][A-Z0-9_]*_[np])\M} $why -> dr]} { append tail _$dr }
    set st [expr {[string match *post-layout* $why] ? "post" : [string match *schematic* $why] ? "pre" : ""}]
    if {$c eq "" || $T eq "" || $V eq ""} { return [list "" $st] }
    return [list [format "%s_%sC_%.2fV%s" $c $T $V $tail] $st]
}

# The datasheet's min, typ, max and worst columns against the independent
# figures of each row: min <= typ <= max; every independent figure inside
# [min, max] (with the row's tolerance); the typical figure equal to the
# independent one at its condition and stage; the quoted worst of each
# stage no kinder than any independent figure of that stage.
proc xck::sheet_rows {o stages} {
    variable measured_rows; variable rowdeck
    set txt [read_text [dict get $o sheet]]
    set sh [file tail [dict get $o sheet]]
    set figs [figures [dict get $o figures]]
    lassign [spec::load_all [file join $::root spec]] spec
    set chars [md_rows $txt "Characteristics"]
    set specs [md_rows $txt "Specification and verdicts"]
    set out {}
    foreach row [dict keys $rowdeck] {
        if {![dict exists $measured_rows $row]} continue
        set t [tol [lindex [dict get $rowdeck $row] 2]]
        set xs {}
        foreach m [dict get $measured_rows $row] {
            lassign $m cond stage tag key
            set x [xc::got $tag $key]
            if {$x ne ""} { lappend xs [list $cond $stage $x] }
        }
        if {![dict exists $chars $row]} { lappend out [list "$sh $row characteristics" $sh "missing" - - - "NO FIGURE"]; continue }
        set c [dict get $chars $row]
        lassign [cellval [lindex $c 4]] mn; lassign [cellval [lindex $c 5]] ty tyw; lassign [cellval [lindex $c 6]] mx
        if {$mn eq "" || $mx eq ""} { lappend out [list "$sh $row min, max" $sh "[lindex $c 4] / [lindex $c 6]" - - - "NO FIGURE"]; continue }
        set ordered [expr {$mn <= $mx && ($ty eq "" || ($mn <= $ty && $ty <= $mx))}]
        lappend out [list "$sh $row min <= typ <= max" "$sh Characteristics" "$mn / [expr {$ty eq "" ? "-" : $ty}] / $mx" "-" - - [expr {$ordered ? "agree" : "DISAGREE"}]]
        # every independent figure inside [min, max]
        set vals [lmap x $xs {lindex $x 2}]
        if {[llength $vals]} {
            set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
            set ok [expr {$lo >= $mn - [lindex [xc::within $mn $mn $t] 2] && $hi <= $mx + [lindex [xc::within $mx $mx $t] 2]}]
            lappend out [list "$sh $row independent figures inside min..max" "$sh Characteristics" "$mn .. $mx" "$lo .. $hi ([llength $vals])" - - [expr {$ok ? "agree" : "DISAGREE"}]]
        }
        # the typical figure at its condition and stage
        if {$ty ne ""} {
            lassign [quoted $tyw] tc st
            set hit [lsearch -inline -index 0 [lmap x $xs { if {[lindex $x 1] ne $st} continue; set x }] $tc]
            if {$hit ne ""} { lappend out [xc::row "$sh $row typ ($tc $st)" "$sh Characteristics" $ty [lindex $hit 2] $t] }
        }
        # the worst of each stage (Specification and verdicts: pre, post)
        if {![dict exists $specs $row]} continue
        set kind [dict get $spec $row kind]
        foreach st {pre post} col {4 5} {
            lassign [cellval [lindex [dict get $specs $row] $col]] w wc
            if {$w eq ""} continue
            set sx [lmap x $xs { if {[lindex $x 1] ne $st} continue; lindex $x 2 }]
            if {![llength $sx] || $kind eq "window"} continue
            set lim [lindex [xc::within $w $w $t] 2]
            if {$kind eq "max"} { set ex [tcl::mathfunc::max {*}$sx]; set ok [expr {$ex <= $w + $lim}] } else { set ex [tcl::mathfunc::min {*}$sx]; set ok [expr {$ex >= $w - $lim}] }
            lappend out [list "$sh $row $st-layout worst no kinder than the independent figures" "$sh Specification" $w $ex - [format %.4g $lim] [expr {$ok ? "agree" : "DISAGREE"}]]
        }
    }
    lappend out {*}[summary_rows $txt $sh $chars]
    return $out
}

# The opening paragraph quotes figures of the characteristics table: every
# figure it gives with a condition ("145.8 ns (fs 125 C ...)", "18.88 mA
# typical (tt ...)") is a min, typ or max cell of the table (so the checks
# of the table above hold it too); one that is not (a kinder stage's
# figure, say) disagrees.
proc xck::summary_rows {txt sh chars} {
    if {![regexp {\n(curmon watches [^\n]*)} $txt -> para]} { return [list [list "$sh opening paragraph" $sh "missing" - - - "NO FIGURE"]] }
    set cells {}
    dict for {id c} $chars { foreach i {4 5 6} { lassign [cellval [lindex $c $i]] v; if {$v ne ""} { lappend cells $v } } }
    set out {}
    foreach {- v u} [regexp -all -inline {(\d+(?:\.\d+)?) (mA|ns|mV|uA|%VDD|fC|mm2|us)(?: typical)? \(} $para] {
        set hit [expr {[lsearch -real $cells $v] >= 0}]
        lappend out [list "$sh opening paragraph: $v $u" "$sh opening paragraph" $v [expr {$hit ? $v : "not in the table"}] - - [expr {$hit ? "agree" : "DISAGREE"}]]
    }
    if {![llength $out]} { lappend out [list "$sh opening paragraph" $sh "no quoted figure" - - - "NO FIGURE"] }
    return $out
}

proc xck::doc {rows stages form} {
    variable tol
    set t "# Every reported figure of curmon against an independent simulation\n\n"
    append t "Written by `make xcheck DOC=1` (xcheck/xcheck.tcl) on [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d}]. "
    append t "The independent decks (xcheck/decks/*.sp) are written for this check alone: they share with the benches and the generators only the device under test "
    append t "(pre-layout: xschem's simulation netlist of cells/curmon.sch, the kit symbols' junction areas, its nrd/nrs diffusion squares taken out as the benches' circuit has none; post-layout: the reduced R+C netlist of the benches) and the kit's models. "
    append t "Form: $form; stages: [join $stages { and }]. Agreement: |independent - committed| <= max(abs, rel x |committed|), per family:\n\n"
    append t "| family | rel | abs | why |\n|---|---:|---:|---|\n"
    dict for {f v} $tol { append t "| $f | [dict get $v rel] | [dict get $v abs] | [dict get $v why] |\n" }
    append t "\n[xc::report $rows]"
    set f [file join $::root docs xcheck.md]
    set fh [open $f.tmp w]; puts -nonewline $fh $t; close $fh
    file rename -force $f.tmp $f
    puts "wrote $f"
}
