# CACE's figures beside our benches', condition by condition: every CACE
# simulation (build/cace/<design>/runs/<source>/RUN_*/parameters/<p>/run_*:
# conditions.yaml and the .data it wrote) is matched with the figure of the
# same row and condition in build/results/*.res (schematic -> our "pre",
# extracted -> our post-layout figures). Writes build/cace/compare.md.
#   tclsh flow/cace_compare.tcl      (sourced by tests/t_cace.tcl for cmp::*)
if {![info exists ::root]} { set ::root [file dirname [file dirname [file normalize [info script]]]] }
source [file join $::root lib flowlib.tcl]

namespace eval cmp {
    # CACE parameter -> {results file (schematic) results file (extracted) scale to our unit,
    # key format}. Key formats: mir (bench/ratio.tcl, compliance.tcl), mc, cm (cmb::cond).
    variable map {
        ratio_err_typ    {ratio ratio 100 mir}
        ratio_err_mc     {ratio ratio 100 mc}
        compliance_shift {compliance compliance 100 mir}
        pass_drop        {drop drop_post 1e3 cm}
        trip_threshold   {trip trip_post 1e3 cm}
        trip_delay       {delay delay_post 1e9 cm}
        deglitch         {deglitch deglitch_post 1e9 cm}
        iq               {iq iq_post 1e6 cm}
        set_immunity     {set set_post 100 set}
    }
    # stated tolerance of agreement, per row: {absolute relative}; a pair agrees
    # when |CACE - ours| <= max(abs, rel*|ours|). Why: the same circuit on the same
    # simulator and models, but CACE's netlist is xschem's (junction areas from the
    # kit symbols' expressions, device order of the schematic, which moves the Monte
    # Carlo draws only if the order differs) and its post-layout netlist its own
    # extraction. Units: the row's (%, mV, mA, ns, uA, %VDD). Measured on mir4: the
    # differences were <= 0.0035 %-points on every row, schematic and R+C.
    # pass_drop: 3 mV flat (the 5 % term is below it up to 60 mV). CACE's drop is
    # 1.92..1.99 mV above ours on every condition compared (2.3..2.4 on the design
    # before), a known cause: xschem's netlist
    # gives every device the kit symbol's nrd = nrs = 0.29/W diffusion squares,
    # our bench's netlist none; our tt 27 C 1.08 V deck with them on the pass
    # device gives 34.4694 mV, CACE's figure to the digit (ours 32.5386). 3 mV
    # still catches a factor of 2 (16+ mV off) and min written for max (the
    # short form's drops span 25.9 mV ff -40 C .. 40.3 mV sf -40 C).
    variable tol {
        ratio_err_typ    {0.01 0.05}
        ratio_err_mc     {0.02 0.01}
        compliance_shift {0.01 0.005}
        pass_drop        {3 0.05}
        trip_threshold   {0.2 0.02}
        trip_delay       {2 0.05}
        deglitch         {2.5 0.05}
        iq               {0.05 0.02}
        set_immunity     {1 0.1}
    }
}

# A flat "key: value" YAML file (CACE's conditions.yaml) -> dict.
proc cmp::yaml {f} {
    set d [dict create]
    set fh [open $f]
    foreach l [split [read $fh] \n] {
        if {[regexp {^(\w+):\s*(.*)$} $l -> k v]} { dict set d $k [string trim $v "'\""] }
    }
    close $fh
    return $d
}

# The runs folder of a design and netlist source; form ci: the CI form's
# (flow/cace.tcl -form ci keeps its runs apart from the full form's).
proc cmp::runsdir {design source form} {
    set d [file join [build_root] cace $design]
    if {$form eq "ci"} { set d [file join $d ci] }
    return [file join $d runs $source]
}

# The newest run folder of a design and source that ran parameter p, or "".
proc cmp::rundir {design source p form} {
    set runs [lsort -decreasing [glob -nocomplain -directory [runsdir $design $source $form] RUN_*]]
    foreach r $runs { if {[file isdirectory [file join $r parameters $p]]} { return [file join $r parameters $p] } }
    return ""
}

# CACE's simulations of p: list of {conditions value-in-our-unit}.
proc cmp::cace_values {design source pn form} {
    set dir [rundir $design $source $pn $form]
    if {$dir eq ""} { return {} }
    set scale [lindex [dict get $cmp::map [regsub {_s[0-9]+$} $pn ""]] 2]
    set out {}
    foreach r [lsort [glob -nocomplain -directory $dir -type d run_*]] {
        set cf [file join $r conditions.yaml]
        set df [glob -nocomplain -directory $r *.data]
        if {![file exists $cf] || [llength $df] != 1} continue
        set fh [open [lindex $df 0]]; set v [string trim [read $fh]]; close $fh
        if {![string is double -strict $v]} continue
        lappend out [list [yaml $cf] [expr {$v * $scale}]]
    }
    return $out
}

# Our condition tag for CACE conditions c of parameter p ("" if no match form).
proc cmp::key {p c tag} {
    set fmt [lindex [dict get $cmp::map $p] 3]
    set cn [dict get $c corner]; set T [dict get $c temperature]; set v [dict get $c vdd]
    switch -- $fmt {
        mir { return "$cn ${T}C ${v}V $tag" }
        mc  { return "${cn}_mm ${T}C ${v}V [dict get $c runs] runs $tag" }
        cm  { return [format "%s_%sC_%.2fV" $cn $T $v] }
        set {
            # strike "A B": the struck net is the x1.NET end (our condition ends _NET_pol_bulk)
            return [format "%s_%sC_%.2fV" $cn $T $v]
        }
    }
}

# ngspice's hierarchical name in a template (x1.NET) -> the set bench's flat name.
proc cmp::flatname {n} {
    if {[string match x1.* $n]} { return [string map {. _} [regsub {^x1\.} $n xdut.]] }
    return $n
}

# Our figures: dict "id|condition" -> value, from one results file.
proc cmp::ours {file} {
    set d [dict create]
    set dir [expr {[info exists ::cmp::resdir] ? $::cmp::resdir : [file join [build_root] results]}]
    set f [file join $dir $file.res]
    if {![file exists $f]} { return $d }
    foreach r [spec::records $f] {
        lassign [lindex $r 2] id cond val
        dict set d "$id|$cond" $val
    }
    return $d
}

# Rows {p condition cace ours diff tol agree} for a design and source
# (extracted: source ne schematic); form ci: the CI form's runs.
proc cmp::rows {design source {form full}} {
    set out {}
    set tag [expr {$source eq "schematic" ? "pre" : "post"}]
    set seen [dict create]
    set pnames {}
    foreach r [lsort -decreasing [glob -nocomplain -directory [runsdir $design $source $form] RUN_*]] {
        foreach pd [glob -nocomplain -tails -directory [file join $r parameters] *] { if {$pd ni $pnames} { lappend pnames $pd } }
    }
    foreach pn [lsort $pnames] {
        # a short-form datasheet names its points ID_sK
        set p [regsub {_s[0-9]+$} $pn ""]
        if {![dict exists $cmp::map $p]} continue
        set m [dict get $cmp::map $p]
        set vals [cace_values $design $source $pn $form]
        if {![llength $vals]} continue
        set ours [ours [lindex $m [expr {$source eq "schematic" ? 0 : 1}]]]
        lassign [dict get $cmp::tol $p] ta tr
        foreach cv $vals {
            lassign $cv c v
            set k [key $p $c $tag]
            set o ""
            if {[lindex $m 3] eq "set"} {
                # strike "A B": an n-drain A into its bulk B, or a p-drain B fed from its
                # n-well A (flow/cace_yaml.tcl); our condition ends _NET_pol_BULK, flat names
                lassign [lmap n [dict get $c strike] {flatname $n}] a b
                foreach {kk vv} $ours {
                    if {$kk eq "$p|${k}_${a}_n_$b" || $kk eq "$p|${k}_${b}_p_$a"} { set o $vv }
                }
                append k " [dict get $c strike]"
            } elseif {[dict exists $ours "$p|$k"]} {
                set o [dict get $ours "$p|$k"]
            }
            # a condition CACE ran twice (a full and a short-form datasheet): the first kept
            if {[dict exists $seen "$p|$k"]} continue
            dict set seen "$p|$k" 1
            if {$o eq ""} { lappend out [list $p $k $v "" "" "" -]; continue }
            set diff [expr {$v - $o}]
            set lim [expr {max($ta, $tr*abs($o))}]
            lappend out [list $p $k $v $o $diff $lim [expr {abs($diff) <= $lim ? "yes" : "NO"}]]
        }
    }
    return $out
}

proc cmp::markdown {} {
    set t "# CACE beside our benches\n\nWritten by flow/cace_compare.tcl (make cace). CACE column: CACE $::cmp::version's figure of the\n"
    append t "condition (its own netlist: xschem's of the schematic, or its own Magic extraction); ours: build/results/*.res\n"
    append t "(pre-layout; post = our R+C extraction). Agreement: |CACE - ours| <= max(abs, rel x |ours|) per row (flow/cace_compare.tcl cmp::tol).\n\n"
    foreach design {mir4 curmon} {
        foreach source {schematic layout pex rcx} {
            set rows [rows $design $source]
            if {![llength $rows]} continue
            set nofig [llength [lsearch -all -index 6 -exact $rows -]]
            append t "## $design, CACE netlist source: $source\n\n"
            if {$nofig} { append t "$nofig CACE conditions have no figure of ours (our benches' short forms have fewer points; post-layout: only the results this build holds) and are left out.\n\n" }
            append t "| row | condition | CACE | ours | diff | tolerance | agree |\n|---|---|---:|---:|---:|---:|---|\n"
            foreach r $rows {
                lassign $r p k v o d l a
                if {$a eq "-"} continue
                append t "| $p | $k | [format %.4g $v] | [expr {$o eq "" ? "no figure" : [format %.4g $o]}] | [expr {$d eq "" ? "" : [format %+.3g $d]}] | [expr {$l eq "" ? "" : [format %.3g $l]}] | $a |\n"
            }
            append t "\n"
        }
    }
    return $t
}

set ::cmp::version [expr {[file exists [file join [build_root] venv-cace]] ? [lindex [glob -nocomplain -tails -directory [file join [build_root] venv-cace] .cace-*] 0] : "?"}]
set ::cmp::version [string range $::cmp::version 6 end]
# The newest successful run of each design, source and form (build/cace/times.txt;
# a line without a form is of the full form, written before forms were logged).
proc cmp::times {} {
    set f [file join [build_root] cace times.txt]
    if {![file exists $f]} { return "" }
    set last [dict create]
    set fh [open $f]
    foreach l [split [read $fh] \n] {
        if {[regexp {^(\S+) (\S+) (\S+) (\d+) s exit 0 jobs (\d+)(?: form (\S+))?} $l -> when d src sec jobs form]} {
            dict set last "$d $src [expr {$form eq "" ? "full" : $form}]" [list $when $sec $jobs]
        }
    }
    close $fh
    set t "## CACE run times (newest passing run of each)\n\n| design | netlist source | form | s | jobs | when |\n|---|---|---|---:|---:|---|\n"
    dict for {k v} $last { lassign $k d src form; lassign $v when sec jobs; append t "| $d | $src | $form | $sec | $jobs | $when |\n" }
    return "$t\nCores pinned with taskset, as many as the jobs column, on a machine shared with other work.\n\n"
}

# What the comparison below shows that needs saying.
proc cmp::notes {} {
    return "## Notes\n\n- pass_drop: CACE is 1.92..1.99 mV above our bench on every condition compared (1.93 mV at tt 27 C 1.08 V), inside the row's stated tolerance of 3 mV, which is set for it (flow/cace_compare.tcl cmp::tol). Cause, measured: xschem's simulation netlist carries the kit symbols' nrd = nrs = 0.29/W diffusion squares on every device, our bench's netlist (bench/curmon_lib.tcl cmb::dut) adds ad/as/pd/ps but no nrd/nrs; the bench's tt 27 C deck with nrd = nrs = 0.29/1.4 added on the pass device gives 34.4694 mV, CACE's figure to the digit (ours 32.5386). Both are far below the 60 mV limit; the post-layout figure (R+C extraction) is the sign-off one.\n- trip_delay: CACE is 0.6..2.5 ns below ours, inside the tolerance; the same cause, measured at tt 27 C 1.2 V: 92.09 against 93.83 ns, and the delay deck with nrd = nrs = 0.29/W on every device gives 92.0929 ns, CACE's figure. deglitch: 0.3..2.5 ns below ours, inside its tolerance (not traced; likely the same).\n- CI (tests/t_cace.tcl, make test): curmon's CI form (flow/cace_yaml.tcl -form ci, flow/cace.tcl -form ci: trip_threshold and trip_delay at tt 27 C 1.2 V, pass_drop at tt 27 C 1.08 V; runs under build/cace/curmon/ci/) on the schematic, held to the benches' figures of the same run: 10..21 s of CACE on 2 cores (13..21 s on one); mir4's three rows likewise.\n- curmon on CACE's extracted layout: CACE's pex is C-only (no metal resistance); SET is not run there (its extraction renames curmon's internal nets); only the benches' short-form PVT points are run (FORM=short). On today's layout that run fails (2026-12-17, 2 cores, 3144 s): CACE's pex netlist holds 30 negative capacitances (C126 VDD_OUT VSS -92.7 fF, down to -95.6 fF) and a node ngspice calls singular (x1.xref/x1/xa3/a_462_0#); the operating point fails gmin and source stepping, so iq reads 298 uA at tt and -77..-118 uA elsewhere; trip_delay at ss and sf -40 C 1.08 V stops with timestep too small 0.26..0.31 ns after the load step; deglitch at ss -40 C 1.08 V was stopped after 43 min. The rest passed: trip 19.28..20.83 mA, drop 38.1 and 40.3 mV, delay 136..154 ns, deglitch 50..118 ns. CACE wrote no datasheet for it, so no pex summary is above; our post-layout figures come from our own R+C extraction, not this netlist.\n\n"
}

# CACE's own summaries (build/cace/<design>/doc/<design>_<source>.md, its
# datasheet tables) of every run that wrote one.
proc cmp::summaries {} {
    set t ""
    foreach design {mir4 curmon} {
        foreach f [lsort [glob -nocomplain -directory [file join [build_root] cace $design doc] ${design}_*.md]] {
            set fh [open $f]; set s [read $fh]; close $fh
            regsub {\n## Plots.*$} $s "" s
            append t "[string trim [string map {"# CACE Summary" "## CACE Summary"} $s]]\n\n"
        }
    }
    return $t
}

if {[info script] eq $::argv0} {
    set doc [expr {[lsearch -exact $argv -doc] >= 0}]
    set f [file join [bdir cace] compare.md]
    set fh [open $f w]; puts -nonewline $fh [cmp::markdown]; close $fh
    puts "wrote $f"
    if {$doc} {
        # docs/cace.md: CACE's own datasheet tables, then its figures beside ours
        set fh [open [file join $::root docs cace.md] w]
        puts $fh "# curmon and mir4 in CACE\n\nWritten by `tclsh flow/cace_compare.tcl -doc` after `make cace` ([clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]); CACE's run times in build/cace/times.txt.\n"
        puts $fh "[cmp::summaries][cmp::times][cmp::notes][cmp::markdown]"
        close $fh
        puts "wrote docs/cace.md"
    }
}
