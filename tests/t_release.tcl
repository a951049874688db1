# make release V=x.y (flow/release.tcl): today it refuses and names the
# unmet rows; in a scratch clone each reason alone makes it refuse (a
# failing spec row, a dirty tree, no CI pass on the commit, V not the package
# version, the tag taken, a row of unmet.tsv not shown out of reach: two
# attempts, a missing analysis section, an attempt that is no commit, an
# attempt without its figure) and with none of them it tags, a row shown out
# of reach (analysis + three attempts + best) standing with its best figure.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
proc run {dir args} {
    set rc [catch {exec env {*}$args tclsh [file join $dir flow release.tcl] 0.2 2>@1} out opts]
    if {$rc} { set rc [lindex [dict get $opts -errorcode] 2] }
    return [list $rc $out]
}
set rc [catch {exec make -C $::root release V=0.2 2>@1} out]
check release_0_2_refused [expr {$rc != 0 && [string match "*RELEASE v0.2 REFUSED*" $out]}] $out
foreach id {nvt_level_shifter enclosed_gate_pair curmon_sg13g2} {
    check release_names_$id [regexp "figures not yet met:\[^\n\]*$id" $out] $out
}
set rc [catch {exec make -C $::root release 2>@1} out]
check release_needs_v [expr {$rc != 0 && [string match "*V must be a version X.Y*" $out]}] $out
check release_no_tag_made [catch {exec git -C $::root rev-parse -q --verify refs/tags/v0.2}]

# a scratch clone with the gate's files as they are here, an empty list
set w [bdir test release]
set c [file join $w clone]
file delete -force $c
exec git -c advice.detachedHead=false clone -q $::root $c
foreach f {flow/release.tcl flow/tools.tcl spec/unmet.tcl spec/lib.tcl lib/unmet.tcl lib/spec.tcl tcl/irradcell/VERSION} {
    file mkdir [file dirname [file join $c $f]]
    file copy -force [file join $::root $f] [file join $c $f]
}
set hdr "id\twhat\tlimit\tmeasured\twhy\tissue\tanalysis\tattempts\tbest"
set fh [open [file join $c spec unmet.tsv] w]; puts $fh $hdr; close $fh
set id {GIT_AUTHOR_NAME=t GIT_AUTHOR_EMAIL=t@t GIT_COMMITTER_NAME=t GIT_COMMITTER_EMAIL=t@t}
exec env {*}$id git -C $c add -A
exec env {*}$id git -C $c commit -q --allow-empty -m "scratch: empty list"
set head [exec git -C $c rev-parse HEAD]
set b [file join $c build]
set envs [list {*}$id BUILD=$b IRC_CI_PASS_DIR=[file join $w machine]]
file delete -force [file join $w machine]
# no CI pass
lassign [run $c {*}$envs] rc out
check release_refuses_without_ci_pass [expr {$rc == 1 && [string match "*no CI pass recorded for $head*" $out]}] $out
file mkdir [file join $b ci-pass]
set fh [open [file join $b ci-pass $head] w]; puts $fh "test"; close $fh
# a failing spec row in the results
file mkdir [file join $b results]
file copy -force [file join $::root tests cases spec fail.res] [file join $b results]
lassign [run $c {*}$envs] rc out
check release_refuses_failing_row [expr {$rc == 1 && [regexp {figures not yet met: trip_threshold \(not shown out of reach.*\), deglitch \(not shown} $out]}] $out
file delete [file join $b results fail.res]
# a dirty tree
set fh [open [file join $c README.md] a]; puts $fh "edit"; close $fh
lassign [run $c {*}$envs] rc out
check release_refuses_dirty_tree [expr {$rc == 1 && [string match "*not clean: M README.md*" $out]}] $out
exec git -C $c checkout -q README.md
# V not the package version
set rc [catch {exec env {*}$envs tclsh [file join $c flow release.tcl] 9.9 2>@1} out]
check release_refuses_other_version [expr {$rc && [string match "*V=9.9 is not the package version*" $out]}] $out
# nothing left: it tags, once
lassign [run $c {*}$envs] rc out
check release_tags_when_clear [expr {$rc == 0 && [string match "*RELEASE v0.2 tagged on $head*" $out]}] $out
check release_tag_exists [expr {![catch {exec git -C $c rev-parse -q --verify refs/tags/v0.2}]}]
lassign [run $c {*}$envs] rc out
check release_refuses_existing_tag [expr {$rc == 1 && [string match "*tag v0.2 exists already*" $out]}] $out
# the machine's record counts as well as the clone's build/ci-pass
exec git -C $c tag -d v0.2
file delete -force [file join $b ci-pass]
file mkdir [file join $w machine]
set fh [open [file join $w machine $head] w]; puts $fh "test"; close $fh
lassign [run $c {*}$envs] rc out
check release_machine_record_counts [expr {$rc == 0}] $out
# out of reach: a row of unmet.tsv stands at the release only with its
# analysis (a section of a committed doc), three recorded attempts and its
# best figure. Each case is committed (the tree must be clean) with a CI
# pass recorded for its commit; the tag made by the last one is removed.
exec git -C $c tag -d v0.2
proc commit_case {c envs msg} {
    exec env {*}$envs git -C $c add -A
    exec env {*}$envs git -C $c commit -q --allow-empty -m $msg
    set h [exec git -C $c rev-parse HEAD]
    set fh [open [file join $::w machine $h] w]; puts $fh "test"; close $fh
    return $h
}
set fh [open [file join $c docs reach-case.md] w]
puts $fh "# A row out of reach\n\n## Analysis\n\nwhy no design meets it\n\n## Attempt three\n\n10.5 mV"
close $fh
set a1 [commit_case $c $envs "attempt one: 12 mV"]
set a2 [commit_case $c $envs "attempt two: 11 mV"]
proc reach_row {analysis attempts} {
    return [join [list far "a row out of reach" "<= 10 mV" "10.5 mV" "kit rule" 24 $analysis $attempts "10.5 mV"] \t]
}
set three "$a1: 12 mV ; $a2: 11 mV ; docs/reach-case.md#Attempt three: 10.5 mV"
foreach {tag analysis attempts want} [list \
    two_attempts  docs/reach-case.md#Analysis "$a1: 12 mV ; $a2: 11 mV"  "*far (2 attempts recorded, 3 needed)*" \
    no_section    docs/reach-case.md#Nowhere  $three                       "*far (analysis: docs/reach-case.md has no section 'Nowhere')*" \
    no_commit     docs/reach-case.md#Analysis "deadbee1: 12 mV ; $a2: 11 mV ; docs/reach-case.md#Attempt three: 10.5 mV" "*attempt deadbee1 is not a commit of the repository; 2 attempts recorded*" \
    no_figure     docs/reach-case.md#Analysis "$a1: twelve ; $a2: 11 mV ; docs/reach-case.md#Attempt three: 10.5 mV" "*attempt '$a1: twelve' is not REF: FIGURE*" \
    not_claimed   - -                                                     "*far (not shown out of reach*" \
    shown         docs/reach-case.md#Analysis $three                      "*stands at the release, out of reach: far, best 10.5 mV*RELEASE v0.2 tagged*"] {
    set fh [open [file join $c spec unmet.tsv] w]; puts $fh $hdr; puts $fh [reach_row $analysis $attempts]; close $fh
    commit_case $c $envs "case $tag"
    lassign [run $c {*}$envs] rc out
    set wrc [expr {$tag eq "shown" ? 0 : 1}]
    check release_reach_$tag [expr {$rc == $wrc && [string match $want $out]}] $out
}
check release_reach_tag_names_row [string match "*out of reach: far, best 10.5 mV*" [exec git -C $c tag -l -n9 v0.2]]
# .ci/run records a pass only on a clean tree, after make test passed
set fh [open [file join $::root .ci run]]; set ci [read $fh]; close $fh
check ci_run_records_pass [expr {[string first {make test} $ci] < [string first {echo "$rec" > "$d/$commit"} $ci]}]
tdone
