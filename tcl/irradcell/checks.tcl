# Geometry checks that run on the saved .mag text, in any Tcl 8.6 (tclsh,
# magic, xschem): a .mag reader, hierarchy flattening, and the ring check.
#
#   irc::mag_read PATH              -> dict (see below), coordinates in um
#   irc::mag_flat CELL DIR ?LAYERS? -> dict layer -> rects of the whole
#                                      hierarchy, in CELL's coordinates (um)
#   irc::ringcheck CELL DIR ?-pitch P?
#        -> {ok lines}: ok 1 when every ring in CELL's hierarchy is closed,
#           contacted along every side (gap <= P, licon and mcon), tied to a
#           port of its net, and encloses every device of the cell it guards.
#
# A ring is the paint of a cell carrying the property irc_ring (ptap|ntap),
# written by irc::ring; its net is the property irc_ring_net. The guarded
# devices are all transistors in that cell's subtree. Extraction cannot see
# substrate coupling, so this is the only check that the ring is whole.

namespace eval irc {
    # transistor layers of the Magic sky130A tech (any of these is a device)
    variable mos_layers {nmos nmoslvt nmoshvt nmosesd pmos pmoslvt pmoshvt
        pmosmvt nmosmvt mvnmos mvpmos nnmos nshort pshort}
    variable ring_layers {
        ptap {tap {psubdiff psubdiffcont} cont {psubdiffcont}}
        ntap {tap {nsubdiff nsubdiffcont} cont {nsubdiffcont}}
    }
}

# Parse one .mag file. Returns dict:
#   rects  dict layer -> list of {x1 y1 x2 y2} (um)
#   uses   list of dicts {cell inst path t {a b c d e f} box {x1 y1 x2 y2}} (um)
#   labels list of dicts {layer rect text port 0|1}
#   props  dict key -> value
proc irc::mag_read {path} {
    if {![file exists $path]} { error "irc::mag_read: no file $path" }
    set fh [open $path]; set txt [read $fh]; close $fh
    set u 0.01
    set rects [dict create]; set uses {}; set labels {}; set props [dict create]
    set layer ""; set cur ""
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            magscale { set u [expr {0.01 * [lindex $w 1] / double([lindex $w 2])}] }
            << { set layer [lindex $w 1] }
            rect {
                if {$layer in {checkpaint labels properties end}} { continue }
                set r {}
                foreach v [lrange $w 1 4] { lappend r [expr {$v * $u}] }
                dict lappend rects $layer $r
            }
            use {
                if {$cur ne ""} { lappend uses $cur }
                set cur [dict create cell [lindex $w 1] inst [lindex $w 2] \
                    path [lindex $w 3] t {1 0 0 0 1 0} box {0 0 0 0}]
            }
            transform {
                lassign [lrange $w 1 6] a b c d e f
                dict set cur t [list $a $b [expr {$c*$u}] $d $e [expr {$f*$u}]]
            }
            box {
                if {$cur ne ""} {
                    set r {}
                    foreach v [lrange $w 1 4] { lappend r [expr {$v * $u}] }
                    dict set cur box $r
                    lappend uses $cur
                    set cur ""
                }
            }
            rlabel - flabel {
                # rlabel LAYER x1 y1 x2 y2 rot TEXT ; flabel LAYER sticky x1 y1 x2 y2 ... TEXT
                set k [expr {[lindex $w 0] eq "flabel" ? 3 : 2}]
                set r {}
                foreach v [lrange $w $k [expr {$k + 3}]] { lappend r [expr {$v * $u}] }
                lappend labels [dict create layer [lindex $w 1] rect $r text [lindex $w end] port 0]
            }
            port {
                if {[llength $labels]} {
                    set l [lindex $labels end]
                    dict set l port 1
                    lset labels end $l
                }
            }
            string {
                if {$layer eq "properties"} { dict set props [lindex $w 1] [lrange $w 2 end] }
            }
        }
    }
    if {$cur ne ""} { lappend uses $cur }
    return [dict create rects $rects uses $uses labels $labels props $props unit $u]
}

proc irc::xform_rect {t r} {
    lassign $t a b c d e f
    lassign $r x1 y1 x2 y2
    set xa [expr {$a*$x1 + $b*$y1 + $c}]; set ya [expr {$d*$x1 + $e*$y1 + $f}]
    set xb [expr {$a*$x2 + $b*$y2 + $c}]; set yb [expr {$d*$x2 + $e*$y2 + $f}]
    return [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
}

proc irc::xform_compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner A B C D E F
    return [list [expr {$a*$A + $b*$D}] [expr {$a*$B + $b*$E}] [expr {$a*$C + $b*$F + $c}] \
                 [expr {$d*$A + $e*$D}] [expr {$d*$B + $e*$E}] [expr {$d*$C + $e*$F + $f}]]
}

# Find a child's .mag: the use line's path (relative to the parent), else the
# parent's folder.
proc irc::mag_find {cell dir upath} {
    foreach d [list [file join $dir $upath] $dir] {
        set p [file join $d $cell.mag]
        if {[file exists $p]} { return $p }
    }
    error "irc: cell $cell not found (looked in $dir)"
}

# Walk the hierarchy from CELL; calls back with (cellname, magdict, transform, dir).
proc irc::mag_walk {cell dir cb {t {1 0 0 0 1 0}} {depth 0}} {
    if {$depth > 20} { error "irc: hierarchy too deep at $cell" }
    set path [mag_find $cell $dir ""]
    set m [mag_read $path]
    {*}$cb $cell $m $t [file dirname $path]
    foreach u [dict get $m uses] {
        set cp [mag_find [dict get $u cell] [file dirname $path] [dict get $u path]]
        mag_walk [dict get $u cell] [file dirname $cp] $cb [xform_compose $t [dict get $u t]] [expr {$depth + 1}]
    }
}

# All rects of the given layers in the whole hierarchy (in CELL coordinates).
proc irc::mag_flat {cell dir {layers ""}} {
    variable _flat [dict create]
    variable _flat_layers $layers
    mag_walk $cell $dir irc::_flat_cb
    return $_flat
}
proc irc::_flat_cb {cell m t d} {
    variable _flat; variable _flat_layers
    dict for {l rs} [dict get $m rects] {
        if {$_flat_layers ne "" && $l ni $_flat_layers} { continue }
        foreach r $rs { dict lappend _flat $l [xform_rect $t $r] }
    }
}

proc irc::mos_rects {cell dir} {
    variable mos_layers
    set out {}
    dict for {l rs} [mag_flat $cell $dir $mos_layers] { lappend out {*}$rs }
    return $out
}

# ------------------------------------------------------------- raster helpers
# Rasterise rect lists on the grid of their own edge coordinates.
proc irc::grid_axes {rectlists} {
    set xs {}; set ys {}
    foreach rl $rectlists {
        foreach r $rl { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    }
    set xs [lsort -real -unique [concat $xs]]
    set ys [lsort -real -unique [concat $ys]]
    return [list [dedup_axis $xs] [dedup_axis $ys]]
}
proc irc::dedup_axis {v} {
    set out {}
    foreach x $v {
        if {[llength $out] && abs($x - [lindex $out end]) < 1e-6} { continue }
        lappend out $x
    }
    return $out
}
proc irc::axis_index {axis v} {
    # index of the coordinate v in the sorted axis (exact within 1e-6)
    set lo 0; set hi [expr {[llength $axis] - 1}]
    while {$lo <= $hi} {
        set mid [expr {($lo + $hi) / 2}]
        set x [lindex $axis $mid]
        if {abs($x - $v) < 1e-6} { return $mid }
        if {$x < $v} { set lo [expr {$mid + 1}] } else { set hi [expr {$mid - 1}] }
    }
    error "irc: coordinate $v not on axis"
}

# ------------------------------------------------------------- ring check
proc irc::ringcheck {cell dir args} {
    set o [parseargs irc::ringcheck {{-pitch 2.0 {num 0.2 100}}} $args]
    set pitch [dict get $o pitch]
    variable _rings {}
    mag_walk $cell $dir irc::_ring_cb
    set lines {}
    set ok 1
    if {![llength $_rings]} {
        return [list 0 [list "FAIL $cell: no ring (no cell with property irc_ring in its hierarchy)"]]
    }
    foreach rg $_rings {
        lassign $rg rcell m rdir
        lassign [ring_one $rcell $m $rdir $pitch] rok rl
        if {!$rok} { set ok 0 }
        lappend lines {*}$rl
    }
    return [list $ok $lines]
}
proc irc::_ring_cb {cell m t d} {
    variable _rings
    if {[dict exists [dict get $m props] irc_ring]} { lappend _rings [list $cell $m $d] }
}

# Check the ring drawn in cell rcell (its own paint); returns {ok lines}.
proc irc::ring_one {rcell m rdir pitch} {
    variable ring_layers
    set props [dict get $m props]
    set kind [lindex [dict get $props irc_ring] 0]
    set net [expr {[dict exists $props irc_ring_net] ? [lindex [dict get $props irc_ring_net] 0] : ""}]
    if {![dict exists $ring_layers $kind]} { return [list 0 [list "FAIL $rcell: unknown ring kind '$kind'"]] }
    set rects [dict get $m rects]
    set tap {}
    foreach l [dict get $ring_layers $kind tap] {
        if {[dict exists $rects $l]} { lappend tap {*}[dict get $rects $l] }
    }
    set cont {}
    foreach l [dict get $ring_layers $kind cont] {
        if {[dict exists $rects $l]} { lappend cont {*}[dict get $rects $l] }
    }
    set mcon [expr {[dict exists $rects viali] ? [dict get $rects viali] : {}}]
    set ok 1; set lines {}
    set tag "ring $rcell ($kind)"
    if {![llength $tap]} { return [list 0 [list "FAIL $tag: no tap paint"]] }
    # devices of the guarded subtree (children of the ring cell)
    set devs {}
    foreach u [dict get $m uses] {
        set cp [mag_find [dict get $u cell] $rdir [dict get $u path]]
        foreach r [mos_rects [dict get $u cell] [file dirname $cp]] {
            lappend devs [xform_rect [dict get $u t] $r]
        }
    }
    dict for {l rs} $rects {
        if {$l in $irc::mos_layers} { lappend devs {*}$rs }
    }
    # 1. closed: rasterise the tap, flood the outside, what is left is inside
    lassign [grid_axes [list $tap $devs]] xs ys
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set grid [dict create]
    foreach r $tap {
        lassign $r a b c d
        set i1 [axis_index $xs $a]; set i2 [axis_index $xs $c]
        set j1 [axis_index $ys $b]; set j2 [axis_index $ys $d]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} { dict set grid $i,$j T }
        }
    }
    # flood from a frame one cell outside the grid
    set out [dict create]
    set stack {}
    for {set i -1} {$i <= $nx} {incr i} { lappend stack $i,-1 $i,$ny }
    for {set j -1} {$j <= $ny} {incr j} { lappend stack -1,$j $nx,$j }
    foreach s $stack { dict set out $s 1 }
    while {[llength $stack]} {
        set s [lindex $stack end]
        set stack [lreplace $stack end end]
        lassign [split $s ,] i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ii [expr {$i + $di}]; set jj [expr {$j + $dj}]
            if {$ii < -1 || $jj < -1 || $ii > $nx || $jj > $ny} { continue }
            set k $ii,$jj
            if {[dict exists $out $k] || [dict exists $grid $k]} { continue }
            dict set out $k 1
            lappend stack $k
        }
    }
    set inside {}
    set ix1 1e9; set iy1 1e9; set ix2 -1e9; set iy2 -1e9
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![dict exists $out $i,$j] && ![dict exists $grid $i,$j]} {
                lappend inside $i,$j
                set ix1 [expr {min($ix1, [lindex $xs $i])}]; set ix2 [expr {max($ix2, [lindex $xs $i+1])}]
                set iy1 [expr {min($iy1, [lindex $ys $j])}]; set iy2 [expr {max($iy2, [lindex $ys $j+1])}]
            }
        }
    }
    if {![llength $inside]} {
        return [list 0 [list "FAIL $tag: not closed (the tap paint encloses nothing: a segment is missing)"]]
    }
    lappend lines "PASS $tag: closed, inside [um $ix1],[um $iy1] .. [um $ix2],[um $iy2]"
    # 2. encloses every device
    set insd [dict create]
    foreach k $inside { dict set insd $k 1 }
    set nout 0; set first ""
    if {![llength $devs]} {
        set ok 0; lappend lines "FAIL $tag: guards no device"
    }
    foreach r $devs {
        lassign $r a b c d
        set i1 [axis_index $xs $a]; set i2 [axis_index $xs $c]
        set j1 [axis_index $ys $b]; set j2 [axis_index $ys $d]
        set bad 0
        for {set i $i1} {$i < $i2 && !$bad} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                if {![dict exists $insd $i,$j]} { set bad 1; break }
            }
        }
        if {$bad} { incr nout; if {$first eq ""} { set first "[um $a],[um $b]" } }
    }
    if {$nout} {
        set ok 0; lappend lines "FAIL $tag: $nout of [llength $devs] device rects not enclosed (first at $first)"
    } elseif {[llength $devs]} {
        lappend lines "PASS $tag: encloses all [llength $devs] device rects"
    }
    # 3. contacted along every side (licon and mcon), no gap above pitch
    set X1 1e9; set Y1 1e9; set X2 -1e9; set Y2 -1e9
    foreach r $tap {
        lassign $r a b c d
        set X1 [expr {min($X1,$a)}]; set Y1 [expr {min($Y1,$b)}]
        set X2 [expr {max($X2,$c)}]; set Y2 [expr {max($Y2,$d)}]
    }
    set sides [list \
        bottom [list $ix1 $Y1 $ix2 $iy1] x [list $ix1 $ix2] \
        top    [list $ix1 $iy2 $ix2 $Y2] x [list $ix1 $ix2] \
        left   [list $X1 $iy1 $ix1 $iy2] y [list $iy1 $iy2] \
        right  [list $ix2 $iy1 $X2 $iy2] y [list $iy1 $iy2]]
    foreach {side reg ax span} $sides {
        foreach {what rl} [list licon $cont mcon $mcon] {
            set gap [side_gap $rl $reg $ax $span]
            if {$gap < 0} {
                set ok 0; lappend lines "FAIL $tag: $side side has no $what"
            } elseif {$gap > $pitch + 1e-6} {
                set ok 0; lappend lines "FAIL $tag: $side side $what gap [um $gap] um > pitch $pitch um"
            }
        }
    }
    if {$ok} { lappend lines "PASS $tag: licon and mcon on every side, gaps <= $pitch um" }
    # 4. tied to a port of its net through metal1
    set m1 {}
    foreach l {metal1 viali} { if {[dict exists $rects $l]} { lappend m1 {*}[dict get $rects $l] } }
    set seeds {}
    foreach r $mcon { if {[rect_touches_any $r $tap]} { lappend seeds $r } }
    set comp [rect_component $m1 $seeds]
    set tied 0
    foreach lab [dict get $m labels] {
        if {![dict get $lab port] || [dict get $lab layer] ne "metal1"} { continue }
        if {$net ne "" && [dict get $lab text] ne $net} { continue }
        if {[rect_touches_any [dict get $lab rect] $comp]} { set tied 1; set pin [dict get $lab text] }
    }
    if {$tied} {
        lappend lines "PASS $tag: tied to port $pin on metal1"
    } else {
        set ok 0; lappend lines "FAIL $tag: not tied to a metal1 port[expr {$net ne {} ? " named $net" : {}}]"
    }
    return [list $ok $lines]
}

# Largest uncovered stretch of span along axis ax by rects rl clipped to the
# side region reg; -1 when nothing covers it.
proc irc::side_gap {rl reg ax span} {
    lassign $reg rx1 ry1 rx2 ry2
    set iv {}
    foreach r $rl {
        lassign $r a b c d
        if {$c <= $rx1 || $a >= $rx2 || $d <= $ry1 || $b >= $ry2} { continue }
        if {$ax eq "x"} { lappend iv [list $a $c] } else { lappend iv [list $b $d] }
    }
    if {![llength $iv]} { return -1 }
    lassign $span s e
    set pos $s; set gap 0.0
    foreach v [lsort -real -index 0 $iv] {
        lassign $v a b
        if {$a > $pos} { set gap [expr {max($gap, min($a,$e) - $pos)}] }
        set pos [expr {max($pos, $b)}]
    }
    if {$pos < $e} { set gap [expr {max($gap, $e - $pos)}] }
    return $gap
}

proc irc::rect_touches {p q} {
    lassign $p a b c d; lassign $q e f g h
    return [expr {$a <= $g + 1e-9 && $e <= $c + 1e-9 && $b <= $h + 1e-9 && $f <= $d + 1e-9}]
}
proc irc::rect_touches_any {r rl} {
    foreach q $rl { if {[rect_touches $r $q]} { return 1 } }
    return 0
}
# Rects of rl connected (touching) to any seed.
proc irc::rect_component {rl seeds} {
    set in {}; set rest $rl; set front $seeds
    while {[llength $front]} {
        set next {}; set keep {}
        foreach r $rest {
            if {[rect_touches_any $r $front]} { lappend next $r } else { lappend keep $r }
        }
        lappend in {*}$next
        set rest $keep; set front $next
    }
    return [concat $seeds $in]
}
