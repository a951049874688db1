# The environment of every tclsh driver: the tool and PDK checks, the build
# folders, the core count and Magic in batch (the flow library, lib/).

proc fail {code msg} {
    puts stderr "ERROR: $msg"
    exit $code
}

# A missing tool or PDK_ROOT is an error, never a pass.
proc check_env {{tools {magic netgen xschem ngspice}}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail 2 "PDK_ROOT is not set (it must point at the folder holding sky130A)"
    }
    # the kit of this run (PDK=..., lib/kit.tcl); an unknown PDK is named
    if {[catch {kit::get probe} probe]} { fail 2 $probe }
    if {![file isdirectory [file join $::env(PDK_ROOT) {*}$probe]]} {
        fail 2 "PDK_ROOT=$::env(PDK_ROOT) holds no [join $probe /]"
    }
    foreach t $tools {
        if {[auto_execok $t] eq ""} { fail 2 "required tool '$t' not found on PATH" }
    }
}

proc build_root {} {
    if {[info exists ::env(BUILD)] && $::env(BUILD) ne ""} { return [file normalize $::env(BUILD)] }
    return [file join $::root build]
}

proc bdir {args} {
    set d [file join [build_root] {*}$args]
    file mkdir $d
    return $d
}

# Cores this process may use. nproc honours OMP_NUM_THREADS (set to 1 for
# ngspice), so ask without it; it still honours the CPU affinity (taskset).
proc nproc {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n]} { return 2 }
    return $n
}

proc magicrc {} {
    return $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
}

# Run a Magic batch script with extra environment; returns Magic's exit code.
proc run_magic {script envpairs log} {
    set kv [list TCLLIBPATH=[file join $::root tcl]]
    foreach {k v} $envpairs { lappend kv $k=$v }
    set rc [catch {exec env {*}$kv magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null >& $log} err opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        return 2
    }
    return 0
}

# flow/pex_params.tcl, the post-layout netlist's settings (read once).
proc pex_params {} {
    if {![info exists ::pex_params_cache]} {
        set ::pex_params_cache [source [file join $::root flow pex_params.tcl]]
    }
    return $::pex_params_cache
}

# The post-layout form the benches simulate: "reduced" (CELL.red.spice,
# lib/pexred.tcl; the default) or "full" (the R+C extraction as it is), from
# PEX=full|1 (make bench/yield PEX=...).
proc pex_form {} {
    if {[info exists ::env(PEX)] && $::env(PEX) eq "full"} { return full }
    return reduced
}

# The R+C netlist of CELL in the post-layout form (flow/signoff.tcl pex
# writes both; extracted here when missing).
proc pex_netlist {cell {form ""}} {
    if {$form eq ""} { set form [pex_form] }
    set ext [file join [build_root] ext pex $cell]
    set f [file join $ext $cell.[expr {$form eq "full" ? "pex" : "red"}].spice]
    if {![file exists $f]} {
        if {[catch {exec tclsh [file join $::root flow signoff.tcl] pex $cell [file join $::root cells] 2>@1} out]} {
            fail 2 "R+C extraction of $cell failed: $out"
        }
    }
    if {![file exists $f]} { fail 2 "no post-layout netlist $f" }
    return $f
}

# The text of a file.
proc read_text {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

# The package (tcl/irradcell) in this interpreter: its argument parser and
# circuit data serve the drivers too.
proc need_package {} {
    if {[lsearch -exact $::auto_path [file join $::root tcl]] < 0} { lappend ::auto_path [file join $::root tcl] }
    package require irradcell
}

# A markdown table: the header row, its rule, one row per list in ROWS (the
# generated docs' one table writer).
proc md_table {header rows} {
    set t "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach r $rows { append t "| [join $r { | }] |\n" }
    return $t
}
