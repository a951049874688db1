# irc::passarray inside Magic: bad inputs name the argument and write
# nothing; a small array and the analysis' 2000-finger array are DRC-clean
# (full style) and LVS-clean against their own .sch and .spice; the replica
# count follows -replica (2:2000 draws two replica fingers, and its layout
# fails LVS against the 1:2000 views with one device more: the planted
# "replica widened" fault, caught only on that message of a finished netgen);
# the R+C extraction of the 2000-finger array simulates and its drop at
# 10 mA holds the brief's 60 mV with the metal (pins to fingers) under 1.2 ohm.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
if {[catch {
package require irradcell
set dir [file join $::root build test passarray]
file delete -force $dir
file mkdir $dir
foreach {name pat argl} {
    count_rows   "*-count 2000 does not split into -rows 30*" {-rows 30}
    replica_frac "*-replica 1:3000 of -count 2000 gives 0.66*" {-replica 1:3000}
    replica_bad  "*-replica '1/2000' does not parse*"         {-replica 1/2000}
    l_min        "*-l 0.2 below the kit minimum 0.35*"        {-l 0.2}
    w_grid       "*-w 1.203 is off the 0.005 um grid*"        {-w 1.203}
    dev_n        "*-dev 'nfet_01v8_lvt' not allowed*"         {-dev nfet_01v8_lvt}
    unknown      "*unknown option '-fingers'*"                {-fingers 10}
} {
    check_error pa_$name $pat [list irc::passarray {*}$argl -name bad -dir $dir]
}
check nothing_written [expr {[glob -nocomplain -directory $dir *] eq ""}] [glob -nocomplain -directory $dir *]
irc::passarray -count 2000 -rows 20 -replica 1:2000 -name tpass -dir $dir
check pa_views [expr {[llength [glob -nocomplain -directory $dir tpass.{mag,sch,sym,spice}]] == 4}]
irc::passarray -count 2000 -rows 20 -replica 2:2000 -name tpass2 -dir $dir
irc::passarray -count 24 -rows 4 -replica 1:24 -w 0.84 -l 0.5 -name tsmall -dir $dir
set fh [open [file join $dir tpass.spice]]; set sp [read $fh]; close $fh
check pa_spice_pass [regexp {XMP D G S S sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.2 nf=1 m=2000} $sp] $sp
check pa_spice_rep [regexp {XMR R G S S \S+ L=0.35 W=1.2 nf=1 m=1 } $sp] $sp
set fh [open [file join $dir tpass2.spice]]; set sp2 [read $fh]; close $fh
check pa_spice_rep2 [regexp {XMR R G S S \S+ L=0.35 W=1.2 nf=1 m=2 } $sp2] $sp2
# the replica row differs: two replica gates in the centre row
set a [irc::mag_read [file join $dir tpass_rowc.mag]]
set b [irc::mag_read [file join $dir tpass2_rowc.mag]]
check pa_rowc_longer [expr {[llength [dict get $b rects pmoslvt]] == [llength [dict get $a rects pmoslvt]] + 1}]
set so [file join $::root flow signoff.tcl]
foreach c {tsmall tpass tpass2} {
    check drc_$c [expr {![catch {exec tclsh $so drc $c $dir} out]}] [string map {\n { }} $out]
    check lvs_$c [expr {![catch {exec tclsh $so lvs $c $dir} out]}] [string map {\n { }} $out]
}
# planted fault: the 2:2000 layout against the 1:2000 netlist. Caught only
# when netgen ran to its final result, found no unique match, and counts the
# one extra replica finger (2000 pass + 2 replica + 2 dummy fingers against
# 2000 + 1 + 2): no report, or a mismatch of another kind, is a FAIL
set lay [exec tclsh $so pex tpass $dir]
set fh [open [file join $dir tpass.spice]]; set t [read $fh]; close $fh
set fh [open [file join $dir fault_ref.spice] w]; puts -nonewline $fh [string map {tpass tpass2} $t]; close $fh
set lay2 [file join $::root build ext lvs tpass2 tpass2.lvs.spice]
set fout [file join $dir fault.out]
file delete -force $fout
check pa_fault_replica2x_extracted [file exists $lay2] "no extraction $lay2"
catch {exec netgen -batch lvs "$lay2 tpass2" "[file join $dir fault_ref.spice] tpass2" \
        $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $fout}
set fo ""
if {[file exists $fout]} { set fh [open $fout]; set fo [read $fh]; close $fh }
check pa_fault_replica2x_report [regexp -line {^Final result: } $fo] "netgen wrote no report with a final result ($fout)"
set extra {^sky130_fd_pr__pfet_01v8_lvt \(2004->\d+\)\s*\|sky130_fd_pr__pfet_01v8_lvt \(2003->\d+\)}
check pa_fault_replica2x_caught [expr {![regexp -line {^Final result: Circuits match uniquely\.} $fo] && [regexp -line $extra $fo]}] \
    "expected netgen's device count 2004 (layout) against 2003 in $fout"
# R+C extraction simulates: drop at 10 mA and metal resistance
set pex [file join $::root build ext pex tpass tpass.pex.spice]
set sim [file join $dir sim]
file mkdir $sim
spice::spiceinit $sim
foreach {tag inc} [list pex $pex sch [file join $dir tpass.spice]] {
    set fh [open [file join $sim $tag.sp] w]
    puts $fh "* pass drop\n.lib [spice::modellib] tt\n.include $inc"
    puts $fh ".options klu\nVS s 0 1.2\nVG g 0 0\nX1 s d g r tpass\nVR r 0 0.6\nIload d 0 10m"
    puts $fh ".control\nop\nlet vd = v(s)-v(d)\necho DROP \$&vd\n.endc\n.end"
    close $fh
    set here [pwd]; cd $sim
    catch {exec ngspice -b $tag.sp} o
    cd $here
    set drop($tag) ""
    regexp {DROP\s+(\S+)} $o -> drop($tag)
}
check pa_pex_simulates [expr {$drop(pex) ne "" && $drop(sch) ne ""}] "pex '$drop(pex)' sch '$drop(sch)'"
# a missing figure FAILs both rows below (never a skip)
set rm [expr {$drop(pex) ne "" && $drop(sch) ne "" ? ($drop(pex) - $drop(sch)) / 0.01 : ""}]
if {$rm ne ""} {
    puts "pass drop at 10 mA: schematic [format %.2f [expr {$drop(sch)*1e3}]] mV, extracted [format %.2f [expr {$drop(pex)*1e3}]] mV, metal+contacts [format %.3f $rm] ohm"
}
check pa_drop_60mV [expr {$drop(pex) ne "" && $drop(pex) < 0.060}] $drop(pex)
check pa_metal_budget [expr {$rm ne "" && $rm < 1.2}] "$rm ohm"
} err]} {
    check test_script 0 "error: [string map {\n { }} $err]"
}
tdone
