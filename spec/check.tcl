#!/usr/bin/env tclsh
# check.tcl -- hold measured figures against the specification table
#
#   tclsh spec/check.tcl ?-spec spec/curmon.spec? ?-require id1,id2,...? results.res ...
#
# Formats: spec/README.md.  Exit 0 when every figure passes; 1 on any FAIL,
# unparsable line, unknown id or missing required figure; 2 on usage errors.

proc usage {} {
    puts stderr "usage: tclsh spec/check.tcl ?-spec FILE? ?-require id1,id2,...? results.res ..."
    exit 2
}

proc split_fields {line} {
    set parts {}
    foreach p [split [string map [list " | " \x01] $line] \x01] { lappend parts [string trim $p] }
    return $parts
}

proc isnum {x} { return [string is double -strict $x] }

set specfile [file join [file dirname [file normalize [info script]]] curmon.spec]
set require {}
set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -spec    { incr i; if {$i >= [llength $argv]} usage; set specfile [lindex $argv $i] }
        -require { incr i; if {$i >= [llength $argv]} usage
                   foreach r [split [lindex $argv $i] ,] { if {[string trim $r] ne ""} { lappend require [string trim $r] } } }
        default  { if {[string match -* $a]} usage; lappend files $a }
    }
}
if {![file readable $specfile]} { puts stderr "ERROR: cannot read spec $specfile"; exit 2 }

set errors 0
# ---- spec
set spec [dict create]
set order {}
set fh [open $specfile r]; set n 0
foreach line [split [read $fh] \n] {
    incr n
    set t [string trim $line]
    if {$t eq "" || [string index $t 0] eq "#"} continue
    set f [split_fields $line]
    if {[llength $f] != 8} { puts "ERROR: $specfile:$n: expected 8 fields, got [llength $f]"; incr errors; continue }
    lassign $f id desc brief ours unit kind cond reason
    switch -- $kind {
        max - min {
            if {![isnum $ours]} { puts "ERROR: $specfile:$n: our_limit '$ours' is not a number"; incr errors; continue }
            set lim [list $ours]
        }
        window {
            if {![regexp {^(\S+)\.\.(\S+)$} $ours -> lo hi] || ![isnum $lo] || ![isnum $hi] || $lo > $hi} {
                puts "ERROR: $specfile:$n: window limit '$ours' is not lo..hi"; incr errors; continue
            }
            set lim [list $lo $hi]
        }
        default { puts "ERROR: $specfile:$n: kind '$kind' is not max, min or window"; incr errors; continue }
    }
    if {[dict exists $spec $id]} { puts "ERROR: $specfile:$n: duplicate id $id"; incr errors; continue }
    dict set spec $id [dict create brief $brief ours $ours unit $unit kind $kind lim $lim]
    lappend order $id
}
close $fh

# ---- results
set seen [dict create]
set npass 0; set nfail 0
puts [format "%-17s %-28s %-11s %-11s %12s %12s %-6s %s" id condition brief ours measured margin unit verdict]
foreach file $files {
    if {![file readable $file]} { puts "ERROR: cannot read results file $file"; incr errors; continue }
    set fh [open $file r]; set n 0
    foreach line [split [read $fh] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        set f [split_fields $line]
        if {[llength $f] != 3 || [lindex $f 0] eq "" || [lindex $f 1] eq "" || ![isnum [lindex $f 2]]} {
            puts "ERROR: $file:$n: unparsable line: $line"; incr errors; continue
        }
        lassign $f id cond val
        if {![dict exists $spec $id]} { puts "ERROR: $file:$n: id '$id' is not in the spec"; incr errors; continue }
        set s [dict get $spec $id]
        set lim [dict get $s lim]
        switch -- [dict get $s kind] {
            max    { set margin [expr {[lindex $lim 0] - $val}] }
            min    { set margin [expr {$val - [lindex $lim 0]}] }
            window { set margin [expr {min($val - [lindex $lim 0], [lindex $lim 1] - $val)}] }
        }
        set ok [expr {$margin >= 0}]
        if {$ok} { incr npass; set v PASS } else { incr nfail; set v FAIL }
        dict incr seen $id
        puts [format "%-17s %-28s %-11s %-11s %12.6g %12.6g %-6s %s" $id $cond [dict get $s brief] [dict get $s ours] $val $margin [dict get $s unit] $v]
    }
    close $fh
}
set nmiss 0
foreach r $require {
    if {![dict exists $spec $r]} { puts "ERROR: required id '$r' is not in the spec"; incr errors; continue }
    if {![dict exists $seen $r]} { puts "MISSING $r: no figure in the results"; incr nmiss }
}
puts "SUMMARY: $npass pass, $nfail fail, $nmiss missing, $errors errors"
if {$nfail || $nmiss || $errors} { exit 1 }
exit 0
