# curmon: the LAYOUT part (Magic). The circuit and the text views are the
# designer's (block.tcl: irc::curmon_circuit / irc::curmon_views).
#
#   irc::block curmon ?-iref 10u? ?-replica 1:2000? ?-name curmon? ?-dir DIR?
#
# Writes NAME.mag (hierarchical) and its child layouts into DIR, and the text
# views through irc::curmon_views. Children are built by the package's
# primitives in a scratch folder; only their .mag files are kept (the block
# is signed off as a whole; LVS is flat).
#
# Floorplan (y up):
#   top row:    logic (irc::lgate, two staggered rows) | comparator pairs,
#               each in its own n-tap ring (well = its source: XCAD XCA on
#               VDD_OUT, XCB XCBD on REP), the MIM caps above them | pass array
#   channel:    one horizontal metal2 track per net
#   bottom:     the bias mirror (mnb units, 5:4:1:1:1, one row, one dummy
#               each end) inside a closed p-tap ring
# Every pin leaves vertically on metal3 (metal4 for the caps, the pass
# array's Kelvin sense tap and its replica drain) to its track, with a via
# stack at each end. Block pins: VDD_OUT on the pass drain bus (top edge),
# VDD_IN on the pass source bus (right edge), VSS on the bias ring (bottom
# edge), IREF and ALARM on their tracks (left edge).
# -iref: the replica sink ratio is fixed by the schematic (5 diode units,
# 4 replica-sink units of mnb, irc::curmon_circuit), so only 10u is accepted.
# -replica 1:N: N pass fingers (the schematic's MP m=N) and one replica
# finger (the schematic's MR m=1); N must split into the array's 20 rows.

namespace eval irc {
    # block floorplan pitches (um)
    dict set pitch blk_trk_pitch 1.2
    dict set pitch blk_trk_w     0.6
    dict set pitch blk_pwr_w     1.2
    dict set pitch blk_riser_w   0.4
    dict set pitch blk_m4_w      0.6
    dict set pitch blk_gap       1.5
    dict set pitch blk_lg_pitch  10.5
    dict set pitch blk_lg_row    5.0
    dict set pitch blk_lg_stagger 4.8
    dict set pitch blk_cmp_pitch 9.8
    dict set rule  m3_min 0.30
    dict set rule  m4_min 0.30
    variable blk_tracks {VSS IREF XS REP CMP CG CN CB X ALARM VDD_OUT VDD_IN}
}

proc irc::block_spec {} {
    return [list \
        [list -iref 10u str] \
        [list -replica 1:2000 str] \
        [list -name curmon name] \
        [list -dir . dir]]
}

proc irc::block_params {kind argl} {
    set cmd "irc::block"
    if {$kind ne "curmon"} { error "$cmd: unknown block '$kind': allowed curmon" }
    set p [parseargs $cmd [block_spec] $argl]
    set i [engval $cmd -iref [dict get $p iref]]
    if {abs($i - 10e-6) > 1e-12} {
        error "$cmd: -iref [dict get $p iref]: only 10u is accepted (the schematic fixes the replica sink at 4 of 5 mnb units of the IREF diode; another IREF would change the trip point without a matching schematic)"
    }
    set rep [dict get $p replica]
    if {![regexp {^\s*(\d+)\s*:\s*(\d+)\s*$} $rep -> a b]} {
        error "$cmd: -replica '$rep' does not parse: give 1:N with N pass fingers, e.g. 1:2000"
    }
    scan $a %d a; scan $b %d b
    if {$a != 1} {
        error "$cmd: -replica $rep: the schematic's replica is one finger (MR m=1); give 1:N"
    }
    if {$b < 40 || $b > 4000 || $b % 20} {
        error "$cmd: -replica $rep: N must be a multiple of 20 (the array's rows) in 40..4000"
    }
    dict set p count $b
    return $p
}

# Child layout info: bbox and ports {name {layer x1 y1 x2 y2} ...} from its .mag.
proc irc::blk_child {cell dir} {
    set m [mag_read [file join $dir $cell.mag]]
    set u [dict get $m unit]
    set bb [lmap v [dict get [dict get $m props] FIXED_BBOX] {expr {$v * $u}}]
    set ports {}
    foreach l [dict get $m labels] {
        if {[dict get $l port]} { lappend ports [dict get $l text] [concat [dict get $l layer] [dict get $l rect]] }
    }
    return [dict create bbox $bb ports $ports]
}

proc irc::blk_port {info name {layer ""}} {
    foreach {n r} [dict get $info ports] {
        if {$n eq $name && ($layer eq "" || [lindex $r 0] eq $layer)} { return [lrange $r 1 4] }
    }
    error "irc::block: child has no port $name $layer"
}

# Square pad of half size h at (x, y).
proc irc::blk_sq {layer x y h} {
    return [list $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# Via stack at (x, y) from metal layer lo to hi (1..4).
proc irc::blk_stack {x y lo hi} {
    set rs {}
    for {set k $lo} {$k < $hi} {incr k} {
        switch $k {
            1 { lappend rs [blk_sq metal1 $x $y 0.16] [blk_sq via1 $x $y 0.13] [blk_sq metal2 $x $y 0.24] }
            2 { lappend rs [blk_sq metal2 $x $y 0.24] [blk_sq via2 $x $y 0.14] [blk_sq metal3 $x $y 0.25] }
            3 { lappend rs [blk_sq metal3 $x $y 0.25] [blk_sq via3 $x $y 0.16] [blk_sq metal4 $x $y 0.30] }
        }
    }
    return $rs
}

proc irc::blk_clean {dir} {
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    file delete -force $dir
}

proc irc::block {kind args} {
    set p [block_params $kind $args]
    need_magic irc::block
    set name [dict get $p name]
    set dir [file normalize [dict get $p dir]]
    set count [dict get $p count]
    lassign [curmon_circuit [dict create name $name ratio $count]] top subs
    set cp [dict get $top params]
    set work [file join $dir .irc_block_[pid]]
    file delete -force $work
    file mkdir $work
    # one staging transaction (irc::with_stage): the layout and the views are
    # both staged, so a failure anywhere leaves nothing written
    try {
      with_stage $dir {
        # ---- children (built in the scratch folder)
        # layout names of the pair units (the views' mnb/mpc subckts are the
        # designer's; a standalone mpc has no n-tap near its top, so only the
        # ringed copy is kept)
        set nb ${name}_unb; set pc ${name}_upc
        pair n -dev nfet_01v8_lvt -w [dict get $cp wbias] -l [dict get $cp lbias] -name $nb -dir $work
        pair p -dev pfet_01v8_lvt -w [dict get $cp wcmp] -l [dict get $cp lcmp] -name $pc -dir $work
        mirror -unit $nb -ratio 5:4:1:1:1 -pattern ABABCADEBABA -rows 1 -dummies 1 -name ${name}_bias -dir $work
        ring ptap -around ${name}_bias -width 0.5 -name ${name}_bias_ring -dir $work
        ring ntap -around $pc -width 0.5 -pin B -name ${name}_cmp -dir $work
        passarray -w [dict get $cp wpass] -l [dict get $cp lpass] -count $count -rows 20 \
            -replica 1:$count -name ${name}_pa -dir $work
        mimcap -w [lindex [dict get $cp cdg] 0] -l [lindex [dict get $cp cdg] 1] -name ${name}_cdg -dir $work
        mimcap -w [lindex [dict get $cp cout] 0] -l [lindex [dict get $cp cout] 1] -name ${name}_cout -dir $work
        set lg {}
        foreach {inst t w l tie} [list \
            MNA n [dict get $cp inv_wn] [dict get $cp inv_ln] 1 \
            MPA p [dict get $cp inv_wp] [dict get $cp inv_lp] 1 \
            MNB n [dict get $cp inv_wn] [dict get $cp inv_ln] 1 \
            MPB p [dict get $cp inv_wp] [dict get $cp inv_lp] 1 \
            MSW n [dict get $cp sw_wn] [dict get $cp sw_ln] 0 \
            MPX p [dict get $cp rst_wp] [dict get $cp rst_lp] 1 \
            MNO n [dict get $cp out_wn] [dict get $cp out_ln] 1 \
            MPO p [dict get $cp out_wp] [dict get $cp out_lp] 1] {
            set dev [expr {$t eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
            set cn [lgate $t -dev $dev -w $w -l $l -tie $tie -name ${name}_l[string tolower $inst] -dir $work]
            lappend lg $inst $cn
        }
        # the caps' metal4 drops land on the tracks through a metal3 pad:
        # slide the caps until no pad meets another net's riser
        set g ""
        foreach capx {0.0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 8.5 9.0 9.5 10.0 10.5 11.0 11.5 12.0 12.5 13.0 13.5 14.0 14.5 15.0 15.5} {
            if {![catch {block_geom $p $cp $work $lg $capx} g]} { break }
            set gerr $g; set g ""
        }
        if {$g eq ""} { error $gerr }
        # ---- the block cell
        magic::addpath $work
        set tmp [lay_begin]
        foreach pl [dict get $g places] {
            lassign $pl cell inst x y
            lay_place $cell $inst $x $y
        }
        lay_draw [dict get $g rects]
        lay_ports [dict get $g ports]
        magic::property irc_cell block
        lay_save $tmp $name $stage
        set tmp ""
        foreach f [glob -directory $work *.mag] { file copy -force $f $stage }
        curmon_views [dict create name $name ratio $count] $stage
      }
    } finally {
        blk_clean $work
    }
    variable blk_last $g
    return $name
}

# The floorplan and routing: dict places {cell inst x y}, rects, ports, bbox.
proc irc::block_geom {p cp work lg {capx 0.5}} {
    variable blk_tracks
    set name [dict get $p name]
    set gap [pitch blk_gap]
    set places {}; set rects {}
    # risers: {net layer x ytop ybot} from a pin stack down/up to a track
    set risers {}
    # ---- bias ring at the bottom
    set bi [blk_child ${name}_bias_ring $work]
    lassign [dict get $bi bbox] bx1 by1 bx2 by2
    set bxo [expr {-$bx1}]; set byo [expr {-$by1}]
    lappend places [list ${name}_bias_ring XBIAS $bxo $byo]
    set ch_y0 [expr {$by2 + $byo + $gap}]
    # track centres
    set tp [pitch blk_trk_pitch]
    set ty [dict create]
    set y [expr {$ch_y0 + 0.5}]
    foreach n $blk_tracks {
        if {$n eq "VDD_IN"} { set y [expr {$y + 0.3}] }
        dict set ty $n $y
        set y [expr {$y + $tp}]
    }
    set ch_y1 [expr {[dict get $ty VDD_IN] + [pitch blk_pwr_w] / 2.0}]
    set yt [expr {$ch_y1 + $gap}]
    # ---- logic: two rows
    set lgp [pitch blk_lg_pitch]
    set x0 3.6
    set pins {}
    set k 0
    foreach {inst cn} $lg {
        variable lgates
        set gg [dict get $lgates $cn]
        set row [expr {$k / 4}]; set col [expr {$k % 4}]
        set ox [expr {$x0 + $col * $lgp + $row * [pitch blk_lg_stagger]}]
        set oy [expr {$yt + 2.0 + $row * [pitch blk_lg_row]}]
        lappend places [list $cn X$inst $ox $oy]
        dict for {pn xy} [dict get $gg pins] {
            lassign $xy px py
            dict set pins $inst.$pn [list [expr {$ox + $px}] [expr {$oy + $py}]]
        }
        incr k
    }
    set lgx2 [expr {$x0 + 3 * $lgp + [pitch blk_lg_stagger] + 6.0}]
    set lgy2 [expr {$yt + 2.0 + [pitch blk_lg_row] + 3.0}]
    # logic connections {inst.pin net}
    set lgnets {
        MNA.D CN MNA.G CMP MNA.S VSS
        MPA.D CN MPA.G CMP MPA.S VDD_IN
        MNB.D CB MNB.G CN MNB.S VSS
        MPB.D CB MPB.G CN MPB.S VDD_IN
        MSW.D X MSW.G CB MSW.S XS MSW.B VSS
        MPX.D X MPX.G CB MPX.S VDD_IN
        MNO.D ALARM MNO.G X MNO.S VSS
        MPO.D ALARM MPO.G X MPO.S VDD_IN
    }
    foreach {ip net} $lgnets {
        lassign [dict get $pins $ip] px py
        lappend rects {*}[blk_stack $px $py 1 3]
        lappend risers [list $net metal3 $px $py]
    }
    # ---- comparator pairs, each in its n-tap ring
    set ci [blk_child ${name}_cmp $work]
    lassign [dict get $ci bbox] a b c d
    set cmpx0 [expr {$lgx2 + $gap - $a}]
    set cmpoy [expr {$yt + 0.5 - $b}]
    lassign [blk_port $ci D] dx1 dy1 dx2 dy2
    lassign [blk_port $ci G] gx1 gy1 gx2 gy2
    lassign [blk_port $ci S] sx1 sy1 sx2 sy2
    lassign [blk_port $ci B] tx1 ty1 tx2 ty2
    set k 0
    foreach {inst snet gnet dnet} {XCAD VDD_OUT - - XCA VDD_OUT CG CG XCB REP CG CMP XCBD REP - -} {
        set ox [expr {$cmpx0 + $k * [pitch blk_cmp_pitch]}]; set oy $cmpoy
        lappend places [list ${name}_cmp $inst $ox $oy]
        set sh {{x y} {upvar ox ox oy oy; list [expr {$ox + $x}] [expr {$oy + $y}]}}
        # S bus extended right to its via, and tied to the tap (B = S)
        set sxv 2.5
        lappend rects [list metal1 [expr {$ox + $sx1}] [expr {$oy + $sy1}] [expr {$ox + $sxv + 0.3}] [expr {$oy + $sy2}]]
        lappend rects [list metal1 [expr {$ox + $sxv - 0.3}] [expr {$oy + $ty1 + 0.06}] [expr {$ox + $sxv + 0.3}] [expr {$oy + $sy2}]]
        set sy [expr {$oy + ($sy1 + $sy2) / 2.0}]
        lappend rects {*}[blk_stack [expr {$ox + $sxv}] $sy 1 3]
        lappend risers [list $snet metal3 [expr {$ox + $sxv}] $sy]
        if {$gnet eq "-" || $gnet eq $dnet} {
            # gate to drain at the top: up from the G pad, across at the D bus height
            lappend rects [list metal1 [expr {$ox + $gx1}] [expr {$oy + $gy1}] [expr {$ox + $gx1 + 0.23}] [expr {$oy + $dy2}]]
            lappend rects [list metal1 [expr {$ox + $gx1}] [expr {$oy + $dy1}] [expr {$ox + $dx2}] [expr {$oy + $dy2}]]
        }
        if {$gnet eq "-"} {
            # dummy: gate/drain also down to the tap (every terminal = S)
            lappend rects [list metal1 [expr {$ox + $gx1}] [expr {$oy + $ty1 + 0.06}] [expr {$ox + $gx1 + 0.23}] [expr {$oy + $gy2}]]
        } else {
            set dxv [expr {$ox + ($dx1 + $dx2) / 2.0}]; set dyv [expr {$oy + ($dy1 + $dy2) / 2.0}]
            lappend rects {*}[blk_stack $dxv $dyv 1 3]
            lappend risers [list $dnet metal3 $dxv $dyv]
            if {$gnet ne $dnet} {
                set gxv [expr {$ox + ($gx1 + $gx2) / 2.0}]; set gyv [expr {$oy + ($gy1 + $gy2) / 2.0}]
                lappend rects {*}[blk_stack $gxv $gyv 1 3]
                lappend risers [list $gnet metal3 $gxv $gyv]
            }
        }
        incr k
    }
    set cmpx2 [expr {$cmpx0 + 3 * [pitch blk_cmp_pitch] + $c}]
    # ---- MIM caps above the comparator rings
    set cy [expr {$cmpoy + $d + 1.0}]
    set cx [expr {$cmpx0 + $a + $capx}]
    foreach {cell c0 c1} [list ${name}_cout ALARM VSS ${name}_cdg X VDD_IN] {
        set ci [blk_child $cell $work]
        lassign [dict get $ci bbox] a b c d
        set ox [expr {$cx - $a}]; set oy [expr {$cy - $b}]
        lappend places [list $cell X[string toupper [string range $cell [string length $name]+1 end]] $ox $oy]
        lassign [blk_port $ci C0] a0 b0 c0x d0
        lassign [blk_port $ci C1] a1 b1 c1x d1
        # C0: from the plate centre (port's right edge) straight down on metal4
        lappend risers [list $c0 metal4 [expr {$ox + $c0x - 0.3}] [expr {$oy + ($b0 + $d0) / 2.0}]]
        lappend risers [list $c1 metal4w [expr {$ox + ($a1 + $c1x) / 2.0}] [expr {$oy + ($b1 + $d1) / 2.0}]]
        set cx [expr {$ox + $c + 2.0}]
    }
    # ---- pass array at the right
    set pi [blk_child ${name}_pa $work]
    lassign [dict get $pi bbox] a b c d
    set pox [expr {$cmpx2 + 4.0 - $a}]
    set poy [expr {$yt + 0.5 - $b}]
    lappend places [list ${name}_pa XPA $pox $poy]
    lassign [blk_port $pi S metal3] s1 s2 s3 s4
    lassign [blk_port $pi D metal3] d1 d2 d3 d4
    lassign [blk_port $pi D metal4] k1 k2 k3 k4
    lassign [blk_port $pi G metal1] g1 g2 g3 g4
    lassign [blk_port $pi R metal2] r1 r2 r3 r4
    # G (gates) to VSS: via stack low on the left gate strap
    set gxv [expr {$pox + ($g1 + $g3) / 2.0}]; set gyv [expr {$poy + $g2 + 0.6}]
    lappend rects {*}[blk_stack $gxv $gyv 1 3]
    lappend risers [list VSS metal3 $gxv $gyv]
    # Kelvin sense of VDD_OUT: metal4 left, then down
    set kx [expr {$pox + $k1 - 2.5}]
    set ky [expr {$poy + ($k2 + $k4) / 2.0}]
    lappend rects [list metal4 [expr {$kx - 0.3}] [expr {$poy + $k2}] [expr {$pox + $k3}] [expr {$poy + $k4}]]
    lappend risers [list VDD_OUT metal4 $kx $ky]
    # replica drain R: up to metal4 at the right edge, then down
    set rxv [expr {$pox + ($r1 + $r3) / 2.0}]; set ryv [expr {$poy + ($r2 + $r4) / 2.0}]
    lappend rects {*}[blk_stack $rxv $ryv 2 4]
    lappend risers [list REP metal4 $rxv $ryv]
    # source bus: one wide metal3 drop onto the VDD_IN track
    set yv [dict get $ty VDD_IN]
    lappend rects [list metal3 [expr {$pox + $s1}] [expr {$yv - 0.45}] [expr {$pox + $s3}] [expr {$poy + $s4}]]
    for {set x [expr {$pox + $s1 + 0.5}]} {$x < $pox + $s3 - 0.5} {set x [expr {$x + 1.0}]} {
        lappend rects [blk_sq via2 $x $yv 0.14]
    }
    set vinx1 [expr {$pox + $s1}]; set vinx2 [expr {$pox + $s3}]
    # ---- bias connections: up from the mirror tracks and the ring
    set bm [blk_child ${name}_bias_ring $work]
    set bx [expr {$pox + 12.0}]
    foreach {pn net} {IN IREF OUT1 REP OUT2 CG OUT3 CMP OUT4 XS} {
        lassign [blk_port $bm $pn] a b c d
        set yy [expr {$byo + ($b + $d) / 2.0}]
        lappend rects [blk_sq metal2 $bx $yy 0.24] [blk_sq via2 $bx $yy 0.14] [blk_sq metal3 $bx $yy 0.25]
        lappend risers [list $net metal3 $bx $yy]
        set bx [expr {$bx + 2.0}]
    }
    set yy [expr {$by2 + $byo - 0.25}]
    lappend rects {*}[blk_stack $bx $yy 1 3]
    lappend risers [list VSS metal3 $bx $yy]
    # ---- risers and tracks
    set span [dict create]
    set m3 {}; set m4 {}
    foreach rs $risers {
        lassign $rs net lay x y
        set yc [dict get $ty $net]
        set w [expr {$lay eq "metal3" ? [pitch blk_riser_w] : [pitch blk_m4_w]}]
        if {$lay eq "metal4w"} { set w 0.36; set lay metal4 }
        set ya [expr {min($y, $yc)}]; set yb [expr {max($y, $yc)}]
        set r [list $lay [expr {$x - $w/2.0}] $ya [expr {$x + $w/2.0}] $yb]
        lappend rects $r
        if {$lay eq "metal3"} {
            lappend rects [blk_sq metal2 $x $yc 0.24] [blk_sq via2 $x $yc 0.14] [blk_sq metal3 $x $yc 0.25]
            lappend m3 [list $net [blk_sq m $x $yc 0.25]] [list $net $r]
            lappend m3 [list $net [blk_sq m $x $y 0.25]]
        } else {
            lappend rects {*}[blk_stack $x $yc 2 4]
            lappend m3 [list $net [blk_sq m $x $yc 0.25]]
            lappend m4 [list $net $r]
        }
        dict lappend span $net $x
    }
    lappend m3 [list VDD_IN [list m $vinx1 [expr {$yv - 0.45}] $vinx2 [expr {$poy + $s4}]]]
    dict lappend span VDD_IN $vinx1 $vinx2
    blk_spacing_check $m3 [r m3_space] metal3
    blk_spacing_check $m4 [r m4_space] metal4
    # bbox
    set all $rects
    foreach pl $places {
        lassign $pl cell inst x y
        lassign [dict get [blk_child $cell $work] bbox] a b c d
        lappend all [list x [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    lassign [bbox_of $all] X1 Y1 X2 Y2
    set X1 [expr {min($X1, 0.0)}]
    foreach n $blk_tracks {
        if {![dict exists $span $n]} { continue }
        set xs [lsort -real [dict get $span $n]]
        set w [expr {$n in {VDD_IN VSS} ? [pitch blk_pwr_w] : [pitch blk_trk_w]}]
        if {$n eq "VSS"} { set w 0.6 }
        set xa [expr {[lindex $xs 0] - 0.4}]; set xb [expr {[lindex $xs end] + 0.4}]
        if {$n in {IREF ALARM}} { set xa $X1 }
        set yc [dict get $ty $n]
        lappend rects [list metal2 $xa [expr {$yc - $w/2.0}] $xb [expr {$yc + $w/2.0}]]
        dict set trk $n [list $xa [expr {$yc - $w/2.0}] $xb [expr {$yc + $w/2.0}]]
    }
    # ---- block pins on the boundary
    set ports {}
    lappend rects [list metal3 [expr {$pox + $s3 - 0.1}] [expr {$poy + $s2}] $X2 [expr {$poy + $s4}]]
    lappend ports [list VDD_IN metal3 [expr {$X2 - 0.5}] [expr {$poy + $s2}] $X2 [expr {$poy + $s4}] inout power]
    lappend rects [list metal3 [expr {$pox + $d1}] [expr {$poy + $d2}] [expr {$pox + $d3}] [expr {$poy + $d4}]]
    lappend ports [list VDD_OUT metal3 [expr {$pox + $d1}] [expr {$poy + $d2}] [expr {$pox + $d1 + 0.5}] [expr {$poy + $d4}] inout power]
    lassign [dict get $trk IREF] a b c d
    lappend ports [list IREF metal2 $a $b [expr {$a + 0.5}] $d in signal]
    lassign [dict get $trk ALARM] a b c d
    lappend ports [list ALARM metal2 $a $b [expr {$a + 0.5}] $d out signal]
    # VSS: metal1 from the bias ring's bottom band down to the edge
    set vx [expr {$bxo + 2.0}]
    lappend rects [list metal1 $vx $Y1 [expr {$vx + 0.5}] [expr {$Y1 + 0.4}]]
    lappend ports [list VSS metal1 $vx $Y1 [expr {$vx + 0.5}] [expr {$Y1 + 0.4}] inout ground]
    return [dict create places $places rects $rects ports $ports \
        bbox [list $X1 $Y1 $X2 $Y2] area [expr {($X2 - $X1) * ($Y2 - $Y1)}]]
}

# Pairwise spacing of route shapes {net {l x1 y1 x2 y2}} on one layer.
proc irc::blk_spacing_check {shapes s layer} {
    set n [llength $shapes]
    set bad {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] na ra
        lassign $ra - a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] nb rb
            if {$na eq $nb} { continue }
            lassign $rb - c1 d1 c2 d2
            if {$a1 < $c2 + $s - 1e-6 && $c1 < $a2 + $s - 1e-6 && $b1 < $d2 + $s - 1e-6 && $d1 < $b2 + $s - 1e-6} {
                lappend bad "$na [lrange $ra 1 4] / $nb [lrange $rb 1 4]"
            }
        }
    }
    if {[llength $bad]} {
        error "irc::block: $layer routing conflict ([llength $bad]): [join [lrange $bad 0 5] {; }]"
    }
}
