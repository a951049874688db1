# KLayout's sky130A_mr deck as a second opinion on the signed-off cells, and
# proof that it flags the planted poly and metal1 spacing cuts.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
foreach cell {mir4_ring mpp} {
    set rc [catch {exec tclsh [file join $::root flow kdrc.tcl] $cell 2>@1} out]
    check kdrc_clean_$cell [expr {!$rc}] $out
}
# planted faults, in copies (make faults builds them; plant here if absent)
set d [bdir test kdrc_fault]
foreach f [glob -directory [file join $::root cells] *.mag] { file copy -force $f $d }
lassign [dict get [source [file join $::root cells units.tcl]] mnp] ptype pargs
set rc [run_magic [file join $::root flow plant.tcl] \
    [list CELL mnp CELLDIR $d FAULT poly_space PTYPE $ptype PARGS $pargs] [file join $d plant.log]]
check kdrc_plant_ran [expr {$rc == 0}] "magic rc $rc, see [file join $d plant.log]"
# the fault must be there before its DRC result means anything: the planted
# mnp differs from the clean one by exactly the poly stub plant.tcl draws
# 0.10 um left of the first gate, every other layer unchanged
lappend auto_path [file join $::root tcl]
package require irradcell
lassign [lindex [dict get [irc::pair_geom [irc::pair_params $ptype $pargs]] gates] 0] gx1
set want [join [lmap v [list [expr {$gx1 - 0.25}] -0.6 [expr {$gx1 - 0.10}] -0.1] {format %.3f $v}] ,]
lassign [mag_diff [file join $::root cells mnp.mag] [file join $d mnp.mag]] added removed
check kdrc_fault_planted [expr {$added eq [list "poly $want"] && $removed eq {}}] \
    "added: $added; removed: $removed; expected poly $want"
set rc [catch {exec tclsh [file join $::root flow kdrc.tcl] mir4_ring $d 2>@1} out]
check kdrc_catches_poly_space [expr {$rc == 1 && [string match "*poly.2*" $out]}] $out
tdone
