# The report of a librelane run of make macro (flow/macro.tcl): the sign-off
# counts from the run's final metrics, and the time of every step.
namespace eval macrep {
    variable keys {
        magic__drc_error__count   "Magic DRC errors (sky130A full deck)"
        klayout__drc_error__count "KLayout DRC errors"
        design__lvs_error__count  "netgen LVS errors"
        route__drc_errors         "detailed-router DRC errors"
        antenna__violating__nets  "antenna-violating nets"
        design__instance__count   "instances"
        design__die__area         "die area (um2)"
        timing__setup__ws         "worst setup slack (ns)"
        timing__hold__ws          "worst hold slack (ns)"
    }
}

# The run's metrics (final/metrics.json, else the newest step's state_out.json): dict.
proc macrep::metrics {run} {
    set f [file join $run final metrics.json]
    if {![file exists $f]} {
        set states [lsort [glob -nocomplain -directory $run */state_out.json]]
        if {![llength $states]} { return {} }
        set f [lindex $states end]
    }
    set fh [open $f]; set t [read $fh]; close $fh
    set m [dict create]
    foreach {- k v} [regexp -all -inline {"([a-zA-Z0-9_:]+)":\s*([-0-9.eE+]+|"[^"]*"|null)} $t] {
        dict set m $k [string trim $v \"]
    }
    return $m
}

# Steps as {name seconds} from each step folder's runtime.txt (HH:MM:SS.mmm).
proc macrep::steps {run} {
    set out {}
    foreach d [lsort -dictionary [glob -nocomplain -directory $run -type d {[0-9]*-*}]] {
        set f [file join $d runtime.txt]
        if {![file exists $f]} continue
        set fh [open $f]; set t [string trim [read $fh]]; close $fh
        if {[regexp {^(\d+):(\d+):([0-9.]+)$} $t -> h m s]} {
            # "08" is not octal here
            scan "$h $m $s" "%d %d %f" h m s
            lappend out [list [file tail $d] [expr {$h*3600 + $m*60 + $s}]]
        }
    }
    return $out
}

# Clean: every sign-off count present and zero.
proc macrep::clean {run} {
    set m [metrics $run]
    foreach k {magic__drc_error__count klayout__drc_error__count design__lvs_error__count route__drc_errors} {
        if {![dict exists $m $k] || [dict get $m $k] ne "0"} { return 0 }
    }
    return 1
}

# The run's constraints, from spec/macro.tsv (S, mac::spec) as the flow wrote
# them into the SDC and the config: the SDC rows, and the corner pairs with
# the worst slacks the run's metrics M report at each corner.
proc macrep::constraints {s m} {
    set t "## Constraints (spec/macro.tsv; its reasons are there)\n\n"
    set rows {}
    dict for {k v} [dict get $s sdc] {
        set u [dict get $s units sdc,$k]
        lappend rows [list $k $v [expr {$u eq "-" ? "" : $u}]]
    }
    append t [md_table {constraint value unit} $rows] "\n"
    set rows {}
    dict for {c p} [dict get $s corners] {
        set ws {}
        foreach k {setup hold} {
            set key timing__${k}__ws__corner:$c
            # not through expr: it would print 0.370 as 0.37
            if {[dict exists $m $key]} { lappend ws [format %.3f [dict get $m $key]] } else { lappend ws "not reported" }
        }
        lappend rows [list $c [dict get $p lib] "[dict get $p process] [dict get $p temp] C [dict get $p vdd] V" [dict get $p rc] {*}$ws]
    }
    append t [md_table {"librelane STA corner" "curmon Liberty" "its operating point" "RC corner" "worst setup slack (ns)" "worst hold slack (ns)"} $rows] "\n"
    return $t
}

proc macrep::report {run wall rc cores load} {
    variable keys
    set m [metrics $run]
    set t "# make macro: curmon as a hard macro in a routed chip\n\n"
    append t "Written by flow/macro.tcl from the librelane run [file tail $run] ([clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]).\n"
    append t "Top: macro/curmon_chip.v (curmon's asynchronous ALARM through a two-flop synchronizer into a sticky register),\n"
    append t "curmon from cells/curmon.lef (in a copy whose supply pins are USE SIGNAL: no power-grid strap can reach them, see flow/macro.tcl; they are routed as wires to chip pins), the GDS Magic writes (make gds) and cells/curmon*.lib; sky130_fd_sc_hd around it.\n\n"
    append t "librelane exit: [expr {$rc ? "non-zero" : 0}]; wall time [format %.1f [expr {$wall/60.0}]] min on $cores core(s) (machine load average $load at the end: a shared machine).\n"
    append t "LVS compares the chip's connectivity with curmon as a black box on both sides (its abstract view); curmon itself is LVS-clean in make signoff.\n\n"
    append t "| figure | value |\n|---|---:|\n"
    foreach {k d} $keys {
        append t "| $d (`$k`) | [expr {[dict exists $m $k] ? [dict get $m $k] : "not reported"}] |\n"
    }
    append t "\nVerdict: [expr {[clean $run] ? "routed, DRC and LVS clean" : "NOT clean (see the counts above and the run folder)"}].\n\n"
    append t [constraints [mac::spec] $m]
    append t "## Step times\n\n| step | s |\n|---|---:|\n"
    set tot 0
    foreach s [steps $run] {
        lassign $s n sec
        append t "| $n | [format %.1f $sec] |\n"
        set tot [expr {$tot + $sec}]
    }
    append t "| total of the steps | [format %.1f $tot] |\n"
    return $t
}
