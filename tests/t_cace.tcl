# CACE runs our datasheets headless on the schematic and its figures agree with
# our own benches' within the tolerance stated per row in flow/cace_compare.tcl,
# condition by condition: mir4's three rows (ratio_err_typ, ratio_err_mc,
# compliance_shift) and curmon's CI form (trip_threshold, pass_drop and
# trip_delay at one condition each, flow/cace_yaml.tcl -form ci). The datasheets
# are what flow/cace_yaml.tcl writes from the spec and benches. A missing CACE or
# venv is a FAIL (make test installs it with make cace-venv). The full run is
# make cace. At most 2 cores (-jobs 2): CACE's curmon part takes 10..21 s, plus
# about 35 s for our trip, drop and delay when this run's t_benches wrote none.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
set cace [file join [build_root] venv-cace bin cace]
set ok [expr {[file executable $cace] && ![catch {exec $cace --version} ver]}]
check cace_installed $ok "no working CACE at $cace (make cace-venv)"
if {!$ok} { tdone }
check cace_version [string match *2.13.0* $ver] "CACE --version said: $ver"
set jobs [expr {min(2, [nproc])}]
# the datasheets and the generated templates are those the generator writes now
set rc [catch {exec tclsh [file join $::root flow cace_yaml.tcl] -check 1 2>@1} out]
check cace_yaml_current [expr {!$rc}] $out

# Our side: build/results/B.res of this run (tests/t_benches.tcl runs before
# this test in make test and writes them under the same IRC_RUN), else the
# bench is run here, so the test stands alone.
proc our_bench {b} {
    set f [file join [build_root] results $b.res]
    set run [results::run_id]
    if {$run ne "" && [file exists $f] && [results::file_run $f] eq $run} {
        check bench_$b 1
        return 0
    }
    set t0 [clock seconds]
    set rc [catch {exec env PEX= make -C $::root --no-print-directory bench B=$b 2>@1} out]
    check bench_$b [expr {!$rc}] [string range $out end-300 end]
    return [expr {[clock seconds] - $t0}]
}

# CACE's rows of a design against ours: one check a compared row; returns
# the rows compared, per parameter.
proc agree_rows {design form} {
    set seen [dict create]
    foreach r [cmp::rows $design schematic $form] {
        lassign $r p k v o d l a
        if {$a eq "-"} continue
        dict incr seen $p
        puts [format "  %-16s %-16s CACE %-10.6g ours %-10.6g diff %+.4g tolerance %.3g" $p $k $v $o $d $l]
        check "agree $design $p $k" [expr {$a eq "yes"}] "CACE $v ours $o diff $d tolerance $l"
    }
    return $seen
}

# A copy of results files B.res with each figure v replaced by [apply $f v
# lo hi] (lo, hi: the file's smallest and largest figure of that row); returns
# {flagged compared} of CACE's rows against the copy.
proc planted {design form benches f} {
    set plant [bdir test cace_plant]
    file delete {*}[glob -nocomplain -directory $plant *.res]
    foreach b $benches {
        set fh [open [file join [build_root] results $b.res]]; set t [read $fh]; close $fh
        set lo [dict create]; set hi [dict create]
        foreach l [split $t \n] {
            if {![regexp {^(\w+) \| .* \| ([-0-9.eE+]+)\s*$} $l -> id v]} continue
            if {![dict exists $lo $id] || $v < [dict get $lo $id]} { dict set lo $id $v }
            if {![dict exists $hi $id] || $v > [dict get $hi $id]} { dict set hi $id $v }
        }
        set out {}
        foreach l [split $t \n] {
            if {[regexp {^((\w+) \| .* \| )([-0-9.eE+]+)\s*$} $l -> h id v]} {
                set l "$h[apply $f $v [dict get $lo $id] [dict get $hi $id]]"
            }
            lappend out $l
        }
        set fh [open [file join $plant $b.res] w]; puts $fh [join $out \n]; close $fh
    }
    set cmp::resdir $plant
    set bad 0; set n 0
    foreach r [cmp::rows $design schematic $form] { if {[lindex $r 6] ne "-"} { incr n; if {[lindex $r 6] eq "NO"} { incr bad } } }
    unset cmp::resdir
    return [list $bad $n]
}

foreach b {ratio compliance} { our_bench $b }
# CACE's side: the three mir4 rows on the schematic
set rc [catch {exec tclsh [file join $::root flow cace.tcl] -design mir4 -source schematic -jobs $jobs -p "ratio_err_typ ratio_err_mc compliance_shift" 2>@1} out]
check cace_mir4_pass [expr {!$rc}] [string range $out end-600 end]
source [file join $::root flow cace_compare.tcl]
set seen [agree_rows mir4 full]
check three_rows_compared [expr {[dict size $seen] >= 3}] "rows with figures on both sides: [dict keys $seen]"
# the comparison catches a disagreement: our figures planted 30 % off (and the
# MC worst 1 %-point off) must not agree
lassign [planted mir4 full {ratio compliance} {{v lo hi} {expr {$v*1.3 + 1.0}}}] bad n
check planted_disagreement_caught [expr {$n > 0 && $bad == $n}] "$bad of $n planted figures flagged"

# curmon: our trip, drop and delay, then CACE's CI form. Its runs folder is
# emptied first, so a CACE run that wrote nothing leaves nothing to compare.
set t0 [clock seconds]
set tb 0
foreach b {trip drop delay} { incr tb [our_bench $b] }
file delete -force [cmp::runsdir curmon schematic ci]
set t1 [clock seconds]
set rc [catch {exec tclsh [file join $::root flow cace.tcl] -design curmon -source schematic -form ci -jobs $jobs 2>@1} out]
set tc [expr {[clock seconds] - $t1}]
check cace_curmon_ci_pass [expr {!$rc}] [string range $out end-600 end]
set seen [agree_rows curmon ci]
check curmon_three_rows_compared [expr {[lsort [dict keys $seen]] eq {pass_drop trip_delay trip_threshold} && [lsort -unique [dict values $seen]] eq 1}] \
    "rows with figures on both sides (one condition each): $seen"
puts "  curmon part: CACE $tc s, our benches $tb s (0: this run's t_benches figures), [expr {[clock seconds] - $t0}] s in all on $jobs cores"
# planted: our figures a factor 2 off either way, and the drop's smallest and
# largest figure (another condition's) written for each: every row flagged
foreach {name f} {
    doubled        {{v lo hi} {expr {$v*2}}}
    halved         {{v lo hi} {expr {$v/2}}}
    drop_min       {{v lo hi} {set lo}}
    drop_max       {{v lo hi} {set hi}}
} {
    set benches [expr {[string match drop_* $name] ? {drop} : {trip drop delay}}]
    lassign [planted curmon ci $benches $f] bad n
    check curmon_planted_${name}_caught [expr {$n == [llength $benches] && $bad == $n}] "$bad of $n planted figures flagged"
}
tdone
