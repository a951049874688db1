# make macro: the chip-level integration test. macro/curmon_chip.v (curmon's
# asynchronous ALARM through a two-flop synchronizer into a sticky register)
# goes through librelane (PyPI librelane, the version the Makefile pins, in
# build/venv-librelane) with curmon as a hard macro from its own views:
# cells/curmon.lef, the GDS Magic writes (make gds), cells/curmon*.lib, and a
# black-box Verilog module made here from the LEF's pins, and the SDC, corner
# pairs and floorplan of spec/macro.tsv (flow/macro_lib.tcl). The flow places and
# routes the top with sky130_fd_sc_hd, and signs it off with Magic and KLayout
# DRC and netgen LVS. Run folder: build/macro/runs/<tag>; the figures (DRC and
# LVS counts, step times) go to build/macro/report.md and, with -doc 1, to
# docs/macro.md.
#   tclsh flow/macro.tcl ?-doc 1? ?-tag NAME?
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib flowlib.tcl]

source [file join $root flow macro_lib.tcl]

set o [cli::parse flow/macro.tcl {{-doc 0 {enum {0 1}} "also write docs/macro.md"} {-tag "" str "run tag"}
    {-report "" str "only write the report of this earlier run (its tag) with its recorded wall time"}} $argv "tclsh flow/macro.tcl ?-doc 1? ?-tag NAME? ?-report TAG?"]
source [file join $root flow macro_report.tcl]
proc write_report {o dir tag dt rc {cores ?} {load ?}} {
    set rep [macrep::report [file join $dir runs $tag] $dt $rc $cores $load]
    set fh [open [file join $dir report.md] w]; puts -nonewline $fh $rep; close $fh
    puts $rep
    if {[dict get $o doc]} {
        set fh [open [file join $::root docs macro.md] w]; puts -nonewline $fh $rep; close $fh
        puts "wrote docs/macro.md"
    }
    return [expr {$rc || ![macrep::clean [file join $dir runs $tag]]}]
}
if {[dict get $o report] ne ""} {
    set dir [file join [build_root] macro]
    set tag [dict get $o report]
    set fh [open [file join $dir runs $tag wall.txt]]; set w [read $fh]; close $fh
    exit [write_report $o $dir $tag {*}$w]
}
check_env {magic netgen openroad yosys klayout}
set ll [file join [mac::venv] bin librelane]
if {![file executable $ll]} { fail 2 "no librelane in [mac::venv] (make macro-venv installs it)" }
set dir [bdir macro]
set gds [file join [build_root] gds curmon.gds]
if {![file exists $gds]} {
    if {[catch {exec tclsh [file join $root flow gds.tcl] curmon [file join $root cells] 2>@1} out]} { fail 1 "make gds: $out" }
}
# the run's constraints from spec/macro.tsv; librelane starts only when the
# SDC, the Liberty map, the corners librelane has and each Liberty's own
# operating point agree with it
if {[catch {mac::spec} spec]} { fail 1 "spec/macro.tsv: $spec" }
set views [mac::config $dir $gds $spec]
set diffs [mac::constraint_diffs $spec [dict get [lindex $views 0] PNR_SDC_FILE] [lindex $views 2] [mac::venv]]
if {[llength $diffs]} { fail 1 "the run's constraints differ from spec/macro.tsv:\n  [join $diffs "\n  "]" }
set cfg [file join $dir config.json]
set fh [open $cfg w]; puts -nonewline $fh [mac::json {*}$views]; close $fh
set tag [dict get $o tag]
if {$tag eq ""} { set tag [clock format [clock seconds] -gmt 1 -format RUN_%Y%m%d_%H%M%S] }
set log [file join $dir $tag.log]
puts "  librelane on $cfg (run $tag, log $log)"
set t0 [clock seconds]
set rc [catch {exec $ll --manual-pdk --pdk-root $env(PDK_ROOT) --pdk sky130A --run-tag $tag --overwrite $cfg < /dev/null >& $log}]
set dt [expr {[clock seconds] - $t0}]
puts "  librelane exit [expr {$rc ? "non-zero" : 0}] after $dt s"
# the wall time, exit, the cores this run could use and the machine's load then
set la ?; catch {set fh [open /proc/loadavg]; set la [lindex [read $fh] 0]; close $fh}
if {[file isdirectory [file join $dir runs $tag]]} {
    set fh [open [file join $dir runs $tag wall.txt] w]; puts $fh "$dt $rc [nproc] $la"; close $fh
}
exit [write_report $o $dir $tag $dt $rc [nproc] $la]
