# Shared by the tclsh drivers in flow/ and bench/: environment checks,
# build folders, running Magic in batch.

proc fail {code msg} {
    puts stderr "ERROR: $msg"
    exit $code
}

# A missing tool or PDK_ROOT is an error, never a pass.
proc check_env {{tools {magic netgen xschem ngspice}}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail 2 "PDK_ROOT is not set (it must point at the folder holding sky130A)"
    }
    if {![file isdirectory $::env(PDK_ROOT)/sky130A/libs.tech]} {
        fail 2 "PDK_ROOT=$::env(PDK_ROOT) holds no sky130A/libs.tech"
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

# Run shell commands in parallel, at most PAR at a time. jobs: list of
# {name command log}. Returns a dict name -> {exit_code seconds summary},
# summary being the log's "SUMMARY:" line (the spec checker's), if any.
# onDone, if given, is called with name, exit code, seconds and summary as
# each job ends.
proc run_parallel {jobs par {onDone ""}} {
    set queue $jobs
    set running [dict create]
    set done [dict create]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $par} {
            lassign [lindex $queue 0] name cmd log
            set queue [lrange $queue 1 end]
            file delete -force $log.rc
            exec sh -c "$cmd > $log 2>&1; echo \$? > $log.rc" &
            dict set running $name [list $log [clock milliseconds]]
        }
        after 200
        dict for {name v} $running {
            lassign $v log t0
            if {![file exists $log.rc] || [file size $log.rc] == 0} continue
            set fh [open $log.rc]; set rc [string trim [read $fh]]; close $fh
            file delete $log.rc
            set fh [open $log]; set txt [read $fh]; close $fh
            set summary ""
            regexp -line {^SUMMARY:.*$} $txt summary
            set sec [expr {([clock milliseconds] - $t0) / 1000.0}]
            dict set done $name [list $rc $sec $summary]
            dict unset running $name
            if {$onDone ne ""} { {*}$onDone $name $rc $sec $summary }
        }
    }
    return $done
}

# The benches: files bench/NAME.tcl that define run_NAME (lib, plot and
# yield helpers do not). post: only those that take the netlist switch.
proc bench_names {{post 0}} {
    set names {}
    foreach f [lsort [glob -directory [file join $::root bench] *.tcl]] {
        set n [file rootname [file tail $f]]
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp "\nproc run_$n " $t]} continue
        if {$post && !([string match *curmon_lib* $t] || [string match *IRC_NETLIST* $t])} continue
        lappend names $n
    }
    return $names
}
