# Shared by every bench (tclsh): run ngspice in batch on the kit's combined
# library, collect measured figures, write them in the results format
# (spec/README.md): build/results/<bench>.res, lines "id | condition | value".

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root flow tools.tcl]
lappend auto_path [file join $::root tcl]

namespace eval bench {
    variable results {}
}

proc bench::modellib {} {
    return $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
}

# A run folder with the kit's spinit as .spiceinit (needed for nf > 1),
# plus num_threads=1: the benches run one ngspice per core, and ngspice's
# OpenMP device loop then oversubscribes the cores and spins at its barriers.
# Measured: four SET decks on 2 cores, 109 s with the default, 10.9 s with
# one thread, identical figures.
proc bench::rundir {name} {
    # the post-layout form (IRC_NETLIST set) runs in a folder of its own, so
    # it can run beside the schematic form
    if {[info exists ::env(IRC_NETLIST)] && $::env(IRC_NETLIST) ne ""} { append name _post }
    set d [bdir bench $name]
    bench::spiceinit $d
    return $d
}
proc bench::spiceinit {dir} {
    set fh [open $::env(PDK_ROOT)/sky130A/libs.tech/combined/spinit]; set t [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts -nonewline $fh $t
    puts $fh "\n* one thread per ngspice: the flows run one ngspice per core\nset num_threads=1"
    close $fh
}

# Run ngspice -b on deck text in dir; returns the log text. A deck that fails
# to simulate raises an error naming the log.
proc bench::ngspice {dir tag deck} {
    set cir [file join $dir $tag.cir]
    set log [file join $dir $tag.log]
    set fh [open $cir w]; puts $fh $deck; close $fh
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $cir >& $log} err]
    cd $here
    set fh [open $log]; set txt [read $fh]; close $fh
    if {[regexp -line {^(.*(simulation\(s\) aborted|Error on line|fatal error|Fatal).*)$} $txt -> line]} {
        error "ngspice $tag failed: $line (see $log)"
    }
    return $txt
}

# Run several decks at once (one ngspice process each, up to nproc); returns
# a dict tag -> log text.
proc bench::ngspice_par {dir decks} {
    set n [nproc]
    set out [dict create]
    set tags [dict keys $decks]
    while {[llength $tags]} {
        set batch [lrange $tags 0 [expr {$n - 1}]]
        set tags [lrange $tags $n end]
        set pids {}
        foreach t $batch {
            set cir [file join $dir $t.cir]
            set fh [open $cir w]; puts $fh [dict get $decks $t]; close $fh
            set here [pwd]; cd $dir
            lappend pids [exec sh -c "ngspice -b $t.cir > $t.log 2>&1" &]
            cd $here
        }
        # wait in Tcl: a finished child stays a zombie (kill -0 succeeds)
        # until Tcl reaps it, so poll its state in /proc instead
        foreach p $pids {
            while {![catch {open /proc/$p/stat} fh]} {
                set st [lindex [split [read $fh] " "] 2]; close $fh
                if {$st eq "Z"} { break }
                after 100
            }
        }
        foreach t $batch {
            set fh [open [file join $dir $t.log]]; set txt [read $fh]; close $fh
            if {[regexp -line {^(.*(simulation\(s\) aborted|Error on line|fatal error|Fatal).*)$} $txt -> line]} {
                error "ngspice $t failed: $line (see $dir/$t.log)"
            }
            dict set out $t $txt
        }
    }
    return $out
}

proc bench::nproc {} {
    # nproc honours OMP_NUM_THREADS (set to 1 for ngspice): ask without it;
    # it still honours the CPU affinity (taskset)
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} n]} { return 2 }
    return $n
}

# Lines "NAME = value" printed by .control 'echo' or 'print' -> dict.
proc bench::grab {txt} {
    set d [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} {
            dict set d [string tolower $k] $v
        }
    }
    return $d
}

# Record a measured figure: id (a spec row), condition tag, value in the row's unit.
proc bench::result {id cond value} {
    variable results
    lappend results [list $id $cond $value]
    puts [format "  %-18s %-28s %s" $id $cond $value]
}

proc bench::write_results {name} {
    variable results
    set f [file join [bdir results] $name.res]
    set fh [open $f w]
    puts $fh "# $name: id | condition | value (value in the spec row's unit)"
    foreach r $results { puts $fh [join $r { | }] }
    close $fh
    set results {}
    return $f
}

# Hold a results file against the spec; returns the checker's exit code.
proc bench::check {files} {
    set rc [catch {exec tclsh [file join $::root spec check.tcl] {*}$files >@ stdout 2>@ stderr}]
    return $rc
}
