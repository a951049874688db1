# SET elements on the open xschem schematic (issue 5).
#
#   irc::set_switch INST -r 10k -t 1n ?-at T0? ?-device 1|2? ?-name TAG?
#   irc::set_dexp   NET  -q 27f -tr 10p -tf 50p ?-at T0? ?-dir sink|source? ?-name TAG?
#
# Each call reads the nets from the schematic, takes the SPICE text from the
# netlist-level procs (setsim.tcl: irc::set_switch_lines, irc::set_dexp_lines)
# and places it as one code.sym element (name set_TAG), so the next
# `xschem netlist` carries the switch or the source. INST is the instance
# name (M2) or its netlist name (XM2). For a redundant-pair instance (a
# subcircuit whose pair devices are XMA S->MID and XMB MID->D), -device 1
# shorts XMA (S to INST.MID) and -device 2 shorts XMB (INST.MID to D). NET
# may be a net of the schematic or INST.MID of a pair instance.
# Returns the element name.

namespace eval irc { variable set_count 0 }

proc irc::set_need_xschem {cmd} {
    if {[info commands ::xschem] eq ""} {
        error "$cmd needs xschem (an open schematic); in other Tcl use ${cmd}_lines"
    }
}

# Index of an instance by name or netlist name (spiceprefix + name), or -1.
proc irc::set_find_inst {name} {
    set n [xschem get instances]
    for {set i 0} {$i < $n} {incr i} {
        set nm [xschem getprop instance $i name]
        set pre [xschem getprop instance $i spiceprefix]
        if {[string equal -nocase $nm $name] || [string equal -nocase $pre$nm $name]} { return $i }
    }
    return -1
}

proc irc::set_inst_names {} {
    set out {}
    set n [xschem get instances]
    for {set i 0} {$i < $n} {incr i} {
        set sym [xschem getprop instance $i cell::name]
        if {[string match *lab_pin* $sym] || [string match *code* $sym] || [string match *pin.sym $sym]} continue
        lappend out [xschem getprop instance $i spiceprefix][xschem getprop instance $i name]
    }
    return $out
}

# The net name as it appears in the netlist (#net3 -> net3).
proc irc::set_netname {n} { return [string trimleft $n #] }

# Every net of the open schematic (from each instance's node map).
proc irc::set_nets {} {
    set nets [dict create 0 1]
    set n [xschem get instances]
    for {set i 0} {$i < $n} {incr i} {
        set nm [xschem getprop instance $i name]
        if {[catch {xschem instance_nodemap $nm} map]} continue
        foreach {pin net} [lrange $map 1 end] {
            if {$net ne ""} { dict set nets [string toupper [set_netname $net]] 1 }
        }
    }
    return [dict keys $nets]
}

# Place the SPICE text as a code element.
proc irc::set_place {tag text} {
    variable set_count
    incr set_count
    set x [expr {1200 + 200 * $set_count}]
    set esc [string map {\\ \\\\ \" \\\"} $text]
    xschem instance code.sym $x -600 0 0 "name=set_$tag only_toplevel=false value=\"$esc\""
    return set_$tag
}

proc irc::set_switch {inst args} {
    set cmd irc::set_switch
    set_need_xschem $cmd
    set o [set_parse $cmd {-r REQUIRED -t REQUIRED -at 100n -device 1 -name ""} $args]
    set_switch_check $cmd [dict get $o -r] [dict get $o -t] [dict get $o -at]
    set dev [dict get $o -device]
    if {$dev ni {1 2}} { error "$cmd: -device must be 1 or 2, got '$dev'" }
    set i [set_find_inst $inst]
    if {$i < 0} {
        error "$cmd: no instance '$inst' on the open schematic (instances: [join [set_inst_names] {, }])"
    }
    set nm [xschem getprop instance $i name]
    set sym [xschem getprop instance $i cell::name]
    if {[catch {xschem instance_nodemap $nm} map]} { error "$cmd: cannot read the pins of '$inst': $map" }
    set pins [dict create]
    foreach {p net} [lrange $map 1 end] { dict set pins [string toupper $p] [set_netname $net] }
    if {![dict exists $pins D] || ![dict exists $pins S]} {
        error "$cmd: instance '$inst' ($sym) has no D and S pins: pins [join [dict keys $pins] {, }]"
    }
    set kind [expr {[string match *fet* [file tail $sym]] ? "mos" : "pair"}]
    lassign [set_device_nets $nm -kind $kind -device $dev -d [dict get $pins D] -s [dict get $pins S]] dn sn
    set tag [dict get $o -name]
    if {$tag eq ""} {
        set tag [string tolower [xschem getprop instance $i spiceprefix]$nm]
        if {$kind eq "pair"} { append tag _d$dev }
    }
    set text [set_switch_lines -d $dn -s $sn -r [dict get $o -r] -t [dict get $o -t] -at [dict get $o -at] -name $tag]
    return [set_place [set_tag $tag] $text]
}

proc irc::set_dexp {net args} {
    set cmd irc::set_dexp
    set_need_xschem $cmd
    set o [set_parse $cmd {-q REQUIRED -tr REQUIRED -tf REQUIRED -at 100n -dir sink -name ""} $args]
    set_dexp_check $cmd [dict get $o -q] [dict get $o -tr] [dict get $o -tf] [dict get $o -at]
    set n [set_netname $net]
    if {[regexp -nocase {^([^.]+)\.mid$} $n -> in]} {
        set i [set_find_inst $in]
        if {$i < 0 || [string match *fet* [file tail [xschem getprop instance $i cell::name]]]} {
            error "$cmd: no redundant-pair instance '$in' for net '$net'"
        }
        set n [string tolower [xschem getprop instance $i name].mid]
    } elseif {[string toupper $n] ni [set_nets]} {
        error "$cmd: no net '$net' on the open schematic (nets: [join [lsort [set_nets]] {, }])"
    }
    set tag [dict get $o -name]
    if {$tag eq ""} { set tag q_$n }
    set text [set_dexp_lines -net $n -q [dict get $o -q] -tr [dict get $o -tr] -tf [dict get $o -tf] \
        -at [dict get $o -at] -dir [dict get $o -dir] -name $tag]
    return [set_place [set_tag $tag] $text]
}
