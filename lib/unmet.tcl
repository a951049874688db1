# The list of figures not yet met (the flow library, lib/): spec/unmet.tsv
# plus every spec row that FAILs in a results folder. spec/unmet.tcl prints
# it, tests/run.tcl ends with it, flow/release.tcl refuses while it is not
# empty. Reads with lib/spec.tcl.
namespace eval unmet {
    variable specdir [file join $::root spec]
    # analysis, attempts, best: "-" for a row not shown out of reach; for
    # one that is (the release gate admits only such a row, flow/release.tcl):
    #   analysis  DOC#Heading: a section of a committed doc showing it
    #   attempts  three or more REF: FIGURE separated by " ; ", REF a commit
    #             or DOC#Heading, FIGURE what that attempt measured
    #   best      the row's best figure so far
    variable fields {id what limit measured why issue analysis attempts best}
    variable nattempts 3
}

# Rows of unmet.tsv: {rows errors}, each row a dict of the fields plus src.
proc unmet::read_file {file} {
    variable fields
    set rows {}; set errors {}
    if {![file readable $file]} { return [list {} [list "cannot read $file"]] }
    set fh [open $file r]; set lines [split [read $fh] \n]; close $fh
    set hdr [lindex $lines 0]
    if {[split $hdr \t] ne $fields} {
        lappend errors "$file:1: header must be the tab-separated fields [join $fields {, }], got '$hdr'"
        return [list {} $errors]
    }
    set n 1
    set seen [dict create]
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != [llength $fields]} {
            lappend errors "$file:$n: expected [llength $fields] tab-separated fields, got [llength $f]"; continue
        }
        set r [dict create src file]
        foreach k $fields v $f {
            set v [string trim $v]
            if {$v eq ""} { lappend errors "$file:$n: field '$k' is empty"; set r ""; break }
            dict set r $k $v
        }
        if {$r eq ""} continue
        if {[dict exists $seen [dict get $r id]]} { lappend errors "$file:$n: duplicate id [dict get $r id]"; continue }
        dict set seen [dict get $r id] 1
        lappend rows $r
    }
    return [list $rows $errors]
}

# Failing spec rows in the results folder: a dict id -> dict with the worst
# figure (value, cond, file, nfail, stale, verdict FAIL or SHORT) and the
# spec's limit; plus the errors met on the way. Any failing figure counts;
# the margin rule (SHORT: inside the limit, short of its margin) is judged at
# the worst figure after R+C extraction (*_post.res) where the row has one,
# else at the worst figure measured. Each kit's results (resdir, and
# resdir/<kit> for the others, lib/kit.tcl) are judged by that kit's spec
# files; a row of another kit than SKY130 is keyed id@kit.
proc unmet::failing {resdir {run ""}} {
    set out [dict create]; set errors {}
    foreach k [kit::names] {
        lassign [failing_kit $k [kit::resdir $resdir $k] $run] o e
        set out [dict merge $out $o]
        lappend errors {*}$e
    }
    return [list $out $errors]
}

proc unmet::failing_kit {k resdir run} {
    variable specdir
    lassign [spec::load_all $specdir $k] spec order errors
    set at [expr {[kit::suffix $k] eq "" ? "" : "@$k"}]
    set worst [dict create]
    foreach f [lsort [glob -nocomplain -directory $resdir *.res]] {
        lassign [spec::results $f] rows errs
        lappend errors {*}$errs
        set stale [expr {$run ne "" && [results::file_run $f] ne $run}]
        set post [string match *_post.res [file tail $f]]
        set fn [expr {$at eq "" ? [file tail $f] : "$k/[file tail $f]"}]
        foreach r $rows {
            lassign $r id cond val n
            if {![dict exists $spec $id]} { lappend errors "$f:$n: id '$id' is not in any spec/*.spec"; continue }
            set m [spec::margin $spec $id $val]
            set key [list $id [expr {$m < 0 ? "fail" : ($post ? "post" : "pre")}]]
            if {[dict exists $worst $key]} {
                set w [dict get $worst $key]
                dict incr w nfail
                if {$m < [dict get $w margin]} {
                    dict set w value $val; dict set w cond $cond; dict set w margin $m
                    dict set w file $fn; dict set w stale $stale
                }
                dict set worst $key $w
            } else {
                set s [dict get $spec $id]
                dict set worst $key [dict create value $val cond $cond margin $m file $fn \
                    stale $stale nfail 1 unit [dict get $s unit] kind [dict get $s kind] \
                    ours [dict get $s ours] desc [dict get $s desc] need [spec::need $spec $id]]
            }
        }
    }
    set out [dict create]
    foreach id $order {
        if {[dict exists $worst [list $id fail]]} {
            dict set out $id$at [dict replace [dict get $worst [list $id fail]] verdict FAIL]
            continue
        }
        set k2 [expr {[dict exists $worst [list $id post]] ? "post" : "pre"}]
        if {![dict exists $worst [list $id $k2]]} continue
        set w [dict get $worst [list $id $k2]]
        set need [dict get $w need]
        if {$need ne "" && [dict get $w margin] < $need - 1e-12} {
            dict set w nfail 1
            dict set out $id$at [dict replace $w verdict SHORT]
        }
    }
    return [list $out $errors]
}

# The whole list: rows of the file, failing rows (merged into the file's row
# of the same id, or added and marked), and error rows. RUN: the id of this
# run (results::run_id); a results file naming another is marked as from an
# earlier run.
proc unmet::collect {file resdir {run ""}} {
    lassign [read_file $file] rows ferrs
    lassign [failing $resdir $run] fails rerrs
    set out {}
    foreach r $rows {
        set id [dict get $r id]
        if {[dict exists $fails $id]} {
            dict set r measured "[dict get $r measured]; now [fmt_fail [dict get $fails $id]]"
            dict unset fails $id
        }
        lappend out $r
    }
    dict for {id w} $fails {
        set op [dict get {max "<= " min ">= " window ""} [dict get $w kind]]
        set lim "$op[dict get $w ours] [dict get $w unit]"
        if {[dict get $w verdict] eq "FAIL"} {
            set why "a spec row FAILs in the results"
        } else {
            set why "inside the limit, short of the margin rule's [format %.4g [dict get $w need]] [dict get $w unit]"
        }
        lappend out [dict create id $id what [dict get $w desc] limit $lim measured [fmt_fail $w] \
            why $why issue - analysis - attempts - best - src "NOT IN spec/unmet.tsv"]
    }
    foreach e $ferrs {
        lappend out [dict create id unmet.tsv what "the list itself" limit readable measured error why $e issue - analysis - attempts - best - src error]
    }
    foreach e $rerrs {
        lappend out [dict create id results what "a results file" limit parsable measured error why $e issue - analysis - attempts - best - src error]
    }
    return $out
}

# Why a row of the list is not shown out of reach: a list of reasons, empty
# when the row names a section of a committed doc as its analysis, at least
# nattempts recorded attempts (each a commit or a doc section, with its
# measured figure) and its best figure. Only a row of unmet.tsv can be.
proc unmet::reach {r} {
    variable nattempts
    if {[dict get $r src] ne "file" || [dict get $r analysis] eq "-"} { return [list "not shown out of reach (no analysis, attempts, best)"] }
    set why {}
    set e [section [dict get $r analysis]]
    if {$e ne ""} { lappend why "analysis: $e" }
    set refs {}
    foreach a [split [string map [list " ; " \x01] [dict get $r attempts]] \x01] {
        set a [string trim $a]
        if {![regexp {^(.+?):\s+(.*\d.*)$} $a -> ref fig]} { lappend why "attempt '$a' is not REF: FIGURE (a figure with a number)"; continue }
        if {$ref in $refs} { lappend why "attempt $ref recorded twice"; continue }
        set e [expr {[string match *#* $ref] ? [section $ref] : [commit $ref]}]
        if {$e ne ""} { lappend why "attempt $e"; continue }
        lappend refs $ref
    }
    if {[llength $refs] < $nattempts} { lappend why "[llength $refs] attempts recorded, $nattempts needed" }
    if {![regexp {\d} [dict get $r best]]} { lappend why "best figure '[dict get $r best]' has no number" }
    return $why
}

# "" when REF (DOC#Heading) is a heading of a doc committed in the
# repository, else what is wrong.
proc unmet::section {ref} {
    if {![regexp {^([^#]+)#(.+)$} $ref -> doc head]} { return "'$ref' is not DOC#Heading" }
    if {[catch {exec git -C $::root ls-files --error-unmatch -- $doc 2>@1}]} { return "$doc is not a committed file" }
    set fh [open [file join $::root $doc]]; set t [read $fh]; close $fh
    foreach line [split $t \n] {
        if {[regexp {^#+\s+(.*?)\s*$} $line -> h] && $h eq $head} { return "" }
    }
    return "$doc has no section '$head'"
}

# "" when REF names a commit of the repository, else what is wrong.
proc unmet::commit {ref} {
    if {![regexp {^[0-9a-f]{7,40}$} $ref]} { return "'$ref' is neither a commit nor DOC#Heading" }
    if {[catch {exec git -C $::root cat-file -e $ref^\{commit\} 2>@1}]} { return "$ref is not a commit of the repository" }
    return ""
}

proc unmet::fmt_fail {w} {
    set s "[dict get $w value] [dict get $w unit] at [dict get $w cond] ([dict get $w file]"
    if {[dict get $w nfail] > 1} { append s ", [dict get $w nfail] failing figures" }
    if {[dict get $w stale]} { append s ", from an earlier run" }
    return "$s)"
}

# One table: a title line, a header and a line per row.
proc unmet::table {rows} {
    set cols {id what limit measured issue why}
    set w [dict create]
    foreach c $cols { dict set w $c [string length $c] }
    foreach r $rows {
        foreach c $cols { dict set w $c [expr {max([dict get $w $c], [string length [dict get $r $c]])}] }
    }
    dict set w why 0
    set fmt [join [lmap c $cols {format "%%-%ds" [dict get $w $c]}] "  "]
    set L {}
    lappend L "Figures not yet met: [llength $rows] (spec/unmet.tsv and failing spec rows in build/results)"
    if {![llength $rows]} { lappend L "  (none)"; return [join $L \n] }
    lappend L [string trimright [format $fmt {*}$cols]]
    foreach r $rows {
        set line [string trimright [format $fmt {*}[lmap c $cols {dict get $r $c}]]]
        if {[dict get $r src] ne "file"} { append line "  \[[dict get $r src]\]" }
        if {[dict get $r src] eq "file" && [dict get $r analysis] ne "-"} {
            set why [reach $r]
            append line [expr {[llength $why] ? "  \[out of reach claimed, not shown: [join $why {; }]\]" : "  \[out of reach: best [dict get $r best]\]"}]
        }
        lappend L $line
    }
    return [join $L \n]
}

