# ngs.tcl -- helpers to run ngspice in batch from Tcl (irradcell hand analysis)
#
# A "job" is a deck text plus a name.  Jobs run in their own directory under
# build/analysis/run/<name>/ (with a .spiceinit copied from the kit's spinit),
# several at a time.  Decks report scalar results with `echo "R key1 key2 .. value"`
# lines on stdout; ngs::results parses those into a list of {keys value}.

namespace eval ngs {
    variable root   ""      ;# repo root
    variable build  ""      ;# build/analysis
    variable lib    ""      ;# combined sky130.lib.spice
    variable spinit ""
    variable maxjobs 8
    variable running
    variable out
}

proc ngs::init {root} {
    variable lib; variable spinit; variable build
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        puts stderr "ERROR: PDK_ROOT is not set (expected e.g. /opt/pdk with sky130A under it)"
        exit 2
    }
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lib    [file join $tech sky130.lib.spice]
    set spinit [file join $tech spinit]
    foreach f [list $lib $spinit] {
        if {![file readable $f]} {
            puts stderr "ERROR: $f not readable (check PDK_ROOT=$::env(PDK_ROOT))"
            exit 2
        }
    }
    if {[catch {exec sh -c {command -v ngspice}}]} {
        puts stderr "ERROR: ngspice not found in PATH"; exit 2
    }
    set ngs::root $root
    set build [file join $root build analysis]
    file mkdir [file join $build run]
}

# deck header: .lib section + options
proc ngs::header {section {title "irradcell analysis"}} {
    variable lib
    return "* $title\n.lib $lib $section\n.option numdgt=8\n"
}

# Run a list of {name deck} pairs in parallel; returns dict name -> stdout text.
proc ngs::run_all {jobs} {
    variable build; variable spinit; variable maxjobs
    variable running; variable out
    array unset running; array unset out
    set queue $jobs
    set t0 [clock milliseconds]
    # development aid: IRC_ANALYSIS_REUSE=1 re-reads the previous logs instead
    # of running ngspice again
    if {[info exists ::env(IRC_ANALYSIS_REUSE)] && $::env(IRC_ANALYSIS_REUSE)} {
        set res [dict create]
        foreach job $jobs {
            set fh [open [file join $build run [lindex $job 0] log.txt] r]
            dict set res [lindex $job 0] [read $fh]; close $fh
        }
        puts "  ngspice: reused [llength $jobs] logs (IRC_ANALYSIS_REUSE)"
        return $res
    }
    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < $maxjobs} {
            lassign [lindex $queue 0] name deck
            set queue [lrange $queue 1 end]
            set dir [file join $build run $name]
            file mkdir $dir
            file copy -force $spinit [file join $dir .spiceinit]
            # one thread per ngspice (see bench::spiceinit in bench/lib.tcl)
            set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
            set fh [open [file join $dir deck.sp] w]; puts $fh $deck; close $fh
            set cwd [pwd]; cd $dir
            set p [open "|ngspice -b deck.sp 2>@1" r]
            cd $cwd
            fconfigure $p -blocking 0
            set running($name) $p
            set out($name) ""
            set ::ngs::start($name) [clock milliseconds]
            fileevent $p readable [list ngs::_read $name $p]
        }
        vwait ngs::tick
    }
    set res [dict create]
    foreach {job} $jobs {
        set name [lindex $job 0]
        dict set res $name $out($name)
        set fh [open [file join $build run $name log.txt] w]; puts $fh $out($name); close $fh
    }
    set slow {}
    foreach job $jobs { lappend slow [list [lindex $job 0] $::ngs::elapsed([lindex $job 0])] }
    set slow [lrange [lsort -real -decreasing -index 1 $slow] 0 3]
    puts "  slowest decks: [join [lmap s $slow {format {%s %.1fs} {*}$s}] {, }]"
    puts [format "  ngspice: %d decks in %.1f s" [llength $jobs] [expr {([clock milliseconds]-$t0)/1000.0}]]
    return $res
}

proc ngs::_read {name p} {
    variable running; variable out
    append out($name) [read $p]
    if {[eof $p]} {
        fconfigure $p -blocking 1
        if {[catch {close $p} err]} {
            append out($name) "\n#NGSPICE-EXIT-ERROR $err\n"
        }
        unset running($name)
        set ::ngs::elapsed($name) [expr {([clock milliseconds]-$::ngs::start($name))/1000.0}]
        set ::ngs::tick 1
    }
}

# parse "R k1 k2 ... value" lines; returns list of {keys value}.  Fails loudly
# on ngspice errors.
proc ngs::results {name text} {
    set r {}
    foreach line [split $text \n] {
        if {[regexp {^R (.*) (\S+)$} $line -> keys val]} {
            if {![string is double -strict $val]} { continue }
            lappend r [list $keys $val]
        }
    }
    if {[llength $r] == 0 || [string match "*#NGSPICE-EXIT-ERROR*" $text]} {
        set log [file join $ngs::build run $name log.txt]
        puts stderr "ERROR: ngspice job $name produced no results (see $log)"
        puts stderr [join [lrange [split $text \n] end-30 end] \n]
        exit 3
    }
    return $r
}

# results -> dict keyed by the key string
proc ngs::rdict {name text} {
    set d [dict create]
    foreach kv [ngs::results $name $text] { dict set d [lindex $kv 0] [lindex $kv 1] }
    return $d
}

# read a wrdata file written with wr_singlescale + wr_vecnames: returns
# {header rows}
proc ngs::wrdata {file} {
    set fh [open $file r]; set txt [read $fh]; close $fh
    set lines [split [string trim $txt] \n]
    set hdr [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] == [llength $hdr]} { lappend rows $f }
    }
    return [list $hdr $rows]
}

proc ngs::fmt {v {d 3}} { return [format "%.${d}g" $v] }
