# irc::mimcap: the kit generator's cap_mim_m3_1 with the package's ports;
# bad sizes name the argument; 10x10 and 7x7 (curmon's C_dg and C_out) are
# DRC-clean and LVS-clean against their .sch and .spice.
source [file join [file dirname [info script]] lib.tcl]
if {[catch {
package require irradcell
set dir [file join $::root build test mimcap]
file delete -force $dir
file mkdir $dir
check_error mim_small "*-w 1 out of range*" [list irc::mimcap -w 1 -l 10 -name bad -dir $dir]
check_error mim_grid "*-l 7.001 is off the 0.005 um grid*" [list irc::mimcap -w 7 -l 7.001 -name bad -dir $dir]
check mim_nothing_written [expr {[glob -nocomplain -directory $dir *] eq ""}]
irc::mimcap -w 10 -l 10 -name tcdg -dir $dir
irc::mimcap -w 7 -l 7 -name tcout -dir $dir
set fh [open [file join $dir tcdg.spice]]; set sp [read $fh]; close $fh
check mim_spice [regexp {XC1 C0 C1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1} $sp] $sp
set so [file join $::root flow signoff.tcl]
foreach c {tcdg tcout} {
    check drc_$c [expr {![catch {exec tclsh $so drc $c $dir} out]}] [string map {\n { }} $out]
    check lvs_$c [expr {![catch {exec tclsh $so lvs $c $dir} out]}] [string map {\n { }} $out]
}
} err]} {
    check test_script 0 "error: [string map {\n { }} $err]"
}
tdone
