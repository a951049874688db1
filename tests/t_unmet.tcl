# The one list of figures not yet met (spec/unmet.tcl): the committed
# spec/unmet.tsv holds the brief's unbuilt features with their issues; a spec
# row failing in the results is added even when the file forgot it (marked);
# a bad list or results file is an error row; tests/run.tcl prints the list
# as one table right before its last line "N passed, N failed".
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
set um [file join $::root spec unmet.tcl]
set cases [file join $::root tests cases]
proc unmet {args} {
    set rc [catch {exec env -u IRC_RUN tclsh $::um {*}$args 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    return [list $rc $out]
}
proc resdir {name args} {
    set d [file join [bdir test unmet] $name]
    file delete -force $d; file mkdir $d
    foreach f $args { file copy [file join $::cases spec $f] $d }
    return $d
}
# the committed list: the three unbuilt features of the brief, with issues
set fh [open [file join $::root spec unmet.tsv]]; set txt [read $fh]; close $fh
# measured: "not built" (curmon_sg13g2: "curmon not built", with what is
# built on SG13G2 beside it), or what stands (enclosed_gate_pair: built,
# DRC-dirty)
foreach {id issue measured} {nvt_level_shifter 15 {not built[^\t]*} enclosed_gate_pair 16 {built \([^\t]*poly\.11[^\t]*} curmon_sg13g2 17 {curmon not built[^\t]*}} {
    check unmet_tsv_has_$id [regexp -line "^$id\\t\[^\\t\]+\\t\[^\\t\]+\\t$measured\\t\[^\\t\]+\\t$issue\\t" $txt]
}
set empty [resdir empty]
lassign [unmet -results $empty] rc out
check unmet_committed_not_empty [expr {$rc == 1}] $out
# as many rows as the committed file holds (the three features and any row added since)
set nrows [llength [lsearch -all -regexp [lrange [split [string trim $txt] \n] 1 end] {^[^#\s]}]]
check unmet_committed_rows [expr {$nrows >= 3 && [string match "*Figures not yet met: $nrows *" $out]}] "$nrows rows in the file: $out"
# a failing row the file does not list is added, marked
lassign [unmet -results [resdir fail fail.res]] rc out
check unmet_adds_failing_trip [regexp -line {^trip_threshold .*9\.7 mA at tt_27C_1\.20V .*\[NOT IN spec/unmet.tsv\]$} $out] $out
check unmet_adds_failing_deglitch [regexp -line {^deglitch .*12 ns at ff_-40C_1\.32V .*\[NOT IN spec/unmet.tsv\]$} $out] $out
check unmet_passing_row_not_listed [expr {![regexp -line {^iq } $out]}] $out
# listed in the file: one row, not marked, the run's figure beside the file's
lassign [unmet -file [file join $cases unmet listed.tsv] -results [resdir fail fail.res]] rc out
check unmet_listed_row_once [expr {[llength [regexp -all -inline -line {^trip_threshold } $out]] == 1}] $out
check unmet_listed_row_now [regexp -line {^trip_threshold .*26 mA; now 9\.7 mA at tt_27C_1\.20V.*99\s} $out] $out
check unmet_listed_not_marked [expr {![regexp -line {^trip_threshold .*NOT IN} $out]}] $out
check unmet_bad_row_error [regexp -line {^unmet\.tsv .*listed\.tsv:3: expected 9 tab-separated fields, got 3.*\[error\]$} $out] $out
lassign [unmet -file [file join $cases unmet bad_header.tsv] -results $empty] rc out
check unmet_bad_header [expr {$rc == 1 && [string match "*bad_header.tsv:1: header must be*" $out]}] $out
lassign [unmet -file [file join $cases unmet nosuch.tsv] -results $empty] rc out
check unmet_missing_file [expr {$rc == 1 && [string match "*cannot read*nosuch.tsv*" $out]}] $out
lassign [unmet -results [resdir bad bad.res]] rc out
check unmet_bad_results_error [regexp -line {^results .*'bogus_row' is not in any spec.*\[error\]$} $out] $out
# an empty list: exit 0
set hdr [file join [bdir test unmet] header_only.tsv]
set fh [open $hdr w]; puts $fh "id\twhat\tlimit\tmeasured\twhy\tissue\tanalysis\tattempts\tbest"; close $fh
lassign [unmet -file $hdr -results [resdir roomy roomy.res]] rc out
check unmet_empty_exit_0 [expr {$rc == 0 && [string match "*Figures not yet met: 0 *(none)*" $out]}] $out
# the margin rule: a row inside its limit but short of 10 % is listed
# (pass.res: drop 55 of 60 mV, trip 15.0 in 15..25 mA); the rows opting out
# (supply_range, yield_ci) are not
lassign [unmet -file $hdr -results [resdir pass pass.res]] rc out
check unmet_short_listed [expr {$rc == 1 && [regexp -line {^pass_drop .*55\.0 mV .*short of the margin rule's 6 mV} $out]}] $out
check unmet_short_window [regexp -line {^trip_threshold .*15\.0 mA .*short of the margin rule's 0\.5 mA} $out] $out
check unmet_optout_not_listed [expr {![regexp -line {^(supply_range|yield_ci) } $out]}] $out
# after layout decides: the pre-layout drop has margin, the post-layout one not
lassign [unmet -file $hdr -results [resdir post roomy.res short_post.res]] rc out
check unmet_short_post_decides [expr {$rc == 1 && [regexp -line {^pass_drop .*58\.8 mV at sf_-40C_1\.08V \(short_post\.res\)} $out]}] $out
# freshness by run id: a results file naming this run is not marked, one
# naming another run or none is "from an earlier run"
set d [resdir runid]
foreach {f run v} {this.res run-A 9.5 other.res run-B 9.7 none.res "" 9.7} {
    set fh [open [file join $d $f] w]
    puts $fh "# results"
    if {$run ne ""} { puts $fh "# run $run" }
    puts $fh "trip_threshold | $f | $v"
    close $fh
}
lassign [unmet -file $hdr -results $d -run run-A] rc out
check unmet_run_this_not_marked [regexp -line {^trip_threshold .*9\.5 mA at this\.res \(this\.res, 3 failing figures\)} $out] $out
foreach f {other none} {
    file delete [file join $d this.res]
    lassign [unmet -file $hdr -results $d -run run-A] rc out
    check unmet_run_${f}_marked [regexp -line {^trip_threshold .*from an earlier run} $out] $out
    file delete [file join $d $f.res]
}
lassign [unmet -bogus] rc out
check unmet_usage [expr {$rc == 2}] $out
# the runner: the table, then "N passed, N failed" as the very last line
set b [file join [bdir test unmet] runbuild]
file delete -force $b; file mkdir [file join $b results]
# written by no run: the runner's list marks it as from an earlier run (by
# run id, not file times); a file naming the run is not marked
file copy [file join $cases spec fail.res] [file join $b results]
catch {exec env BUILD=$b tclsh [file join $::root tests run.tcl] zz_matches_no_test 2>@1} out
set lines [split [string trimright $out \n] \n]
check run_last_line_counts [regexp {^[0-9]+ passed, [0-9]+ failed$} [lindex $lines end]] [lindex $lines end]
set ti [lsearch -glob $lines "Figures not yet met:*"]
check run_prints_table [expr {$ti >= 0 && $ti < [llength $lines] - 1}] $out
check run_table_has_brief_rows [expr {[string match "*nvt_level_shifter*enclosed_gate_pair*curmon_sg13g2*" $out]}] $out
check run_table_adds_failing_row [regexp -line {^trip_threshold .*\[NOT IN spec/unmet.tsv\]$} $out] $out
check run_table_marks_earlier_results [string match "*from an earlier run*" $out] $out
tdone
