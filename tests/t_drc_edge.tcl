# The SKY130 DRC gates at their edge (issue 24). Each spacing fault of
# flow/plant.tcl is planted in the pair unit mnp at the rule minus one grid
# step and at exactly the rule (the tightest legal case). Magic's full deck
# (flow/signoff.tcl drc) and KLayout's sky130A_mr deck (flow/kdrc.tcl) must
# flag the first with that rule and no other, and report nothing on the
# second. The rule is the project's table (tcl/irradcell/rules.tcl), held
# here to the kit's Magic deck (sky130A.tech) and KLayout deck by name, so a
# table edit fails either the edge cases or the kit comparison.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
need_package
check_env {magic klayout}

# fault (flow/plant.tcl), its key in the rule table, the rule's name and its
# first layer list's member in sky130A.tech, the rule's name in sky130A_mr.drc
set faults {
    {poly_space poly_space poly.2 allpoly poly.2}
    {m1_space   m1_space   met1.2 allm1   m1.2}
}
set tech $env(PDK_ROOT)/sky130A/libs.tech
set grid [irc::r grid]

# The spacing (um) of RULE in the kit's Magic deck: the drc section's
# "spacing" statement whose first layer list holds LAYER and whose message
# ends in (RULE). Its distances are in lambda / the drc scalefactor, lambda
# being the cifoutput scalefactor (nanometers).
proc magic_spacing {file rule layer} {
    set fh [open $file]; set txt [string map [list "\\\n" " "] [read $fh]]; close $fh
    # a section is named by the first word after the file's start or an "end"
    set sec end; set lam ""; set sf ""; set v ""
    foreach line [split $txt \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {$sec eq "end" || [string trim $line] eq "end"} { set sec [string trim $line]; continue }
        if {$sec eq "cifoutput" && $lam eq ""} { regexp {^\s*scalefactor\s+(\d+)\s+nanometers} $line -> lam }
        if {$sec ne "drc"} continue
        if {$sf eq ""} { regexp {^\s*scalefactor\s+(\d+)} $line -> sf }
        if {$v eq "" && [regexp {^\s*spacing\s+(\S+)\s+\S+\s+(\d+)\s+\S+\s+"[^"]*\(([^)]+)\)"} $line -> l1 d r]
            && $r eq $rule && $layer in [split $l1 ,]} { set v $d }
    }
    if {$lam eq "" || $sf eq ""} { error "$file: no cifoutput or drc scalefactor" }
    if {$v eq ""} { error "$file: no spacing rule $rule on $layer" }
    return [expr {$v * $lam / double($sf) / 1000.0}]
}

# The spacing (um) of RULE in the KLayout deck: "space(V, ...).output("RULE"".
proc klayout_spacing {file rule} {
    set fh [open $file]; set txt [read $fh]; close $fh
    if {![regexp "space\\((\[0-9.\]+)\[^)\]*\\)\\.output\\(\"[string map {. \\.} $rule]\"" $txt -> v]} {
        error "$file: no space rule $rule"
    }
    return $v
}

# The planted stub's distance to what it faces, from the one rect the plant
# added (g: the pair's geometry): the first gate's left edge for the poly
# stub, the D bus top for the metal1 stub.
proc stub_gap {fault rect g} {
    lassign [split $rect ,] x1 y1 x2 y2
    switch $fault {
        poly_space { return [expr {[lindex [dict get $g gates] 0 0] - $x2}] }
        m1_space {
            foreach pt [dict get $g ports] { if {[lindex $pt 0] eq "D"} { return [expr {$y1 - [lindex $pt 5]}] } }
        }
    }
    error "stub_gap: no reference edge for fault '$fault'"
}

# the table against the kit's decks
foreach f $faults {
    lassign $f fault key mrule mlayer krule
    set want [irc::r $key]
    set m [magic_spacing $tech/magic/sky130A.tech $mrule $mlayer]
    set k [klayout_spacing $tech/klayout/drc/sky130A_mr.drc $krule]
    check drc_edge_table_${key}_is_magic_$mrule [expr {abs($want - $m) < 1e-9}] "rules.tcl $key $want, sky130A.tech $mrule $m"
    check drc_edge_table_${key}_is_klayout_$krule [expr {abs($want - $k) < 1e-9}] "rules.tcl $key $want, sky130A_mr.drc $krule $k"
}

# plant each case in its own copy of mnp; each check writes under the copy
lassign [dict get [source [file join $::root cells units.tcl]] mnp] ptype pargs
set geom [irc::pair_geom [irc::pair_params $ptype $pargs]]
set jobs {}
set cases {}
foreach f $faults {
    lassign $f fault key
    set rule [irc::r $key]
    foreach {tag d} [list past [expr {$rule - $grid}] at $rule] {
        set d [format %.3f $d]
        set name ${fault}_$tag
        set dir [bdir test drc_edge $name]
        file delete -force {*}[glob -nocomplain -directory $dir *]
        file copy [file join $::root cells mnp.mag] $dir
        set rc [run_magic [file join $::root flow plant.tcl] \
            [list CELL mnp CELLDIR $dir FAULT $fault FARGS $d PTYPE $ptype PARGS $pargs] [file join $dir plant.log]]
        check drc_edge_plant_$name [expr {$rc == 0}] "magic rc $rc, see $dir/plant.log"
        # the plant added one rect and removed none, d from what it faces
        lassign [mag_diff [file join $::root cells mnp.mag] [file join $dir mnp.mag]] added removed
        set ok [expr {[llength $added] == 1 && $removed eq {}}]
        if {$ok} { set ok [expr {abs([stub_gap $fault [lindex $added 0 1] $geom] - $d) < 1e-6}] }
        check drc_edge_geometry_$name $ok "added: $added; removed: $removed; wanted one stub $d um away"
        lappend cases [list $name $f $tag $d $dir]
        foreach {deck script} {magic signoff.tcl klayout kdrc.tcl} {
            set args [expr {$deck eq "magic" ? "drc mnp" : "mnp"}]
            lappend jobs [list $name.$deck \
                "env BUILD=[pool::shq $dir/build] tclsh [pool::shq [file join $::root flow $script]] $args [pool::shq $dir]" \
                [file join $dir $deck.log]]
        }
    }
}
set t0 [clock milliseconds]
set res [pool::run $jobs]
puts [format "drc_edge: %d DRC runs in %.1f s" [llength $jobs] [expr {([clock milliseconds] - $t0) / 1000.0}]]

# A deck's verdict from its log: {exit_code count {rule-lines}}.
proc verdict {log re} {
    set fh [open $log]; set txt [read $fh]; close $fh
    set n ""
    regexp $re $txt -> n
    set why {}
    foreach l [split $txt \n] { if {[regexp {^\s*\d+ x (.*)$} $l -> w]} { lappend why $w } }
    return [list $n $why $txt]
}

foreach c $cases {
    lassign $c name f tag d dir
    lassign $f fault key mrule mlayer krule
    foreach {deck re rule} [list magic {DRC mnp: (\d+) errors} $mrule klayout {KLAYOUT DRC mnp: (\d+) items} $krule] {
        set rc [lindex [dict get $res $name.$deck] 0]
        lassign [verdict [file join $dir $deck.log] $re] n why txt
        set msg "$deck on $fault at $d um: rc $rc, count '$n', [join $why {; }] | [string range $txt 0 400]"
        puts "  $deck $fault $d um: rc $rc, [expr {$n eq "" ? "no count" : $n}] [join $why {; }]"
        if {$tag eq "past"} {
            # flagged, every message naming the intended rule
            set named [expr {[llength $why] > 0}]
            foreach w $why { if {![string match "*$rule*" $w]} { set named 0 } }
            check drc_edge_${deck}_flags_${name} [expr {$rc == 1 && $n ne "" && $n > 0 && $named}] $msg
        } else {
            check drc_edge_${deck}_clean_${name} [expr {$rc == 0 && $n eq "0"}] $msg
        }
        # Magic prints the rule's value in its message: it is the table's
        if {$tag eq "past" && $deck eq "magic"} {
            set v [expr {[regexp {< ([0-9.]+)um} [lindex $why 0] -> v] ? $v : "none"}]
            check drc_edge_magic_value_$name [expr {$v ne "none" && abs($v - [irc::r $key]) < 1e-9}] "Magic's message says $v, rules.tcl $key [irc::r $key]"
        }
    }
}
tdone
