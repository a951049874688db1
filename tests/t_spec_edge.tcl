# Every spec gate fails just past its limit (issue 24). For every row of
# every spec file (both kits), each side of its limit: a figure one step of
# the checker's printed resolution (6 significant digits, %.6g) past the
# limit must FAIL, the limit itself must pass; for a row under the margin
# rule, a figure at the margin boundary must PASS and one step short of it
# must be SHORT. Each figure goes through the three judges that use the
# rows: spec/check.tcl (its verdict and exit code), spec::verdict, and the
# list of figures not yet met (lib/unmet.tcl: a FAIL or SHORT row listed,
# a PASS row not). tests/cases/spec/edge.res holds the same cases for four
# rows written out by hand, so the generator here cannot drift with the
# checker.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]

# One step of %.6g at the size of x: 1e-5 of its leading decade.
proc step {x} { return [expr {10.0 ** (floor(log10(abs($x))) - 5)}] }
proc g6 {x} { return [format %.6g $x] }

# The cases of a row: a list of {value want} with want FAIL, SHORT or PASS
# (the verdict the checker must print). Limits first, margin boundaries next.
proc row_cases {spec id} {
    set s [dict get $spec $id]
    set lim [dict get $s lim]
    set need [spec::need $spec $id]
    set out {}
    # each side: {limit direction-inward}
    switch -- [dict get $s kind] {
        max    { set sides [list [list [lindex $lim 0] -1]] }
        min    { set sides [list [list [lindex $lim 0] 1]] }
        window { set sides [list [list [lindex $lim 0] 1] [list [lindex $lim 1] -1]] }
    }
    foreach side $sides {
        lassign $side l in
        set st [step $l]
        set atlim [expr {$need eq "" ? "PASS" : "SHORT"}]
        lappend out [list [g6 [expr {$l - $in * $st}]] FAIL] [list [g6 $l] $atlim]
        if {$need ne ""} {
            set b [expr {$l + $in * $need}]
            set sb [step $b]
            lappend out [list [g6 $b] PASS] [list [g6 [expr {$b - $in * $sb}]] SHORT]
        }
    }
    return $out
}

proc checker {specfile res} {
    set rc [catch {exec tclsh [file join $::root spec check.tcl] -spec $specfile $res 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    return [list $rc $out]
}

set w [bdir test spec_edge]
set ncase 0
foreach specfile [glob -directory [file join $::root spec] *.spec] {
    set tag [file rootname [file tail $specfile]]
    lassign [spec::load $specfile] spec order errs
    check edge_${tag}_loads [expr {![llength $errs]}] $errs
    foreach id $order {
        set n 0
        foreach c [row_cases $spec $id] {
            lassign $c v want
            incr n; incr ncase
            set name edge_${tag}_${id}_$n
            # the judge in the library
            set got [spec::verdict $spec $id $v]
            check ${name}_verdict [expr {$got eq $want}] "$id at $v: spec::verdict $got, want $want"
            # the checker: one results file a case
            set res [file join $w $tag.$id.$n.res]
            set fh [open $res w]; puts $fh "$id | edge_case | $v"; close $fh
            lassign [checker $specfile $res] rc out
            set line [lsearch -inline -regexp [split $out \n] "^$id\\s+edge_case\\s"]
            set wrc [expr {$want eq "FAIL" ? 1 : 0}]
            check ${name}_checker [expr {$rc == $wrc && [lindex $line end] eq $want}] \
                "$id at $v: checker exit $rc, line '$line', want $want"
            # the list of figures not yet met (this kit's rows only: one folder a case)
            set d [file join $w list $tag.$id.$n]
            file delete -force $d
            set k [expr {$tag eq "curmon" ? "sky130A" : "ihp-sg13g2"}]
            set rd [kit::resdir $d $k]
            file mkdir $rd
            file copy $res [file join $rd edge_post.res]
            lassign [unmet::failing $d] fails ferr
            set key [expr {$k eq "sky130A" ? $id : "$id@$k"}]
            set listed [expr {[dict exists $fails $key] ? [dict get $fails $key verdict] : "PASS"}]
            check ${name}_unmet [expr {$listed eq $want && ![llength $ferr]}] \
                "$id at $v: unmet list says $listed, want $want ($ferr)"
        }
    }
}
check edge_cases_counted [expr {$ncase >= 80}] "$ncase cases"

# the hand-written cases (tests/cases/spec/edge.res): each line's comment
# names the verdict the checker must print
set f [file join $::root tests cases spec edge.res]
lassign [checker [file join $::root spec curmon.spec] $f] rc out
set fh [open $f]; set lines [split [read $fh] \n]; close $fh
set nhand 0
foreach l $lines {
    if {![regexp {^(\w+) \| (\S+) \| (\S+)\s*$} $l -> id cond v]} continue
    regexp {_(FAIL|SHORT|PASS)$} $cond -> want
    incr nhand
    set line [lsearch -inline -regexp [split $out \n] "^$id\\s+$cond\\s"]
    check edge_hand_${cond} [expr {[lindex $line end] eq $want}] "'$line', want $want"
}
check edge_hand_count [expr {$nhand == 20}] "$nhand cases in edge.res"
check edge_hand_exit_fail [expr {$rc == 1}] $out
tdone
