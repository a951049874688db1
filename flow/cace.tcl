# make cace: CACE (the PyPI package, in the venv make cace-venv builds under
# build/) runs our datasheets cace/<design>.yaml headless on the schematic
# and on the extracted layout; its datasheets land in build/cace/<design>/doc/
# and its figures, condition by condition, beside our benches' in
# build/cace/compare.md (flow/cace_compare.tcl).
#   tclsh flow/cace.tcl ?-design mir4|curmon|all? ?-source schematic|layout|pex|rcx|both?
#                       ?-p "param ..."? ?-jobs N? ?-form full|short|ci?
# -form ci (curmon; tests/t_cace.tcl): trip, drop and delay at one condition
# each, its datasheet, runs and summary under build/cace/curmon/ci/.
# -source both: the schematic, then the extracted layout (mir4: rcx, R+C
# like our post-layout benches; curmon: pex, C only: its R+C netlist of 2000
# pass fingers takes minutes a transient, too slow for CACE's one process per
# condition). Exit 1 when CACE fails (its exit 1..4) on any run.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib flowlib.tcl]

namespace eval cace {
    variable layout_source {mir4 rcx curmon pex}
    # looks at another run's extraction lock before giving up (10 s apart:
    # CACE's curmon extraction took about 40 min on one shared core)
    variable lockwait 360
}

proc cace::bin {} {
    set b [file join [build_root] venv-cace bin cace]
    if {![file executable $b]} { error "no CACE in [file dirname $b] (make cace-venv installs it)" }
    return $b
}

# The build folder of a design's runs: the CI form's apart (its runs must
# not stand in for the full form's in flow/cace_compare.tcl).
proc cace::dir {design form} {
    if {$form eq "ci" && $design eq "curmon"} { return [bdir cace $design ci] }
    return [bdir cace $design]
}

# The datasheet with root at this clone and its build paths at BUILD: a copy
# under BUILD/cace/<design>/ (CACE changes into root and resolves the rest).
proc cace::datasheet {design form} {
    set src [file join $::root cace $design.yaml]
    set d [dir $design $form]
    if {$form ne "full" && $design eq "curmon"} {
        # short: the generator's datasheet with one parameter per short-form
        # point; ci: its trip, drop and delay rows at one condition each
        set src [file join $d ${design}_${form}_src.yaml]
        if {[catch {exec tclsh [file join $::root flow cace_yaml.tcl] -form $form -out $src 2>@1} out]} { error "$form datasheet: $out" }
    }
    if {![file exists $src]} { error "no datasheet $src" }
    set fh [open $src]; set t [read $fh]; close $fh
    set b [build_root]
    set t [regsub -line {^  root: \.\.$} $t "  root: $::root"]
    set t [regsub -all -line {^(  \w+: )build/} $t "\\1$b/"]
    set f [file join $d $design.yaml]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}

# CACE extracts into ROOT/cace_extfiles and deletes that folder when done, so
# two extracting runs in one clone break each other (seen: curmon's pex netlist
# never written while mir4's R+C run finished beside it). One at a time: a lock
# folder holding the owner's pid; a dead owner's lock is taken over.
proc cace::lockfile {} { return [file join $::root build .cace-extract.lock] }
proc cace::lock {} {
    set l [lockfile]
    file mkdir [file dirname $l]
    # O_EXCL: only one process creates the file. The wait is bounded by a
    # count of looks (lockwait), not by seconds: past it the run stops and
    # names the owner, whose lock a user can remove.
    set n 0
    while {[catch {open $l {WRONLY CREAT EXCL}} fh]} {
        set owner ""
        catch {set f [open $l]; set owner [string trim [read $f]]; close $f}
        if {$owner ne "" && ![file exists /proc/$owner]} { file delete -force $l; continue }
        if {[incr n] > $cace::lockwait} {
            error "another CACE extraction (pid $owner) held $l through $cace::lockwait looks: remove the lock if that process is gone"
        }
        puts "  waiting for another CACE extraction in this clone (pid $owner), look $n of $cace::lockwait"
        after 10000
    }
    puts $fh [pid]; close $fh
}
proc cace::unlock {} { file delete -force [lockfile] }

# One CACE run; returns {rc log summary}.
proc cace::run {design source params jobs form} {
    set ds [datasheet $design $form]
    if {$source ne "schematic"} {
        # the layout CACE extracts and checks: the GDS of the cell (make gds)
        if {[catch {exec tclsh [file join $::root flow gds.tcl] $design [file join $::root cells] 2>@1} out]} { error "make gds $design: $out" }
    }
    set dir [dir $design $form]
    set log [file join [bdir cace] ${design}_$source[expr {$form eq "ci" ? "_ci" : ""}].log]
    # one runs folder per netlist source: flow/cace_compare.tcl reads the newest of each
    set cmd [list [bin] $ds --no-progress-bar -s $source -j $jobs --max-runs 3 --run-path [file join $dir runs $source]]
    if {[llength $params]} { lappend cmd -p {*}$params }
    # CACE's own extraction names curmon's internal nets after subcell ports
    # (X is XMSW/D, REP XPA/R, CMP XCB/D): the SET template's x1.NET strikes
    # would hit new floating nodes, so SET after layout is not run by CACE here
    # (our set bench's PEX=1 form strikes the R+C netlist's own nets)
    if {$design eq "curmon" && $source ne "schematic"} { lappend cmd -sp set_immunity }
    # one core: CACE's own sequential mode (its thread pool with one job permit
    # was seen to hang with no simulation running, 2.13.0)
    if {$jobs == 1} { lappend cmd --sequential --parallel-parameters 1 }
    set t0 [clock seconds]
    if {$source ne "schematic"} { lock }
    set rc [catch {exec env OMP_NUM_THREADS=1 {*}$cmd < /dev/null >& $log} err opts]
    if {$source ne "schematic"} { unlock }
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 9}]
    }
    set dt [expr {[clock seconds] - $t0}]
    set sum [file join $dir doc ${design}_$source.md]
    puts [format "  CACE %-6s %-9s exit %d in %d s (%s)" $design $source $code $dt [expr {$code == 0 ? "every parameter passed" : [lindex {? error "spec failure" unknown cancelled} [expr {min($code,4)}]]}]]
    return [list $code $log $sum $dt]
}

set o [cli::parse flow/cace.tcl {
    {-design all {enum {mir4 curmon all}} "datasheet"}
    {-source both {enum {schematic layout pex rcx both}} "netlist source"}
    {-p "" str "CACE parameters (default all)"}
    {-jobs 0 {int 0 64} "CACE jobs (0: the cores this process may use)"}
    {-form full {enum {full short ci}} "full: the committed datasheets; short: curmon at the benches' short-form PVT points; ci: curmon's trip, drop and delay at one point each"}
} $argv "tclsh flow/cace.tcl ?-design mir4|curmon|all? ?-source ...? ?-p params? ?-jobs N?"]
check_env {magic netgen xschem ngspice}
if {[catch {cace::bin} err]} { fail 2 $err }
set jobs [dict get $o jobs]
if {$jobs == 0} { set jobs [nproc] }
set designs [expr {[dict get $o design] eq "all" ? {mir4 curmon} : [dict get $o design]}]
set bad 0
set times {}
foreach d $designs {
    set srcs [dict get $o source]
    if {$srcs eq "both"} { set srcs [list schematic [dict get $cace::layout_source $d]] }
    foreach s $srcs {
        lassign [cace::run $d $s [dict get $o p] $jobs [dict get $o form]] code log sum dt
        lappend times "$d $s $dt s exit $code jobs $jobs form [dict get $o form]"
        if {$code != 0} {
            set bad 1
            puts "  log: $log"
            if {[file exists $log]} { exec tail -25 $log >@ stdout }
        }
        if {[file exists $sum]} { puts "  datasheet: $sum" }
    }
}
set fh [open [file join [bdir cace] times.txt] a]
foreach t $times { puts $fh "[clock format [clock seconds] -gmt 1 -format %Y-%m-%dT%H:%M:%SZ] $t" }
close $fh
exit $bad
