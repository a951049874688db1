# The views make macro hands librelane (flow/macro.tcl): the flow's copy of
# curmon's LEF, its black-box Verilog module and the config (tests/t_macro.tcl).
namespace eval mac {
    # The rows spec/macro.tsv must hold, kind -> {NAME UNIT ...}; a UNIT of -
    # marks a value that is not a number. The figures are in the spec, with
    # their reasons; none is typed here.
    variable names {
        sdc {clock_port - clock_period ns clock_uncertainty ns clock_transition ns
            input_delay %period output_delay %period input_ports - output_ports -
            derate_early factor derate_late factor driving_cell - clock_driving_cell -
            output_load pF max_fanout loads max_transition ns max_capacitance pF}
        floorplan {macro_x um macro_y um margin um top_room um prune_threshold um}
    }
    # a figure of the SDC equals the spec's within this share of it: the SDC
    # is written with 12 digits, one step of the spec's printed figure is far more
    variable rel 1e-9
}

proc mac::venv {} { return [file join [build_root] venv-librelane] }

# spec/macro.tsv (or FILE) -> dict: sdc NAME VALUE, floorplan NAME VALUE,
# units KIND,NAME UNIT, corners {CORNER {lib process temp vdd rc}}. A
# malformed line is an error naming FILE:LINE; a missing row an error naming it.
proc mac::spec {{file ""}} {
    if {$file eq ""} { set file [file join $::root spec macro.tsv] }
    set fh [open $file]; set t [read $fh]; close $fh
    set s [dict create sdc {} floorplan {} units {} corners {}]
    set n 0
    foreach line [split $t \n] {
        incr n
        set x [string trim $line]
        if {$x eq "" || [string index $x 0] eq "#"} continue
        set s [spec_row $s [split $line \t] "$file:$n"]
    }
    variable names
    dict for {k nu} $names {
        foreach {name -} $nu {
            if {![dict exists $s $k $name]} { error "$file: no $k row '$name'" }
        }
    }
    if {![dict size [dict get $s corners]]} { error "$file: no corner row" }
    return $s
}

# One row (its tab-separated fields F) added to the spec dict S; WHERE is
# FILE:LINE for the error.
proc mac::spec_row {s f where} {
    variable names
    set k [lindex $f 0]
    switch -- $k {
        sdc - floorplan {
            if {[llength $f] != 5} { error "$where: a $k row has 5 fields (kind name value unit reason), got [llength $f]" }
            lassign $f - name v u why
            if {![dict exists [dict get $names $k] $name]} { error "$where: '$name' is not a $k row ([join [dict keys [dict get $names $k]] {, }])" }
            set want [dict get $names $k $name]
            if {$u ne $want} { error "$where: $name's unit '$u' is not $want" }
            if {$u ne "-" && ![string is double -strict $v]} { error "$where: $name '$v' is not a number" }
            if {$v eq "" || [string trim $why] eq ""} { error "$where: $name needs a value and a reason" }
            if {[dict exists $s $k $name]} { error "$where: $k row '$name' twice" }
            dict set s $k $name $v
            dict set s units $k,$name $u
        }
        corner {
            if {[llength $f] != 8} { error "$where: a corner row has 8 fields (corner corner liberty process temp_C vdd_V rc reason), got [llength $f]" }
            lassign $f - c lib p T v rc why
            if {![regexp {^(nom|min|max)_[a-z]+_\S+$} $c]} { error "$where: corner '$c' is not nom_/min_/max_PVT" }
            if {![string is double -strict $T] || ![string is double -strict $v]} { error "$where: temperature '$T' or supply '$v' is not a number" }
            if {$rc ni {nom min max}} { error "$where: RC corner '$rc' is not nom, min or max" }
            if {$lib eq "" || $p eq "" || [string trim $why] eq ""} { error "$where: $c needs a Liberty, a process and a reason" }
            if {[dict exists $s corners $c]} { error "$where: corner '$c' twice" }
            dict set s corners $c [dict create lib $lib process $p temp $T vdd $v rc $rc]
        }
        default { error "$where: kind '$k' is not sdc, floorplan or corner" }
    }
    return $s
}

# The config's Liberty map from the spec's pairs: STA corner -> {its curmon Liberty}.
proc mac::libmap {s} {
    set m [dict create]
    dict for {c p} [dict get $s corners] { dict set m $c [list [file join $::root [dict get $p lib]]] }
    return $m
}

# The SDC text of the spec S. Clock propagation is left to librelane: it
# keeps the clock ideal before CTS and propagates it after, when the SDC
# says neither.
proc mac::sdc_text {s} {
    set d [dict get $s sdc]
    set clk [dict get $d clock_port]
    set T [dict get $d clock_period]
    set in [dict get $d input_ports]; set out [dict get $d output_ports]
    set t "# curmon_chip.sdc: written by flow/macro.tcl from spec/macro.tsv (its reasons are there); do not edit\n"
    append t "create_clock \[get_ports $clk\] -name $clk -period $T\n"
    append t "set_clock_uncertainty [dict get $d clock_uncertainty] \[get_clocks $clk\]\n"
    append t "set_clock_transition [dict get $d clock_transition] \[get_clocks $clk\]\n"
    foreach {dir ports} [list input $in output $out] {
        set v [format %.12g [expr {$T * [dict get $d ${dir}_delay] / 100.0}]]
        append t "set_${dir}_delay $v -clock \[get_clocks $clk\] \[get_ports {$ports}\]\n"
    }
    foreach {cell ports} [list [dict get $d driving_cell] $in [dict get $d clock_driving_cell] $clk] {
        lassign [split $cell /] lc pin
        append t "set_driving_cell -lib_cell $lc -pin $pin \[get_ports {$ports}\]\n"
    }
    append t "set_load [dict get $d output_load] \[get_ports {$out}\]\n"
    foreach k {max_fanout max_transition max_capacitance} { append t "set_$k [dict get $d $k] \[current_design\]\n" }
    append t "set_timing_derate -early [dict get $d derate_early]\nset_timing_derate -late [dict get $d derate_late]\n"
    return $t
}

# What an SDC constrains, as facts KEY -> VALUE, from the spec S: the
# clock by its name (the SDC names it after its port), the rest by port.
proc mac::spec_facts {s} {
    set d [dict get $s sdc]
    set clk [dict get $d clock_port]
    set T [dict get $d clock_period]
    set f [dict create clock:$clk:port $clk clock:$clk:period $T \
        clock:$clk:uncertainty [dict get $d clock_uncertainty] clock:$clk:transition [dict get $d clock_transition]]
    foreach dir {input output} {
        foreach p [dict get $d ${dir}_ports] {
            dict set f ${dir}_delay:$p [expr {$T * [dict get $d ${dir}_delay] / 100.0}]
            dict set f ${dir}_clock:$p $clk
        }
    }
    foreach p [dict get $d input_ports] { dict set f driving_cell:$p [dict get $d driving_cell] }
    dict set f driving_cell:$clk [dict get $d clock_driving_cell]
    foreach p [dict get $d output_ports] { dict set f load:$p [dict get $d output_load] }
    foreach k {max_fanout max_transition max_capacitance} { dict set f $k:design [dict get $d $k] }
    dict set f derate:early [dict get $d derate_early]
    dict set f derate:late [dict get $d derate_late]
    return $f
}

# The same facts read from an SDC text, which runs in a safe interpreter
# whose SDC commands only record what they set: an SDC written by another
# hand than mac::sdc_text is read the same way. A command outside that set
# is an error naming it.
proc mac::sdc_facts {text} {
    variable facts [dict create]
    set i [interp create -safe]
    foreach c {get_ports get_clocks current_design create_clock set_clock_uncertainty set_clock_transition
            set_input_delay set_output_delay set_driving_cell set_load set_max_fanout set_max_transition
            set_max_capacitance set_timing_derate} {
        interp alias $i $c {} mac::sdc_cmd $c
    }
    set rc [catch {$i eval $text} err]
    interp delete $i
    if {$rc} { error "SDC: $err" }
    return $facts
}

# SDC arguments: {opts flags pos}; -early/-late are flags, the other options take a value.
proc mac::sdc_args {argl} {
    set o [dict create]; set fl {}; set pos {}
    for {set i 0} {$i < [llength $argl]} {incr i} {
        set a [lindex $argl $i]
        if {$a in {-early -late}} { lappend fl $a
        } elseif {[string match -* $a] && ![string is double -strict $a]} { dict set o $a [lindex $argl [incr i]]
        } else { lappend pos $a }
    }
    return [list $o $fl $pos]
}

# The objects of a get_* result of KIND (port, clock, design): their names.
proc mac::sdc_objs {obj kind} {
    if {[lindex $obj 0] ne $kind} { error "'$obj' is not a $kind object" }
    return [lrange $obj 1 end]
}

proc mac::sdc_cmd {cmd args} {
    variable facts
    lassign [sdc_args $args] o fl pos
    switch -- $cmd {
        get_ports - get_clocks { return [list [string range $cmd 4 end-1] {*}[concat {*}$args]] }
        current_design { return design }
        create_clock {
            set n [dict get $o -name]
            dict set facts clock:$n:port [sdc_objs [lindex $pos 0] port]
            dict set facts clock:$n:period [dict get $o -period]
        }
        set_clock_uncertainty - set_clock_transition {
            foreach c [sdc_objs [lindex $pos 1] clock] { dict set facts clock:$c:[lindex [split $cmd _] end] [lindex $pos 0] }
        }
        set_input_delay - set_output_delay {
            set dir [lindex [split $cmd _] 1]
            foreach p [sdc_objs [lindex $pos 1] port] {
                dict set facts ${dir}_delay:$p [lindex $pos 0]
                dict set facts ${dir}_clock:$p [sdc_objs [dict get $o -clock] clock]
            }
        }
        set_driving_cell {
            foreach p [sdc_objs [lindex $pos 0] port] { dict set facts driving_cell:$p [dict get $o -lib_cell]/[dict get $o -pin] }
        }
        set_load { foreach p [sdc_objs [lindex $pos 1] port] { dict set facts load:$p [lindex $pos 0] } }
        set_max_fanout - set_max_transition - set_max_capacitance {
            dict set facts [string range $cmd 4 end]:[lindex $pos 1] [lindex $pos 0]
        }
        set_timing_derate {
            if {[llength $fl] != 1} { error "set_timing_derate needs one of -early, -late" }
            dict set facts derate:[string range [lindex $fl 0] 1 end] [lindex $pos 0]
        }
    }
    return ""
}

# Differences between two fact dicts (WANT from the spec, GOT from the SDC):
# numbers must agree within mac::rel of the spec's, names exactly; "" if none.
proc mac::facts_diff {want got} {
    variable rel
    set out {}
    dict for {k w} $want {
        if {![dict exists $got $k]} { lappend out "$k: not in the SDC (spec $w)"; continue }
        set g [dict get $got $k]
        if {[string is double -strict $w] && [string is double -strict $g]} {
            if {abs($g - $w) > $rel * max(1.0, abs($w))} { lappend out "$k: SDC $g, spec $w" }
        } elseif {$g ne $w} { lappend out "$k: SDC '$g', spec '$w'" }
    }
    dict for {k g} $got { if {![dict exists $want $k]} { lappend out "$k: in the SDC ($g), not in the spec" } }
    return $out
}

# The SDC file F against the spec S: the list of differences ("" if none).
proc mac::sdc_diffs {f s} {
    set fh [open $f]; set t [read $fh]; close $fh
    return [facts_diff [spec_facts $s] [sdc_facts $t]]
}

# The config's Liberty map LIBS against the spec's pairs: every STA corner
# of the spec with exactly its Liberty, no other corner.
proc mac::pair_diffs {s libs} {
    set out {}
    set want [libmap $s]
    dict for {c fs} $want {
        if {![dict exists $libs $c]} { lappend out "$c: no Liberty in the config (spec $fs)"
        } elseif {[dict get $libs $c] ne $fs} { lappend out "$c: config [dict get $libs $c], spec $fs" }
    }
    dict for {c fs} $libs { if {![dict exists $want $c]} { lappend out "$c: in the config ($fs), not in the spec" } }
    return $out
}

# The spec's corner rows against librelane's naming: the RC corner is the
# STA corner's prefix (librelane picks the RC rules by it) and curmon's
# process the STA corner's (slow with slow, fast with fast).
proc mac::corner_diffs {s} {
    set out {}
    dict for {c p} [dict get $s corners] {
        lassign [split $c _] rc proc
        if {[dict get $p rc] ne $rc} { lappend out "$c: RC corner [dict get $p rc], librelane extracts it as $rc" }
        if {[dict get $p process] ne $proc} { lappend out "$c: curmon's [dict get $p process] Liberty on a $proc corner" }
    }
    return $out
}

# The operating point a Liberty file states: dict of library, nom_temperature,
# nom_voltage, oc (operating_conditions' name), oc_temperature, oc_voltage,
# default_oc, vdd_map (VDD_IN's voltage_map); "" where absent.
proc mac::lib_point {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    set r [dict create]
    foreach {k rx} {library {library\s*\((\w+)\)} nom_temperature {nom_temperature\s*:\s*([-0-9.eE+]+)}
            nom_voltage {nom_voltage\s*:\s*([-0-9.eE+]+)} default_oc {default_operating_conditions\s*:\s*(\w+)}
            vdd_map {voltage_map\s*\(\s*VDD_IN\s*,\s*([-0-9.eE+]+)\s*\)}} {
        set v ""; regexp $rx $t -> v; dict set r $k $v
    }
    set oc ""; set body ""
    regexp {operating_conditions\s*\((\w+)\)\s*\{([^\}]*)\}} $t -> oc body
    dict set r oc $oc
    foreach k {temperature voltage} { set v ""; regexp "$k\\s*:\\s*(\[-0-9.eE+\]+)" $body -> v; dict set r oc_$k $v }
    return $r
}

# The capacitance (pF) of curmon's PIN as its Liberty view LIB states it (the
# spec's path, under the repository): the flow takes curmon's pin loads from
# the views make liberty measures, never from a figure typed here. A view
# without it, or with a value that is no number, is an error naming LIB.
proc mac::pin_cap {lib pin} {
    set fh [open [file join $::root $lib]]; set t [read $fh]; close $fh
    if {![regexp "\\n\\s*pin\\s*\\($pin\\)\\s*\\{\[^\\}\]*\\n\\s*capacitance\\s*:\\s*(\[^;\\s\]+)\\s*;" $t -> c]} {
        error "$lib: pin $pin has no capacitance"
    }
    if {![string is double -strict $c]} { error "$lib: pin $pin capacitance '$c' is not a number" }
    return $c
}

# IREF's and ALARM's capacitance in every Liberty view of the spec S:
# dict LIB -> {IREF pF ALARM pF}.
proc mac::pin_caps {s} {
    set out [dict create]
    dict for {c p} [dict get $s corners] {
        set lib [dict get $p lib]
        foreach pin {IREF ALARM} { dict set out $lib $pin [pin_cap $lib $pin] }
    }
    return $out
}

# One corner pair P (a dict of mac::spec's corners) against its Liberty's
# own header: the temperature and supply (nominal, operating conditions,
# VDD_IN's voltage map) are the pair's, and the operating conditions (the
# default ones, the library's name) are named after the pair's process; its
# IREF and ALARM capacitance are positive (all three views once gave IREF a
# negative one, and STA read it without complaint).
proc mac::lib_diffs {p} {
    variable rel
    set f [file join $::root [dict get $p lib]]
    set h [lib_point $f]
    set out {}
    foreach {k want} [list nom_temperature [dict get $p temp] oc_temperature [dict get $p temp] \
            nom_voltage [dict get $p vdd] oc_voltage [dict get $p vdd] vdd_map [dict get $p vdd]] {
        set g [dict get $h $k]
        if {![string is double -strict $g] || abs($g - $want) > $rel * max(1.0, abs($want))} { lappend out "[dict get $p lib]: $k '$g', the pair's $want" }
    }
    set oc [dict get $h oc]
    if {![string match "[dict get $p process]_*" $oc]} { lappend out "[dict get $p lib]: operating_conditions '$oc' not of process [dict get $p process]" }
    if {[dict get $h default_oc] ne $oc} { lappend out "[dict get $p lib]: default_operating_conditions '[dict get $h default_oc]' is not '$oc'" }
    if {[dict get $h library] ne "curmon_$oc"} { lappend out "[dict get $p lib]: library '[dict get $h library]' is not curmon_$oc" }
    foreach pin {IREF ALARM} {
        set pc [pin_cap [dict get $p lib] $pin]
        if {!($pc > 0)} { lappend out "[dict get $p lib]: $pin capacitance $pc pF is not positive" }
    }
    return $out
}

# librelane's sky130 STA corners, read from the installed package VENV
# (its config/pdk_compat.py); an error when they cannot be read.
proc mac::ll_corners {venv} {
    set f [lindex [glob -nocomplain [file join $venv lib python* site-packages librelane config pdk_compat.py]] 0]
    if {$f eq ""} { error "no librelane config/pdk_compat.py in $venv" }
    return [ll_corners_file $f]
}

# The sky130 STA_CORNERS list of librelane's pdk_compat.py, or of its copy in
# tests/fixtures (the test reads the copy: a clean clone has no librelane).
proc mac::ll_corners_file {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    if {![regexp {startswith\("sky130"\):\s*new\["STA_CORNERS"\]\s*=\s*\[([^\]]*)\]} $t -> body]} {
        error "$f: no sky130 STA_CORNERS list"
    }
    return [regexp -all -inline {[a-z]+_[a-z]+_[0-9a-z]+C_[0-9v]+} $body]
}

# Everything the run's constraints must agree on, before librelane starts:
# the SDC and the config's Liberty map with the spec S, the spec's corners
# with librelane's naming and (given VENV) its list, each Liberty with its pair.
proc mac::constraint_diffs {s sdc libs {venv ""}} {
    set out [concat [sdc_diffs $sdc $s] [pair_diffs $s $libs] [corner_diffs $s]]
    if {$venv ne ""} {
        set ll [ll_corners $venv]
        if {[lsort $ll] ne [lsort [dict keys [dict get $s corners]]]} { lappend out "spec corners [dict keys [dict get $s corners]], librelane's sky130 corners $ll" }
    }
    dict for {c p} [dict get $s corners] { lappend out {*}[lib_diffs $p] }
    return [lsort -unique $out]
}

# LEF pins of curmon -> {name direction use} list.
proc mac::lef_pins {lef} {
    set fh [open $lef]; set t [read $fh]; close $fh
    set out {}
    foreach {- name body} [regexp -all -inline {PIN (\w+)\n(.*?)END \1} $t] {
        regexp {DIRECTION (\w+)} $body -> dir
        regexp {USE (\w+)} $body -> use
        lappend out [list $name $dir $use]
    }
    if {![llength $out]} { error "$lef has no PIN" }
    return $out
}

proc mac::size {lef} {
    set fh [open $lef]; set t [read $fh]; close $fh
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "$lef has no SIZE" }
    return [list $w $h]
}

# The black-box module of curmon from its LEF. Its supply pins are ports like
# the others: the top routes them as wires (macro/curmon_chip.v says why).
proc mac::blackbox {lef f} {
    set ports {}
    foreach p [lef_pins $lef] {
        lassign $p n d u
        lappend ports "    [dict get {INPUT input OUTPUT output INOUT inout} $d] wire $n"
    }
    set body [join $ports ",\n"]
    set fh [open $f w]
    puts $fh "// curmon black box for the digital flow, written by flow/macro.tcl from cells/curmon.lef"
    puts $fh "(* blackbox *)\nmodule curmon (\n$body\n);\nendmodule"
    close $fh
}

# The LEF the flow reads: cells/curmon.lef with its supply pins' USE POWER /
# GROUND made SIGNAL, the geometry unchanged. Why: VDD_IN is a met3 bar under
# curmon's met4 obstruction (the MIM capacitors) and VSS a 0.5 x 0.4 um met1
# pad, so no power-grid strap can reach either; as power pins the flow marks
# their nets special and leaves them unrouted (LVS: "Top level cell failed pin
# matching", the three pins open). As signals the router reaches them with
# wires NOT sized for curmon's 10..40 mA (spec/unmet.tsv curmon_lef_supply_pins).
proc mac::flow_lef {lef f} {
    set fh [open $lef]; set t [read $fh]; close $fh
    set n [regsub -all {USE (POWER|GROUND) ;} $t {USE SIGNAL ;} t]
    if {$n == 0} { error "$lef has no supply pin" }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
}

# The config of the run from the spec S (mac::spec) and a LEF of curmon (the
# die from its SIZE): {config blackbox libs gds flow_lef place}. Writes the
# flow's LEF, the black box and the SDC (mac::sdc) into DIR.
proc mac::config {dir gds {s ""} {src_lef ""}} {
    if {$s eq ""} { set s [spec] }
    if {$src_lef eq ""} { set src_lef [file join $::root cells curmon.lef] }
    set lef [flow_lef $src_lef [file join $dir curmon_flow.lef]]
    lassign [size $lef] w h
    set fp [dict get $s floorplan]
    set place [list [dict get $fp macro_x] [dict get $fp macro_y]]
    set W [expr {ceil([dict get $fp macro_x] + $w + [dict get $fp margin])}]
    set H [expr {ceil([dict get $fp macro_y] + $h + [dict get $fp margin] + [dict get $fp top_room])}]
    set bb [file join $dir curmon_bb.v]
    blackbox $lef $bb
    set sdc [file join $dir curmon_chip.sdc]
    set fh [open $sdc w]; puts -nonewline $fh [sdc_text $s]; close $fh
    set c [dict create \
        DESIGN_NAME curmon_chip \
        VERILOG_FILES [list [file join $::root macro curmon_chip.v]] \
        CLOCK_PORT [dict get $s sdc clock_port] CLOCK_PERIOD [dict get $s sdc clock_period] \
        PNR_SDC_FILE $sdc SIGNOFF_SDC_FILE $sdc \
        FP_SIZING absolute DIE_AREA [list 0 0 $W $H] \
        VDD_NETS [list vccd1] GND_NETS [list vssd1] \
        PDN_CONNECT_MACROS_TO_GRID false \
        RSZ_DONT_TOUCH_RX {^(iref|vdd_in|vdd_out|vss_mon)$} \
        DESIGN_REPAIR_BUFFER_INPUT_PORTS false DESIGN_REPAIR_BUFFER_OUTPUT_PORTS false \
        FP_PRUNE_THRESHOLD [dict get $fp prune_threshold] \
        IGNORE_DISCONNECTED_MODULES [list curmon]]
    # CLOCK_PORT/CLOCK_PERIOD: synthesis (ABC) and CTS read them, OpenROAD and
    # the sign-off STA read the SDC; both from the one spec
    # IGNORE_DISCONNECTED_MODULES: the checker stops on a macro without power
    # pins; curmon's are signals here (mac::flow_lef says why) and every one of
    # them is connected (the checker's table lists all five as connected)
    # IREF is an analog input (the gates of the bias mirror) and
    # the three supply wires are curmon's own: the resizer must not buffer them
    # (allowed, it stopped with RSZ-0090: a 0.75 ns transition asked of
    # IREF's pin capacitance, which comes from curmon's Liberty views:
    # mac::pin_caps, checked positive by mac::lib_diffs)
    return [list $c $bb [libmap $s] $gds $lef $place]
}

# JSON text of the config (the values here are strings, numbers and lists).
proc mac::json {c bb libs gds lef place} {
    set items {}
    dict for {k v} $c {
        if {$k in {VERILOG_FILES VDD_NETS GND_NETS IGNORE_DISCONNECTED_MODULES}} {
            lappend items "  \"$k\": \[[join [lmap x $v {string cat \" $x \"}] {, }]\]"
        } elseif {$k eq "DIE_AREA"} {
            lappend items "  \"$k\": \[[join $v {, }]\]"
        } elseif {[string is double -strict $v] || $v in {true false}} {
            lappend items "  \"$k\": $v"
        } else {
            lappend items "  \"$k\": \"$v\""
        }
    }
    set lj {}
    dict for {p fs} $libs { lappend lj "\"$p\": \[\"[lindex $fs 0]\"\]" }
    lappend items "  \"MACROS\": {\"curmon\": {\"gds\": \[\"$gds\"\], \"lef\": \[\"$lef\"\], \"vh\": \[\"$bb\"\], \"lib\": {[join $lj {, }]}, \"instances\": {\"u_mon\": {\"location\": \[[join $place {, }]\], \"orientation\": \"N\"}}}}"
    return "{\n[join $items ",\n"]\n}\n"
}

