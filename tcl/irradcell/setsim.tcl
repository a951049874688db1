# SET simulation elements as SPICE text (benches only; nothing here is laid out).
#
# Two methods, both applied to bulk devices:
#  - the switch method (Makihara et al., shared/reference): a switch across
#    drain and source of the struck device, closed at T0 for a time t, with
#    on-resistance R; the collected charge is the current integrated through
#    the switch.
#  - the double-exponential current source (Stamenkovic, shared/reference):
#    I(t) = Q/(tf-tr) * (exp(-t/tf) - exp(-t/tr)), injected on a net.
#
#   irc::set_switch_lines -d DNET -s SNET -r R -t T ?-at T0? ?-name TAG? ?-edge E?
#   irc::set_dexp_lines   -net NET -q Q -tr TR -tf TF ?-at T0? ?-name TAG?
#                         ?-dir sink|source? ?-ref NET?
#   irc::set_device_nets  INST ?-kind mos|pair? ?-device 1|2? ?-d D -s S?
#   irc::set_dexp_points  Q TR TF T0   (the PWL list, {t i t i ...})
#   irc::set_dexp_charge  POINTS       (trapezoid integral of a PWL list)
#
# Every element name carries TAG (default from the nets), and a 0 V sense
# source in series gives the current as i(vsetsw_TAG) (switch, positive
# from D to S) and i(vsetq_TAG) (injection, positive in the -dir direction).
# All values take SPICE suffixes (10k, 1n, 27f).

namespace eval irc {}

proc irc::set_num {cmd opt val} {
    return [engval $cmd $opt $val]
}

proc irc::set_tag {s} {
    set t [string tolower [regsub -all {[^A-Za-z0-9_]} $s _]]
    if {$t eq ""} { set t s }
    return $t
}

proc irc::set_parse {cmd spec argl} {
    # spec: option -> default (REQUIRED marks required)
    if {[llength $argl] % 2} {
        error "$cmd: odd argument list near '[lindex $argl end]' (options come as -name value)"
    }
    set o [dict create]
    foreach {k v} $spec { if {$v ne "REQUIRED"} { dict set o $k $v } }
    foreach {k v} $argl {
        if {![dict exists $spec $k]} {
            error "$cmd: unknown option '$k': allowed [join [lsort [dict keys $spec]] {, }]"
        }
        dict set o $k $v
    }
    foreach {k v} $spec {
        if {$v eq "REQUIRED" && ![dict exists $o $k]} { error "$cmd: missing required option $k" }
    }
    return $o
}

# Format a number for SPICE (plain engineering float).
proc irc::set_fmt {x} { return [format %.6g $x] }

# Check switch values; returns dict r t at edge (seconds, ohms).
proc irc::set_switch_check {cmd r t at {edge 1e-12}} {
    set r [set_num $cmd -r $r]
    set t [set_num $cmd -t $t]
    set at [set_num $cmd -at $at]
    set edge [set_num $cmd -edge $edge]
    if {$r < 0} { error "$cmd: -r must not be negative (on-resistance in ohm), got $r" }
    if {$r == 0} { error "$cmd: -r must be positive (on-resistance in ohm), got 0" }
    if {$t <= 0} { error "$cmd: -t (closure time) must be positive, got $t" }
    if {$at < 0} { error "$cmd: -at (closing time T0) must not be negative, got $at" }
    if {$edge <= 0 || $edge >= $t} { error "$cmd: -edge must be in (0, -t), got $edge" }
    return [dict create r $r t $t at $at edge $edge]
}

proc irc::set_switch_lines {args} {
    set cmd irc::set_switch_lines
    set o [set_parse $cmd {-d REQUIRED -s REQUIRED -r REQUIRED -t REQUIRED -at 100n -name "" -edge 1p} $args]
    set v [set_switch_check $cmd [dict get $o -r] [dict get $o -t] [dict get $o -at] [dict get $o -edge]]
    dict with v {}
    set d [dict get $o -d]; set s [dict get $o -s]
    if {$d eq "" || $s eq ""} { error "$cmd: -d and -s must name nets" }
    if {[string tolower $d] eq [string tolower $s]} { error "$cmd: -d and -s are the same net '$d'" }
    set tag [dict get $o -name]
    if {$tag eq ""} { set tag [set_tag ${d}_$s] } else { set tag [set_tag $tag] }
    set f irc::set_fmt
    set t1 [expr {$at + $edge}]
    set t2 [expr {$at + $t}]
    set t3 [expr {$t2 + $edge}]
    set pwl "0 0 [$f $at] 0 [$f $t1] 1 [$f $t2] 1 [$f $t3] 0"
    set L {}
    lappend L "* SET switch $tag: $d -> $s, R=[$f $r] ohm, closed [$f $at] s for [$f $t] s"
    lappend L "VSETC_$tag setc_$tag 0 PWL($pwl)"
    lappend L "SSET_$tag $d setm_$tag setc_$tag 0 irc_setsw_$tag"
    lappend L "RSET_$tag setm_$tag setr_$tag [$f $r]"
    lappend L "VSETSW_$tag setr_$tag $s 0"
    lappend L ".model irc_setsw_$tag sw vt=0.5 vh=0 ron=1m roff=1e13"
    return [join $L \n]
}

# Values of the double exponential; returns dict q tr tf at.
proc irc::set_dexp_check {cmd q tr tf at} {
    set q [set_num $cmd -q $q]
    set tr [set_num $cmd -tr $tr]
    set tf [set_num $cmd -tf $tf]
    set at [set_num $cmd -at $at]
    if {$q <= 0} { error "$cmd: -q (charge) must be positive, got $q" }
    if {$tr <= 0} { error "$cmd: -tr must be positive, got $tr" }
    if {$tf <= 0} { error "$cmd: -tf must be positive, got $tf" }
    if {$tr >= $tf} { error "$cmd: -tr ($tr) must be less than -tf ($tf): I(t)=Q/(tf-tr)(e^-t/tf - e^-t/tr)" }
    if {$at < 0} { error "$cmd: -at must not be negative, got $at" }
    return [dict create q $q tr $tr tf $tf at $at]
}

# Dense PWL of the double exponential: steps of tr/20 growing by 5 % per
# point up to tf/20, out to 14 tf (residual e^-14 < 1e-6 of Q).
proc irc::set_dexp_points {q tr tf at} {
    set a [expr {$q / ($tf - $tr)}]
    set pts [list 0 0 $at 0]
    set t 0.0
    set h [expr {$tr / 20.0}]
    set hmax [expr {$tf / 20.0}]
    set tend [expr {14.0 * $tf}]
    while {$t < $tend} {
        set t [expr {$t + $h}]
        set h [expr {min($h * 1.05, $hmax)}]
        lappend pts [expr {$at + $t}] [expr {$a * (exp(-$t / $tf) - exp(-$t / $tr))}]
    }
    lappend pts [expr {$at + $t + $h}] 0
    return $pts
}

proc irc::set_dexp_charge {pts} {
    set qq 0.0
    set n [expr {[llength $pts] / 2}]
    for {set k 1} {$k < $n} {incr k} {
        set t1 [lindex $pts [expr {2*$k-2}]]; set i1 [lindex $pts [expr {2*$k-1}]]
        set t2 [lindex $pts [expr {2*$k}]];   set i2 [lindex $pts [expr {2*$k+1}]]
        set qq [expr {$qq + 0.5 * ($i1 + $i2) * ($t2 - $t1)}]
    }
    return $qq
}

proc irc::set_dexp_lines {args} {
    set cmd irc::set_dexp_lines
    set o [set_parse $cmd {-net REQUIRED -q REQUIRED -tr REQUIRED -tf REQUIRED -at 100n -name "" -dir sink -ref 0} $args]
    set v [set_dexp_check $cmd [dict get $o -q] [dict get $o -tr] [dict get $o -tf] [dict get $o -at]]
    dict with v {}
    set net [dict get $o -net]
    set ref [dict get $o -ref]
    if {$net eq ""} { error "$cmd: -net must name a net" }
    if {[dict get $o -dir] ni {sink source}} {
        error "$cmd: -dir must be sink (n+ junction: current pulled out of the net) or source, got '[dict get $o -dir]'"
    }
    set tag [dict get $o -name]
    if {$tag eq ""} { set tag [set_tag $net] } else { set tag [set_tag $tag] }
    set pts [set_dexp_points $q $tr $tf $at]
    set f irc::set_fmt
    set body {}
    set line "+ "
    foreach {t i} $pts {
        append line "[format %.12e $t] [format %.6e $i] "
        if {[string length $line] > 200} { lappend body [string trimright $line]; set line "+ " }
    }
    if {$line ne "+ "} { lappend body [string trimright $line] }
    if {[dict get $o -dir] eq "sink"} {
        set a $net; set b $ref
    } else {
        set a $ref; set b $net
    }
    set L {}
    lappend L "* SET double exponential $tag on $net ([dict get $o -dir]): Q=[$f $q] C tr=[$f $tr] tf=[$f $tf] at [$f $at] s; PWL of [expr {[llength $pts]/2}] points, integral [format %.5g [set_dexp_charge $pts]] C"
    lappend L "ISETQ_$tag $a setq_$tag PWL("
    lappend L {*}$body
    lappend L "+ )"
    lappend L "VSETQ_$tag setq_$tag $b 0"
    return [join $L \n]
}

# Drain and source nets of a device for the switch.
#   -kind mos:  -d/-s are the instance's D and S nets (device must be 1)
#   -kind pair: device 1 (XMA) is S -> INST.MID, device 2 (XMB) is INST.MID -> D
# Returns {dnet snet}.
proc irc::set_device_nets {inst args} {
    set cmd irc::set_device_nets
    set o [set_parse $cmd {-kind mos -device 1 -d REQUIRED -s REQUIRED -mid MID} $args]
    set dev [dict get $o -device]
    if {$dev ni {1 2}} { error "$cmd: -device must be 1 or 2, got '$dev'" }
    set mid [string tolower $inst.[dict get $o -mid]]
    switch -- [dict get $o -kind] {
        mos {
            if {$dev != 1} { error "$cmd: $inst is a single transistor: -device 2 applies only to a redundant pair" }
            return [list [dict get $o -d] [dict get $o -s]]
        }
        pair {
            if {$dev == 1} { return [list $mid [dict get $o -s]] }
            return [list [dict get $o -d] $mid]
        }
        default { error "$cmd: -kind must be mos or pair" }
    }
}
