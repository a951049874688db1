# make release V=x.y: tag the release vX.Y on HEAD, only when
#   - V is the package version (tcl/irradcell/VERSION, its one place),
#   - the list of figures not yet met (spec/unmet.tsv and every spec row
#     failing in $BUILD/results, spec/unmet.tcl) holds no row but those shown
#     out of reach: a row of unmet.tsv naming its analysis (a section of a
#     committed doc), three recorded attempts (commits or doc sections, each
#     with its measured figure) and its best figure (unmet::reach); such a
#     row stands at the release, printed with its best figure,
#   - the work tree is clean (git status --porcelain prints nothing),
#   - CI passed on this very commit: .ci/run writes ci-pass/<commit> when
#     `make test` passed on a clean tree, in $BUILD/ci-pass of the clone it
#     ran in and in the machine's record $IRC_CI_PASS_DIR (default
#     ~/.cache/irradcell/ci-pass); either record counts,
#   - the tag does not exist yet.
# Otherwise it refuses, names every reason (each unmet row by id) and tags
# nothing. Exit 0 tagged, 1 refused, 2 usage error.
#   tclsh flow/release.tcl X.Y
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib flowlib.tcl]

proc ci_pass_dirs {} {
    set dirs [list [file join [build_root] ci-pass]]
    if {[info exists ::env(IRC_CI_PASS_DIR)] && $::env(IRC_CI_PASS_DIR) ne ""} {
        lappend dirs $::env(IRC_CI_PASS_DIR)
    } elseif {[info exists ::env(HOME)]} {
        lappend dirs [file join $::env(HOME) .cache irradcell ci-pass]
    }
    return $dirs
}

set v [lindex $argv 0]
if {[llength $argv] != 1 || ![regexp {^[0-9]+\.[0-9]+$} $v]} {
    fail 2 "release: V must be a version X.Y (make release V=0.2), got '[join $argv { }]'"
}
cd $root
set fh [open [file join $root tcl irradcell VERSION]]; set pkgv [string trim [read $fh]]; close $fh
set why {}
if {$v ne $pkgv} {
    lappend why "V=$v is not the package version $pkgv (tcl/irradcell/VERSION): set it there first"
}
set rows [unmet::collect [file join $root spec unmet.tsv] [file join [build_root] results]]
set refused {}; set admitted {}
foreach r $rows {
    set rw [unmet::reach $r]
    if {[llength $rw]} { lappend refused "[dict get $r id] ([join $rw {; }])" } else { lappend admitted $r }
}
if {[llength $refused]} {
    lappend why "[llength $refused] figures not yet met: [join $refused {, }]"
}
if {[catch {exec git status --porcelain} st]} { fail 2 "release: git status failed: $st" }
if {$st ne ""} {
    lappend why "the work tree is not clean: [join [lmap l [split $st \n] {string trim $l}] {; }]"
}
set head [exec git rev-parse HEAD]
set passed ""
foreach d [ci_pass_dirs] { if {[file exists [file join $d $head]]} { set passed [file join $d $head]; break } }
if {$passed eq ""} {
    lappend why "no CI pass recorded for $head (looked in [join [ci_pass_dirs] {, }]): run bash .ci/run on this commit"
}
if {![catch {exec git rev-parse -q --verify refs/tags/v$v}]} {
    lappend why "tag v$v exists already"
}
if {[llength $why]} {
    if {[llength $rows]} { puts [unmet::table $rows] }
    puts "RELEASE v$v REFUSED:"
    foreach w $why { puts "  - $w" }
    exit 1
}
set msg "irradcell $v (CI pass: $passed)"
foreach r $admitted { append msg "\nunmet, out of reach: [dict get $r id], best [dict get $r best]" }
if {[catch {exec git tag -a v$v -m $msg 2>@1} err]} {
    fail 2 "release: git tag v$v failed: $err"
}
foreach r $admitted { puts "  stands at the release, out of reach: [dict get $r id], best [dict get $r best]" }
puts "RELEASE v$v tagged on $head"
exit 0
