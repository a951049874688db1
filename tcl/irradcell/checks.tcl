# Geometry checks that run on the saved .mag text, in any Tcl 8.6 (tclsh,
# magic, xschem): a .mag reader, hierarchy flattening, and the ring check.
#
#   irc::mag_read PATH              -> dict (see below), coordinates in um
#   irc::mag_flat CELL DIR ?LAYERS? -> dict layer -> rects of the whole
#                                      hierarchy, in CELL's coordinates (um)
#   irc::ringcheck CELL DIR ?-pitch P?   (P default: rules.tcl ring_pitch)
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
    # the default is the rule table's pitch, so a call without -pitch checks
    # what make ringcheck checks
    set o [parseargs irc::ringcheck [list [list -pitch [pitch ring_pitch] {num 0.2 100}]] $args]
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

# Check the ring drawn in cell rcell (its own paint); returns {ok lines}:
# closed, enclosing every guarded device, contacted on every side, tied.
proc irc::ring_one {rcell m rdir pitch} {
    set rg [ring_parts $rcell $m $rdir]
    if {[dict exists $rg fail]} { return [list 0 [list [dict get $rg fail]]] }
    set tag [dict get $rg tag]
    set in [ring_inside [dict get $rg tap] [dict get $rg devs]]
    if {![llength [dict get $in cells]]} {
        return [list 0 [list "FAIL $tag: not closed (the tap paint encloses nothing: a segment is missing)"]]
    }
    lassign [dict get $in bbox] ix1 iy1 ix2 iy2
    set lines [list "PASS $tag: closed, inside [um $ix1],[um $iy1] .. [um $ix2],[um $iy2]"]
    lassign [ring_encloses $tag [dict get $rg devs] $in] ok l1
    # the contacts' PASS line stands only when all before it passed
    lassign [ring_contacted $tag $rg [dict get $in bbox] $pitch $ok] ok2 l2
    lassign [ring_tied $tag $rg $m] ok3 l3
    return [list [expr {$ok && $ok2 && $ok3}] [concat $lines $l1 $l2 $l3]]
}

# What the check reads of a ring cell: dict kind net tag tap cont mcon devs
# (rect lists; devs: the guarded subtree's transistors and the cell's own),
# or dict fail LINE when there is no ring to check.
proc irc::ring_parts {rcell m rdir} {
    variable ring_layers
    variable mos_layers
    set props [dict get $m props]
    set kind [lindex [dict get $props irc_ring] 0]
    set net [expr {[dict exists $props irc_ring_net] ? [lindex [dict get $props irc_ring_net] 0] : ""}]
    if {![dict exists $ring_layers $kind]} { return [dict create fail "FAIL $rcell: unknown ring kind '$kind'"] }
    set rects [dict get $m rects]
    set pick {{rects layers} {
        set out {}
        foreach l $layers { if {[dict exists $rects $l]} { lappend out {*}[dict get $rects $l] } }
        return $out
    }}
    set tap [apply $pick $rects [dict get $ring_layers $kind tap]]
    set tag "ring $rcell ($kind)"
    if {![llength $tap]} { return [dict create fail "FAIL $tag: no tap paint"] }
    set devs {}
    foreach u [dict get $m uses] {
        set cp [mag_find [dict get $u cell] $rdir [dict get $u path]]
        foreach r [mos_rects [dict get $u cell] [file dirname $cp]] {
            lappend devs [xform_rect [dict get $u t] $r]
        }
    }
    lappend devs {*}[apply $pick $rects $mos_layers]
    return [dict create kind $kind net $net tag $tag tap $tap devs $devs \
        cont [apply $pick $rects [dict get $ring_layers $kind cont]] \
        mcon [apply $pick $rects viali] m1 [apply $pick $rects {metal1 viali}]]
}

# Rasterise the tap on the grid of its own and the devices' edges and flood
# the outside from a frame around it: what is neither tap nor outside is
# inside. Returns dict xs ys (the axes), tap (cells i,j of tap), cells (the
# inside's i,j) and bbox (the inside's extent).
proc irc::ring_inside {tap devs} {
    lassign [grid_axes [list $tap $devs]] xs ys
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set grid [raster $tap $xs $ys]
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
    set inside [dict create]
    set ix1 1e9; set iy1 1e9; set ix2 -1e9; set iy2 -1e9
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![dict exists $out $i,$j] && ![dict exists $grid $i,$j]} {
                dict set inside $i,$j 1
                set ix1 [expr {min($ix1, [lindex $xs $i])}]; set ix2 [expr {max($ix2, [lindex $xs $i+1])}]
                set iy1 [expr {min($iy1, [lindex $ys $j])}]; set iy2 [expr {max($iy2, [lindex $ys $j+1])}]
            }
        }
    }
    return [dict create xs $xs ys $ys tap $grid cells [dict keys $inside] inside $inside \
        bbox [list $ix1 $iy1 $ix2 $iy2]]
}

# The grid cells i,j (a dict) covered by rects on axes xs, ys.
proc irc::raster {rects xs ys} {
    set grid [dict create]
    foreach r $rects {
        lassign $r a b c d
        set i1 [axis_index $xs $a]; set i2 [axis_index $xs $c]
        set j1 [axis_index $ys $b]; set j2 [axis_index $ys $d]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} { dict set grid $i,$j T }
        }
    }
    return $grid
}

# Every device rect inside the ring: {ok lines}.
proc irc::ring_encloses {tag devs in} {
    if {![llength $devs]} { return [list 0 [list "FAIL $tag: guards no device"]] }
    set xs [dict get $in xs]; set ys [dict get $in ys]
    set insd [dict get $in inside]
    set nout 0; set first ""
    foreach r $devs {
        set cells [dict keys [raster [list $r] $xs $ys]]
        if {[llength [lmap k $cells { if {[dict exists $insd $k]} continue; set k }]]} {
            incr nout
            if {$first eq ""} { lassign $r a b; set first "[um $a],[um $b]" }
        }
    }
    if {$nout} {
        return [list 0 [list "FAIL $tag: $nout of [llength $devs] device rects not enclosed (first at $first)"]]
    }
    return [list 1 [list "PASS $tag: encloses all [llength $devs] device rects"]]
}

# Licon and mcon along every side of the ring, no gap above pitch: {ok
# lines}; the PASS line only when prior (the checks before) passed too.
proc irc::ring_contacted {tag rg inner pitch prior} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign [bbox_of [lmap r [dict get $rg tap] {concat tap $r}]] X1 Y1 X2 Y2
    set sides [list \
        bottom [list $ix1 $Y1 $ix2 $iy1] x [list $ix1 $ix2] \
        top    [list $ix1 $iy2 $ix2 $Y2] x [list $ix1 $ix2] \
        left   [list $X1 $iy1 $ix1 $iy2] y [list $iy1 $iy2] \
        right  [list $ix2 $iy1 $X2 $iy2] y [list $iy1 $iy2]]
    set ok 1; set lines {}
    foreach {side reg ax span} $sides {
        foreach {what rl} [list licon [dict get $rg cont] mcon [dict get $rg mcon]] {
            set gap [side_gap $rl $reg $ax $span]
            if {$gap < 0} {
                set ok 0; lappend lines "FAIL $tag: $side side has no $what"
            } elseif {$gap > $pitch + 1e-6} {
                set ok 0; lappend lines "FAIL $tag: $side side $what gap [um $gap] um > pitch $pitch um"
            }
        }
    }
    if {$ok && $prior} { lappend lines "PASS $tag: licon and mcon on every side, gaps <= $pitch um" }
    return [list $ok $lines]
}

# The ring's metal1 (from the mcon on its tap) reaches a metal1 port of its
# net: {ok lines}.
proc irc::ring_tied {tag rg m} {
    set net [dict get $rg net]
    set seeds {}
    foreach r [dict get $rg mcon] { if {[rect_touches_any $r [dict get $rg tap]]} { lappend seeds $r } }
    set comp [rect_component [dict get $rg m1] $seeds]
    foreach lab [dict get $m labels] {
        if {![dict get $lab port] || [dict get $lab layer] ne "metal1"} { continue }
        if {$net ne "" && [dict get $lab text] ne $net} { continue }
        if {[rect_touches_any [dict get $lab rect] $comp]} { set pin [dict get $lab text] }
    }
    if {[info exists pin]} { return [list 1 [list "PASS $tag: tied to port $pin on metal1"]] }
    return [list 0 [list "FAIL $tag: not tied to a metal1 port[expr {$net ne {} ? " named $net" : {}}]"]]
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
