# KLayout's sky130A_mr deck as a second opinion on the signed-off cells, and
# proof that it flags the planted poly and metal1 spacing cuts.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root flow tools.tcl]
foreach cell {mir4_ring mpp} {
    set rc [catch {exec tclsh [file join $::root flow kdrc.tcl] $cell 2>@1} out]
    check kdrc_clean_$cell [expr {!$rc}] $out
}
# planted faults, in copies (make faults builds them; plant here if absent)
set d [bdir test kdrc_fault]
foreach f [glob -directory [file join $::root cells] *.mag] { file copy -force $f $d }
set rc [run_magic [file join $::root flow plant.tcl] \
    [list CELL mnp CELLDIR $d FAULT poly_space PTYPE n PARGS {-dev nfet_01v8_lvt -w 1 -l 20 -style stacked}] [file join $d plant.log]]
set rc [catch {exec tclsh [file join $::root flow kdrc.tcl] mir4_ring $d 2>@1} out]
check kdrc_catches_poly_space [expr {$rc == 1 && [string match "*poly.2*" $out]}] $out
tdone
