# irc::mirror with several outputs (-ratio A:B1:...:Bn): pins IN OUT1..OUTn,
# sequences (ABBA palindrome with at most one odd group, ABAB, literal),
# clear errors, and the curmon bias mirror (5:4:1:1:1, 2 rows) and a 4:4:2
# common-centroid mirror are DRC-clean and LVS-clean against their views.
source [file join [file dirname [info script]] lib.tcl]
if {[catch {
package require irradcell
set dir [file join $::root build test mirror_multi]
file delete -force $dir
file mkdir $dir
irc::pair n -dev nfet_01v8_lvt -w 4 -l 4 -style stacked -name tmnb -dir $dir
set before [lsort [glob -nocomplain -directory $dir *]]
foreach {name pat argl} {
    abba_odd    "*ABBA cannot hold ratio 5:4:1:1:1: groups A, C, D, E are odd*" {-ratio 5:4:1:1:1 -pattern ABBA}
    literal_cnt "*cannot hold ratio 2:2:1*has 1:2:2 units*"  {-ratio 2:2:1 -pattern ABBCC}
    literal_let "*-pattern 'ABX' not allowed*letters ABC*"    {-ratio 1:1:1 -pattern ABX}
    part_zero   "*every part must be an integer 1..64*"      {-ratio 1:0:2}
    too_many    "*at most 8 outputs*"                         {-ratio 1:1:1:1:1:1:1:1:1:1}
    rows        "*7 units do not split into 2 equal rows*"    {-ratio 5:1:1 -pattern ABAB -rows 2}
} {
    check_error mm_$name $pat [list irc::mirror -unit tmnb {*}$argl -name bad -dir $dir]
}
check mm_nothing_written [expr {[lsort [glob -nocomplain -directory $dir *]] eq $before}]
set s [irc::mirror_sequence_n ABBA {4 4 2} 1]
check mm_abba_palindrome [expr {$s eq [string reverse $s] && [regexp -all C $s] == 2}] $s
set s [irc::mirror_sequence_n ABAB {5 4 1 1 1} 1]
check mm_abab_counts [expr {[string length $s] == 12 && [regexp -all A $s] == 5 && [regexp -all E $s] == 1}] $s
check mm_two_groups_unchanged [expr {[irc::mirror_sequence ABBA 1 4 1] eq "BBABB"}]
irc::mirror -unit tmnb -ratio 5:4:1:1:1 -pattern ABABCADEBABA -rows 2 -dummies 1 -name tmbias -dir $dir
irc::mirror -unit tmnb -ratio 4:4:2 -pattern ABBA -dummies 1 -name tmb3 -dir $dir
set fh [open [file join $dir tmbias.spice]]; set sp [read $fh]; close $fh
check mm_pins [regexp {\.subckt tmbias IN OUT1 OUT2 OUT3 OUT4 VSS} $sp] $sp
check mm_units [expr {[regexp -all -line {^XA\d+ IN IN VSS VSS tmnb} $sp] == 5 && [regexp -all -line {^XB\d+ OUT1 IN} $sp] == 4 && [regexp -all -line {^XE\d+ OUT4 IN} $sp] == 1}]
set so [file join $::root flow signoff.tcl]
foreach c {tmbias tmb3} {
    check drc_$c [expr {![catch {exec tclsh $so drc $c $dir} out]}] [string map {\n { }} $out]
    check lvs_$c [expr {![catch {exec tclsh $so lvs $c $dir} out]}] [string map {\n { }} $out]
}
} err]} {
    check test_script 0 "error: [string map {\n { }} $err]"
}
tdone
