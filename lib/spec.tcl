# The one reader of the specification table (spec/*.spec) and of results
# files (*.res), the judge of a figure against its row, and the writer of
# results files (the flow library, lib/). Formats: spec/README.md.
namespace eval spec {
    # The margin rule (issue 21): a figure passes with margin when it lies
    # inside its limit by at least this share of the limit (a window: of its
    # half-width), at the worst measured condition after R+C extraction. A
    # row may opt out with '-' in its 9th field, for a written reason.
    variable margin_rule 0.10
}
namespace eval results {
    variable rows {}
}

proc spec::split_fields {line} {
    set parts {}
    foreach p [split [string map [list " | " \x01] $line] \x01] { lappend parts [string trim $p] }
    return $parts
}

proc spec::isnum {x} { return [string is double -strict $x] }

# The data lines of a table file (blank and # lines skipped): a list of
# {line_number text fields}.
proc spec::records {file} {
    set out {}
    set fh [open $file r]; set txt [read $fh]; close $fh
    set n 0
    foreach line [split $txt \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        lappend out [list $n $line [split_fields $line]]
    }
    return $out
}

# Returns {spec order errors}: spec is a dict id -> {brief ours unit kind lim},
# errors a list of messages for malformed lines.
proc spec::load {specfile} {
    set spec [dict create]; set order {}; set errors {}
    foreach rec [records $specfile] {
        lassign $rec n line f
        if {[llength $f] ni {8 9}} { lappend errors "$specfile:$n: expected 8 fields (a 9th, the margin, optional), got [llength $f]"; continue }
        lassign $f id desc brief ours unit kind cond reason mrule
        if {$mrule eq ""} { set mrule [format %g [expr {100 * $spec::margin_rule}]]% }
        if {$mrule ne "-" && ![regexp {^[0-9.]+%$} $mrule]} { lappend errors "$specfile:$n: margin '$mrule' is neither N% nor -"; continue }
        switch -- $kind {
            max - min {
                if {![isnum $ours]} { lappend errors "$specfile:$n: our_limit '$ours' is not a number"; continue }
                set lim [list $ours]
            }
            window {
                if {![regexp {^(\S+)\.\.(\S+)$} $ours -> lo hi] || ![isnum $lo] || ![isnum $hi] || $lo > $hi} {
                    lappend errors "$specfile:$n: window limit '$ours' is not lo..hi"; continue
                }
                set lim [list $lo $hi]
            }
            default { lappend errors "$specfile:$n: kind '$kind' is not max, min or window"; continue }
        }
        if {[dict exists $spec $id]} { lappend errors "$specfile:$n: duplicate id $id"; continue }
        dict set spec $id [dict create brief $brief ours $ours unit $unit kind $kind lim $lim desc $desc \
            mrule $mrule cond $cond reason $reason]
        lappend order $id
    }
    return [list $spec $order $errors]
}

# Margin of a figure to our limit (positive = inside).
proc spec::margin {spec id val} {
    set s [dict get $spec $id]
    set lim [dict get $s lim]
    switch -- [dict get $s kind] {
        max    { return [expr {[lindex $lim 0] - $val}] }
        min    { return [expr {$val - [lindex $lim 0]}] }
        window { return [expr {min($val - [lindex $lim 0], [lindex $lim 1] - $val)}] }
    }
}

# The margin a figure of row ID must keep inside its limit (same unit), or
# "" when the row opts out of the margin rule.
proc spec::need {spec id} {
    set s [dict get $spec $id]
    if {[dict get $s mrule] eq "-"} { return "" }
    set f [expr {[string trimright [dict get $s mrule] %] / 100.0}]
    set lim [dict get $s lim]
    if {[dict get $s kind] eq "window"} { return [expr {$f * ([lindex $lim 1] - [lindex $lim 0]) / 2.0}] }
    return [expr {$f * abs([lindex $lim 0])}]
}

# PASS, SHORT (inside the limit, short of the margin) or FAIL.
proc spec::verdict {spec id val} {
    set m [margin $spec $id $val]
    if {$m < 0} { return FAIL }
    set need [need $spec $id]
    if {$need ne "" && $m < $need - 1e-12} { return SHORT }
    return PASS
}

# Every spec/*.spec of a folder that belongs to the kit (default: the kit of
# this run, lib/kit.tcl) merged: {spec order errors}, as spec::load. A file
# NAME<suffix>.spec belongs to the kit of that suffix (curmon_sg13g2.spec:
# ihp-sg13g2), any other to SKY130. A row id defined in two files is an error.
proc spec::files {dir {k ""}} {
    set out {}
    set others {}
    foreach n [kit::names] { if {[kit::suffix $n] ne "" && $n ne [expr {$k eq "" ? [kit::name] : $k}]} { lappend others [kit::suffix $n] } }
    set mine [kit::suffix $k]
    foreach f [lsort [glob -nocomplain -directory $dir *.spec]] {
        set r [file rootname [file tail $f]]
        if {$mine ne "" && ![string match *$mine $r]} continue
        if {$mine eq ""} {
            set skip 0
            foreach s $others { if {[string match *$s $r]} { set skip 1 } }
            if {$skip} continue
        }
        lappend out $f
    }
    return $out
}

proc spec::load_all {dir {k ""}} {
    set spec [dict create]; set order {}; set errors {}
    foreach f [files $dir $k] {
        lassign [load $f] s o e
        lappend errors {*}$e
        foreach id $o {
            if {[dict exists $spec $id]} { lappend errors "$f: id $id is also in another spec file"; continue }
            dict set spec $id [dict get $s $id]
            lappend order $id
        }
    }
    return [list $spec $order $errors]
}

# Read a results file (spec/README.md): {rows errors}, rows a list of
# {id cond value line}, errors a list of messages for unparsable lines.
proc spec::results {file} {
    set rows {}; set errors {}
    foreach rec [records $file] {
        lassign $rec n line f
        if {[llength $f] != 3 || [lindex $f 0] eq "" || [lindex $f 1] eq "" || ![isnum [lindex $f 2]]} {
            lappend errors "$file:$n: unparsable line: $line"; continue
        }
        lappend rows [list {*}$f $n]
    }
    return [list $rows $errors]
}

# ---------------------------------------------------------------- writing
# Record a measured figure: id (a spec row), condition tag, value in the
# row's unit; it is printed and kept until results::write.
proc results::record {id cond value} {
    variable rows
    lappend rows [list $id $cond $value]
    puts [format "  %-18s %-28s %s" $id $cond $value]
}

# Write the recorded figures to build/results/NAME.res (another kit than
# SKY130: build/results/<kit>/NAME.res, lib/kit.tcl) and forget them;
# returns the file. Under a test run (IRC_RUN set by tests/run.tcl) the
# file names its run on a line "# run ID": the list of figures not yet met
# marks a file of another run as from an earlier run (freshness by id, not
# by file times).
proc results::write {name} {
    variable rows
    set d [kit::resdir [bdir results]]
    file mkdir $d
    set f [file join $d $name.res]
    set fh [open $f w]
    puts $fh "# $name: id | condition | value (value in the spec row's unit)"
    if {[results::run_id] ne ""} { puts $fh "# run [results::run_id]" }
    foreach r $rows { puts $fh [join $r { | }] }
    close $fh
    set rows {}
    return $f
}

# The id of this run (IRC_RUN from the environment, "" outside a run).
proc results::run_id {} {
    if {[info exists ::env(IRC_RUN)]} { return [string trim $::env(IRC_RUN)] }
    return ""
}

# The run id a results file names ("# run ID"), "" when it names none.
proc results::file_run {file} {
    set fh [open $file r]
    while {[gets $fh line] >= 0} {
        if {[regexp {^#\s*run\s+(\S+)\s*$} $line -> id]} { close $fh; return $id }
    }
    close $fh
    return ""
}

# Hold results files against the spec (spec/check.tcl, its table on
# stdout); returns the checker's exit code.
proc results::check {files {specfile ""}} {
    set o [expr {$specfile eq "" ? {} : [list -spec $specfile]}]
    return [catch {exec tclsh [file join $::root spec check.tcl] {*}$o {*}$files >@ stdout 2>@ stderr}]
}
