# The LVS gate at its edge (issue 24): netgen's W/L tolerance. The kit's
# setup file gives every MOS device, sky130_fd_pr__nfet_01v8_lvt among them
# ($PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl, MOS section):
#     property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}
# (and the same for -circuit2). netgen compares a double property as
# (base/netcmp.c, PropertyCheckMismatch)
#     pd = 2 |a - b| / (a + b);  a property error when pd > tolerance
# so from a layout value a, the schematic value is flagged when it grows by
# more than 2ta/(2-t) or shrinks by more than 2ta/(2+t) (not the same: the
# delta is relative to the mean). The test reads t from the setup file the
# way netgen runs it, derives on the 1 nm step (the GDS database unit) the
# smallest change of each side that must be flagged and the largest that
# must not, plants each in the schematic netlist of the signed-off unit mnp
# (cells/mnp.spice, device XMB) against mnp's extracted layout, and holds
# flow/signoff.tcl's netgen_compare (TOOLNOTES 4: "Final result: Circuits
# match uniquely." and no "Property errors") to flag the first, as a W or L
# property error only, and pass the second.
# XMB (the D-side device), not XMA: mnp's stack is symmetric under D <-> S,
# and with XMA changed netgen resolves the symmetry by property value onto
# the swapped pairing and ends in "Top level cell failed pin matching" on
# top of the property error (measured): flagged too, but not by the
# property alone.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
set ::signoff_lib 1
source [file join $::root flow signoff.tcl]
check_env {magic netgen}
set env(BUILD) [file join [build_root] test lvs_tolerance]
file delete -force $env(BUILD)
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
set dev sky130_fd_pr__nfet_01v8_lvt
set step 0.001

# The tolerance {key value ...} the setup file gives DEV in circuit CIRC
# (1 or 2): the file runs in a child interpreter where DEV is the one cell
# of both circuits and every other netgen command does nothing (returns 0).
proc setup_tolerance {file dev circ} {
    set i [interp create]
    $i eval {proc unknown args { return 0 }}
    $i eval [list proc cells args [list return [list $dev]]]
    $i eval {set ::tol {}}
    $i eval {proc property {cls args} {
        if {[lindex $args 0] eq "tolerance"} { lappend ::tol $cls [concat {*}[lrange $args 1 end]] }
    }}
    $i eval [list source $file]
    set tol {}
    foreach {cls kv} [$i eval {set ::tol}] { if {$cls eq "-circuit$circ $dev"} { set tol $kv } }
    interp delete $i
    if {$tol eq ""} { error "$file: no tolerance for -circuit$circ $dev" }
    return $tol
}
set tol1 [setup_tolerance $setup $dev 1]
set tol2 [setup_tolerance $setup $dev 2]
check lvs_tol_read [expr {[dict exists $tol1 w] && [dict exists $tol1 l]}] "-circuit1 $dev: $tol1"
check lvs_tol_both_circuits [expr {$tol1 eq $tol2}] "circuit1 $tol1, circuit2 $tol2"
puts "netgen tolerance of $dev in [file tail $setup]: $tol1"

# the signed-off unit's layout, extracted as the sign-off does
set lay [extract mnp [file join $::root cells] lvs]
set fh [open [file join $::root cells mnp.spice]]; set sch [read $fh]; close $fh
set work [bdir lvs_tol]
proc write_sch {name text} {
    set f [file join $::work $name.spice]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
lassign [netgen_compare $lay [write_sch clean $sch] mnp clean $work] rc msg
check lvs_tol_clean_match [expr {$rc == 0}] $msg

# device NAME's line of a netlist, its value of KEY, the netlist with VALUE there
proc dev_line {sch name} {
    if {![regexp -line "^$name .*\$" $sch line]} { error "cells/mnp.spice: no $name line" }
    return $line
}
proc dev_value {sch name key} {
    if {![regexp -nocase "\\s$key=(\[0-9.eE+-\]+)" [dev_line $sch $name] -> v]} { error "$name: no $key" }
    return $v
}
proc dev_with {sch name key value} {
    set line [dev_line $sch $name]
    regsub -nocase "(\\s$key=)\[0-9.eE+-\]+" $line "\\1$value" new
    return [string map [list $line $new] $sch]
}

# netgen's verdict by its own rule, for the amounts (the test's arithmetic)
proc netgen_flags {a b t} { expr {2.0 * abs($a - $b) / ($a + $b) > $t} }
foreach key {W L} {
    set a [dev_value $sch XMB $key]
    set t [dict get $tol1 [string tolower $key]]
    # the change at which pd reaches t, growing and shrinking
    foreach {side lim} [list up [expr {2.0 * $t * $a / (2.0 - $t)}] down [expr {2.0 * $t * $a / (2.0 + $t)}]] {
        set k [expr {int(floor($lim / $step))}]
        check lvs_tol_${key}_${side}_off_step [expr {abs($lim / $step - round($lim / $step)) > 1e-6}] \
            "the boundary $lim um falls on a $step um step: floating point would decide it"
        set sgn [expr {$side eq "up" ? 1 : -1}]
        set pass [format %.3f [expr {$a + $sgn * $k * $step}]]
        set flag [format %.3f [expr {$a + $sgn * ($k + 1) * $step}]]
        # the amounts bracket the boundary by netgen's formula
        check lvs_tol_${key}_${side}_bracket [expr {[netgen_flags $a $flag $t] && ![netgen_flags $a $pass $t]}] "$key $a: $flag, $pass"
        foreach {what v} [list flag $flag pass $pass] {
            set tag ${key}_${side}_$what
            lassign [netgen_compare $lay [write_sch $tag [dev_with $sch XMB $key $v]] mnp $tag $work] rc msg
            set pct [format %.4f [expr {200.0 * abs($v - $a) / ($v + $a)}]]
            puts "  $key $a -> $v (delta $pct %, tolerance [expr {100 * $t}] %): [expr {$rc ? "FLAGGED" : "match"}] ($msg)"
            if {$what eq "flag"} {
                check lvs_tol_flags_$tag [expr {$rc == 1 && [string match -nocase "property errors: $key circuit1:*" $msg] && ![string match "*;*" $msg]}] $msg
            } else {
                check lvs_tol_passes_$tag [expr {$rc == 0}] $msg
            }
        }
    }
}
tdone
