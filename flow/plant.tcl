# Fault planting (Magic side), on copies of cells under build/ only.
# Env: CELL, CELLDIR (the copy's folder), FAULT, and fault arguments.
# Each fault edits the loaded cell and saves it in place.
#   tap_delete            erase the pair's tap strip (DRC: LU.2/LU.3, nwell.4)
#   mid_short             metal1 from a mid-node column to the S bus (LVS)
#   gate_open X1 Y1 X2 Y2 erase poly across the given box (LVS)
#   poly_space ?D?        draw a poly stub D um (default 0.10) left of the
#                         first gate (DRC poly.2 needs 0.21)
#   m1_space ?D?          draw a metal1 stub D um (default 0.07) above the D
#                         bus (DRC met1.2 needs 0.14)
#   (tests/t_drc_edge.tcl plants both one grid step inside and at the rule)
#   erase LAYERS X1 Y1 X2 Y2   erase layers in a box (um)
#   retype {FROM TO ...}  paint TO over every rect of FROM in the cell's own
#                         paint (a device of another kind in the same place)
if {[catch {
    package require irradcell
    addpath $env(CELLDIR)
    cd $env(CELLDIR)
    load $env(CELL) -silent
    snap internal
    box values 0 0 0 0
    proc ubox {x1 y1 x2 y2} { irc::lay_box $x1 $y1 $x2 $y2 }
    set fault $env(FAULT)
    set a [expr {[info exists env(FARGS)] ? $env(FARGS) : ""}]
    # geometry of a pair cell, recomputed from its recorded parameters
    proc pairgeom {} {
        set p [irc::pair_params $::env(PTYPE) $::env(PARGS)]
        return [irc::pair_geom $p]
    }
    # a spacing fault's distance D (um): the first fault argument, else DEF
    proc fdist {fault a def} {
        set d [lindex $a 0]
        if {$d eq ""} { return $def }
        if {![string is double -strict $d] || $d <= 0} { error "$fault: distance D '$d' is not a positive number (um)" }
        if {![irc::ongrid $d]} { error "$fault: distance D $d is off the [irc::r grid] um grid" }
        return $d
    }
    switch -- $fault {
        tap_delete {
            set g [pairgeom]
            foreach r [dict get $g rects] {
                lassign $r layer x1 y1 x2 y2
                if {$layer in {psubdiff nsubdiff}} {
                    ubox $x1 $y1 $x2 $y2
                    erase psubdiff; erase nsubdiff; erase psubdiffcont; erase nsubdiffcont
                }
            }
        }
        mid_short {
            set g [pairgeom]
            # the first mid column next to a source column: metal1 from the
            # mid column down to the S bus level and across to that column
            set cols [dict get $g cols]
            for {set i 0} {$i < [llength $cols] - 1} {incr i} {
                lassign [lindex $cols $i] n1 x1
                lassign [lindex $cols [expr {$i + 1}]] n2 x2
                if {[lsort [list $n1 $n2]] eq {M S}} {
                    ubox [expr {$x2 - 0.03}] -0.9 [expr {$x2 + 0.2}] 0.1
                    paint metal1
                    ubox [expr {$x1 - 0.03}] -0.9 [expr {$x2 + 0.2}] -0.6
                    paint metal1
                    ubox [expr {$x1 - 0.03}] -0.9 [expr {$x1 + 0.2}] 0.1
                    paint metal1
                    break
                }
            }
        }
        poly_space {
            set d [fdist $fault $a 0.10]
            set g [pairgeom]
            lassign [lindex [dict get $g gates] 0] gx1 gx2
            # a poly island (0.15 x 0.5) left of the first gate, d away
            ubox [expr {$gx1 - $d - 0.15}] -0.6 [expr {$gx1 - $d}] -0.1
            paint poly
        }
        m1_space {
            set d [fdist $fault $a 0.07]
            set g [pairgeom]
            foreach pt [dict get $g ports] {
                if {[lindex $pt 0] eq "D"} { lassign [lrange $pt 2 5] x1 y1 x2 y2 }
            }
            # 0.4 um tall: its area clears met1.6 (0.083 um2) at the bus width
            ubox $x1 [expr {$y2 + $d}] $x2 [expr {$y2 + $d + 0.4}]
            paint metal1
        }
        open_net {
            # cut the paint under NET's port label across its long axis, at its middle
            lassign $a net layer
            findlabel $net
            select chunk $layer
            lassign [select bbox] x1 y1 x2 y2
            select clear
            if {$x2 - $x1 >= $y2 - $y1} {
                set xm [expr {($x1 + $x2) / 2}]
                box values [expr {$xm - 60}] [expr {$y1 - 10}] [expr {$xm + 60}] [expr {$y2 + 10}]
            } else {
                set ym [expr {($y1 + $y2) / 2}]
                box values [expr {$x1 - 10}] [expr {$ym - 60}] [expr {$x2 + 10}] [expr {$ym + 60}]
            }
            erase $layer
            foreach v {via1 via2 viali} { erase $v }
        }
        short_nets {
            # bridge the port labels of N1 and N2 with LAYER at the middle of their overlap
            lassign $a n1 n2 layer
            findlabel $n1
            lassign [box values] ax1 ay1 ax2 ay2
            findlabel $n2
            lassign [box values] bx1 by1 bx2 by2
            set xm [expr {(max($ax1, $bx1) + min($ax2, $bx2)) / 2}]
            box values [expr {$xm - 30}] [expr {min($ay1, $by1)}] [expr {$xm + 30}] [expr {max($ay2, $by2)}]
            paint $layer
        }
        ring_cut {
            # delete a 1 um segment of the ring's left side (all its layers)
            lassign $a width
            select top cell
            lassign [box values] x1 y1 x2 y2
            set ym [expr {($y1 + $y2) / 2}]
            box values [expr {$x1 - 10}] [expr {$ym - 100}] [expr {$x1 + round($width / 0.005) + 10}] [expr {$ym + 100}]
            foreach l {psubdiff nsubdiff psubdiffcont nsubdiffcont locali viali metal1} { erase $l }
        }
        via_cut {
            # cut the via stack that joins a child's port to the parent's
            # wiring: CHILD's label PORT gives x (its centre) and y (its
            # bottom + DY); vias and metal2..3 are erased there (0.6 um box)
            lassign $a child inst port dy
            load $child -silent
            box values 0 0 0 0
            findlabel $port
            lassign [box values] lx1 ly1 lx2 ly2
            select top cell
            lassign [box values] cx1 cy1 cx2 cy2
            load $env(CELL) -silent
            box values 0 0 0 0
            select cell $inst
            lassign [box values] ix1 iy1 ix2 iy2
            select clear
            set x [expr {$ix1 - $cx1 + ($lx1 + $lx2) / 2}]
            set y [expr {$iy1 - $cy1 + $ly1 + round($dy / 0.005)}]
            box values [expr {$x - 60}] [expr {$y - 60}] [expr {$x + 60}] [expr {$y + 60}]
            foreach l {via1 via2 metal2 metal3} { erase $l }
        }
        retype {
            lassign $a map
            set m [irc::mag_read [file join $env(CELLDIR) $env(CELL).mag]]
            foreach {from to} $map {
                if {![dict exists [dict get $m rects] $from]} { error "retype: no $from paint in $env(CELL)" }
                foreach r [dict get $m rects $from] { ubox {*}$r; paint $to }
            }
        }
        erase {
            lassign $a layers x1 y1 x2 y2
            ubox $x1 $y1 $x2 $y2
            foreach l $layers { erase $l }
        }
        default { error "unknown fault '$fault'" }
    }
    save $env(CELL)
} err]} {
    puts stderr "PLANT FLOW ERROR: $err"
    exit 2
}
exit 0
