# The Makefile: every documented target exists, runs the script it names,
# and no target is defined twice (make only warns, then runs the last one).
source [file join [file dirname [info script]] lib.tcl]
set expect {
    drc       "flow/signoff.tcl drc"
    lvs       "flow/signoff.tcl lvs"
    pex       "flow/signoff.tcl pex"
    kdrc      "flow/kdrc.tcl"
    ringcheck "flow/ringcheck.tcl"
    report    "flow/report.tcl"
    pictures  "flow/pictures.tcl"
    signoff   "flow/signoff.tcl all"
    faults    "flow/faults.tcl"
    analysis  "analysis/run.tcl"
    bench     "bench/run.tcl"
    yield     "bench/yield.tcl"
    test      "tests/run.tcl"
    release   "flow/release.tcl"
    pexcheck  "bench/pexcheck.tcl"
    benchmark "flow/benchmark.tcl"
    eltcheck  "flow/eltcheck.tcl"
    enclosed  "flow/enclosed.tcl build"
    cace      "flow/cace.tcl"
    cace-yaml "flow/cace_yaml.tcl"
    liberty   "flow/liberty.tcl"
    gds       "flow/gds.tcl"
    macro     "flow/macro.tcl"
    xcheck    "xcheck/xcheck.tcl"
}
dict for {t script} $expect {
    set rc [catch {exec make -C $::root -n $t CELL=mnp 2>@1} out]
    check make_[string map {- _} $t]_runs_$t [expr {!$rc && [string match "*$script*" $out]}] [string range $out 0 300]
    check make_[string map {- _} $t]_no_override [expr {![string match "*overriding recipe*" $out]}] [string range $out 0 300]
}
# the one-cell targets without CELL= stop with a message naming CELL=
foreach t {drc lvs pex kdrc ringcheck eltcheck} {
    set rc [catch {exec make -C $::root $t 2>@1} out]
    check make_${t}_needs_cell [expr {$rc && [string match "*ERROR: make $t needs CELL=name*CELLDIR=*" $out]}] [string range $out 0 300]
}
# make (all) = cells, signoff, report, in that order
set rc [catch {exec make -C $::root -n all 2>@1} out]
set a [string first build_cells.tcl $out]; set b [string first "signoff.tcl all" $out]; set c [string first report.tcl $out]
check make_all_order [expr {!$rc && $a >= 0 && $a < $b && $b < $c}] "cells@$a signoff@$b report@$c"

# An unknown kit: every target of the Makefile, read from the Makefile so a
# new target is covered, and the default goal refuse PDK=nokit by name
# (lib/kit.tcl's message) and write nothing. Fake-safe, so a missing
# refusal does no real work: make runs with a scratch BUILD and CELLDIR
# and a PATH whose tools only leave a mark (its tclsh runs lib/kit.tcl and
# nothing else); a mark, a scratch folder or a changed cells/ is the miss.
proc make_targets {} {
    set fh [open [file join $::root Makefile]]; set txt [read $fh]; close $fh
    set ts {}
    foreach line [split $txt \n] {
        # rule lines: "a b: prereqs" at column 0, not "X := value"
        if {[regexp {^([A-Za-z][-\w ]*?)\s*:(?!=)} $line -> names]} { lappend ts {*}$names }
        if {[regexp {^\.PHONY:(.*)$} $line -> p]} { set phony [string map {\\ { }} $p] }
    }
    return [list [lsort -unique $ts] [lsort -unique $phony]]
}
lassign [make_targets] targets phony
set unparsed [lmap t $phony {expr {$t in $targets ? [continue] : $t}}]
check make_targets_read [expr {[llength $phony] && ![llength $unparsed]}] "read: $targets; .PHONY not read: $unparsed"

set base [file join [expr {[info exists env(BUILD)] && $env(BUILD) ne "" ? $env(BUILD) : [file join $::root build]}] test makefile_nokit]
file delete -force $base
set bin [file join $base bin]; file mkdir $bin
set mark [file join $base ran]
set scratch [file join $base build]; set cdir [file join $base cells]
foreach tool {tclsh magic netgen xschem ngspice klayout python python3 pip pip3 git} {
    set fh [open [file join $bin $tool] w]
    puts $fh "#!/bin/sh\n# a tool a refused make must never start (t_makefile)"
    if {$tool eq "tclsh"} {
        puts $fh "case \"\$1\" in */lib/kit.tcl) exec [auto_execok tclsh] \"\$@\";; esac"
    }
    puts $fh "echo \"$tool \$*\" >> $mark\nexit 97"
    close $fh
    file attributes [file join $bin $tool] -permissions 0755
}
proc cells_state {} {
    lmap f [lsort [glob -nocomplain -directory [file join $::root cells] *]] {list $f [file mtime $f] [file size $f]}
}
proc make_nokit {args} {
    set rc [catch {exec env PATH=$::bin:$::env(PATH) make -C $::root {*}$args BUILD=$::scratch CELLDIR=$::cdir CELL=mnp 2>@1} out]
    set wrote [lmap f [list $::mark $::scratch $::cdir] {expr {[file exists $f] ? $f : [continue]}}]
    return [list $rc $out $wrote]
}
# the fake setup lets a good kit through (its tclsh runs lib/kit.tcl)
lassign [make_nokit -n cells PDK=sky130A] rc out wrote
check make_nokit_setup_lets_sky130A [expr {!$rc && ![llength $wrote] && [string match "*build_cells.tcl*" $out]}] [string range $out 0 300]
set msg "PDK=nokit is not a kit of this flow (allowed: sky130A, ihp-sg13g2)"
set before [cells_state]
foreach t [concat {{}} $targets] {
    lassign [make_nokit {*}$t PDK=nokit] rc out wrote
    set name make_nokit_refused_[expr {$t eq "" ? "default" : [string map {- _} $t]}]
    check $name [expr {$rc && [string match "*$msg*" $out] && ![llength $wrote]}] "rc $rc wrote {$wrote}: [string range $out 0 300]"
    foreach f $wrote { file delete -force $f }
}
# the same from the environment (PDK=nokit make cells)
set env(PDK) nokit
lassign [make_nokit cells] rc out wrote
unset env(PDK)
check make_nokit_env_refused [expr {$rc && [string match "*$msg*" $out] && ![llength $wrote]}] "rc $rc wrote {$wrote}: [string range $out 0 300]"
check make_nokit_cells_unchanged [expr {[cells_state] eq $before}] "cells/ changed under a refused make"
file delete -force $base
tdone
