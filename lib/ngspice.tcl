# The one ngspice runner of the flow library: the kit's model library, the
# one .spiceinit writer, decks run in batch on the job pool (lib/pool.tcl)
# with one error pattern, and the readers of what ngspice prints and writes.

namespace eval spice {
    # a log line matching this means the deck did not simulate: an aborted
    # analysis, and what ngspice-45 prints when it will not read the
    # netlist (measured: an instance line with extra words, "Too many
    # parameters for subcircuit type ..." then "Simulation interrupted due
    # to error!"; an unknown model; a missing include file). A failed
    # 'meas' ("Error: measure ...") is not here: the bench that needs the
    # figure names it missing.
    variable error_pattern {^(.*(simulation\(s\) aborted|Error on line|fatal error|Fatal|Simulation interrupted due to error|Too many parameters|incomplete or empty netlist|unknown subckt|Could not find include file).*)$}
    variable defaults [dict create dir "" each 0 par "" check 1 onDone ""]
}

# The kit's folder of combined SKY130 models (SKY130 only).
proc spice::techdir {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# The model library of the kit of this run (lib/kit.tcl, PDK=...).
proc spice::modellib {} {
    return [kit::path models]
}

# The library line of a neutral section (tt, ss_mm, ...) in the kit of this run.
proc spice::libline {section} {
    return [kit::libline $section]
}

# The .spiceinit of every run folder: the kit's own (SKY130's spinit is
# needed for nf > 1; SG13G2's loads the PSP OSDI models), plus
# num_threads=1: the flows run one ngspice per core, and ngspice's OpenMP
# device loop then oversubscribes the cores and spins at its barriers.
# Measured: four SET decks on 2 cores, 109 s with the default, 10.9 s with
# one thread, identical figures.
proc spice::spiceinit {dir} {
    kit::spiceinit $dir
}

# The first line of a log that says the deck did not simulate, or "".
proc spice::error_line {txt} {
    variable error_pattern
    if {[regexp -line $error_pattern $txt -> line]} { return $line }
    return ""
}

# Run decks (dict tag -> deck text), each as TAG.cir with its log TAG.log.
# opts (dict, defaults in spice::defaults):
#   dir    the run folder (required); it gets the .spiceinit
#   each   1: every deck in a folder of its own, DIR/TAG (decks that write
#          files under the same names)
#   par    decks at a time (default: the cores this process may use)
#   check  1: a log matching the error pattern is an error naming it
#   onDone command prefix the pool calls as each deck ends (lib/pool.tcl)
# Returns a dict tag -> {log TEXT rc EXIT sec SECONDS}.
proc spice::jobs {decks {opts {}}} {
    variable defaults
    set o [dict merge $defaults $opts]
    set dir [dict get $o dir]
    if {$dir eq ""} { error "spice::jobs: opts has no dir (the run folder)" }
    set jobs {}
    set inited {}
    dict for {tag deck} $decks {
        set d [expr {[dict get $o each] ? [file join $dir $tag] : $dir}]
        if {$d ni $inited} { file mkdir $d; spiceinit $d; lappend inited $d }
        set fh [open [file join $d $tag.cir] w]; puts $fh $deck; close $fh
        lappend jobs [list $tag "cd [pool::shq $d] && ngspice -b [pool::shq $tag.cir]" [file join $d $tag.log]]
    }
    set done [pool::run $jobs [dict create par [dict get $o par] onDone [dict get $o onDone]]]
    set out [dict create]
    foreach j $jobs {
        lassign $j tag - log
        set fh [open $log]; set txt [read $fh]; close $fh
        set line [error_line $txt]
        if {[dict get $o check] && $line ne ""} { error "ngspice $tag failed: $line (see $log)" }
        lassign [dict get $done $tag] rc sec
        dict set out $tag [dict create log $txt rc $rc sec $sec]
    }
    return $out
}

# As spice::jobs, the logs only: dict tag -> log text.
proc spice::run {decks {opts {}}} {
    set out [dict create]
    dict for {tag r} [jobs $decks $opts] { dict set out $tag [dict get $r log] }
    return $out
}

# A .control loop over the seeded Monte Carlo runs first .. first+n-1:
# seed seed0 + run, setseed and mc_source before BODY (which sees run).
proc spice::mc_loop {first n seed0 body} {
    set c "let run = $first\ndowhile run < [expr {$first + $n}]\n  let seed = $seed0 + run\n  setseed \$&seed\n  mc_source\n"
    return "$c$body  let run = run + 1\nend\n"
}

# Lines "R key ... value" that decks echo: a list of {key value}, key the
# words between R and the last word.
proc spice::rlines {txt} {
    set out {}
    foreach line [split $txt \n] {
        set line [string trim $line "\x00 \t\r"]
        if {[regexp {^R\s+(.*\S)\s+(\S+)$} $line -> k v]} { lappend out [list $k $v] }
    }
    return $out
}

# Lines "NAME = value" printed by .control 'echo' or 'print' -> dict.
proc spice::grab {txt} {
    set d [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} {
            dict set d [string tolower $k] $v
        }
    }
    return $d
}

# A wrdata file (wr_singlescale): {header rows}. header: the vector names
# when written with wr_vecnames, else {}; rows: the lines of numbers (with a
# header, only those with one number per name).
proc spice::wrdata {file} {
    set fh [open $file r]; set txt [read $fh]; close $fh
    set lines [split [string trim $txt] \n]
    set hdr {}
    set first [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $first] && ![string is double -strict [lindex $first 0]]} {
        set hdr $first
        set lines [lrange $lines 1 end]
    }
    set rows {}
    foreach l $lines {
        set f [regexp -all -inline {\S+} $l]
        if {![llength $f] || ![string is double -strict [lindex $f 0]]} continue
        if {[llength $hdr] && [llength $f] != [llength $hdr]} continue
        lappend rows $f
    }
    return [list $hdr $rows]
}

# Columns of a wrdata file: a list of lists, one per column.
proc spice::columns {file} {
    lassign [wrdata $file] hdr rows
    set cols {}
    foreach r $rows {
        for {set i 0} {$i < [llength $r]} {incr i} { lappend c($i) [lindex $r $i] }
    }
    foreach i [lsort -integer [array names c]] { lappend cols $c($i) }
    return $cols
}

# The lines of a SPICE file with continuation lines (+ ...) joined to the
# line they continue, as ngspice reads them: across comment and blank lines
# (the one reader of netlist text for the benches and the post-layout
# reduction; comments and blank lines are kept).
proc spice::join_lines {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set out {}
    set last -1
    foreach l [split $txt \n] {
        set l [string trimright $l "\r"]
        if {[string match {+*} $l] && $last >= 0} {
            lset out $last "[lindex $out $last] [string range $l 1 end]"
            continue
        }
        set t [string trim $l]
        if {$t ne "" && ![string match {\**} $t]} { set last [llength $out] }
        lappend out $l
    }
    return $out
}
