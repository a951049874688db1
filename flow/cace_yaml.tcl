# The CACE datasheets cace/mir4.yaml and cace/curmon.yaml (cace_format 5.2),
# written from the design's one description: limits and units from
# spec/curmon.spec, stimuli from the benches' own variables and deck lines
# (bench/ratio.tcl, bench/curmon_lib.tcl, trip/delay/deglitch/drop), PVT
# lists from the benches' full forms, the SET strikes from the netlist of
# curmon (the worst drains of build/results/set.res). The SET template
# cace/templates/curmon_set.sch is written here too (its charge pulse is
# irc::set_dexp_lines'). Nothing in the output is typed twice.
#   tclsh flow/cace_yaml.tcl ?-check 1?   write; or compare and exit 1 if stale
#   tclsh flow/cace_yaml.tcl -form short|ci -out FILE   one curmon form, under build/
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib flowlib.tcl]
source [file join $root bench lib.tcl]
foreach b {ratio trip delay deglitch drop iq set} { source [file join $root bench $b.tcl] }

namespace eval cy {
    # full: the benches' full-form PVT per row (the committed datasheets); short:
    # the short form's points (a datasheet under build/ for a quicker run); ci:
    # the rows of ci_points alone, one condition each (tests/t_cace.tcl)
    variable form full
    # The CI form: trip, drop and delay at the typical point of each row's
    # lists (the drop's rows are at 1.08 V). Written under build/ at each run,
    # not committed: it is a selection of curmon.yaml's rows, so a second
    # committed file would only be one more to keep current. One condition a
    # row keeps CACE's schematic run to about a minute on 2 cores.
    variable ci_points {pass_drop {tt 27 1.08} trip_threshold {tt 27 1.2} trip_delay {tt 27 1.2}}
    # how many of the worst struck drains of the set bench CACE strikes
    variable nstrikes 4
    # the benches' full-form PVT (cmb::pvt full's defaults)
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable vdds {1.08 1.2 1.32}
}

# ------------------------------------------------------------------ yaml text
proc cy::q {s} {
    if {[string is double -strict $s]} { return $s }
    return "'[string map {' ''} $s]'"
}
proc cy::list_yaml {l} { return "\[[join [lmap x $l {q $x}] {, }]\]" }

# One condition block (name -> dict of keys), indented by ind spaces.
proc cy::cond {ind name d} {
    set p [string repeat " " $ind]
    set t "$p$name:\n"
    dict for {k v} $d {
        if {$k eq "enumerate"} { append t "$p  enumerate: [list_yaml $v]\n" } else { append t "$p  $k: [q $v]\n" }
    }
    return $t
}

# ------------------------------------------------------------------- the spec
proc cy::spec {} {
    lassign [spec::load_all [file join $::root spec]] s o e
    if {[llength $e]} { error "spec: [join $e {; }]" }
    return $s
}

# The spec block of a parameter: result id held to our limit, the brief's
# figure in the description. scale: our unit -> the CACE unit text.
proc cy::spec_block {spec id unit} {
    set r [dict get $spec $id]
    set kind [dict get $r kind]; set lim [dict get $r lim]
    set t "    spec:\n      $id:\n        description: [q "[dict get $r desc] (brief [dict get $r brief] [dict get $r unit], ours [dict get $r ours] [dict get $r unit]; spec/curmon.spec)"]\n        unit: [q $unit]\n"
    switch -- $kind {
        max { append t "        maximum:\n          value: [lindex $lim 0]\n          fail: true\n" }
        min { append t "        minimum:\n          value: [lindex $lim 0]\n          fail: true\n" }
        window {
            append t "        minimum:\n          value: [lindex $lim 0]\n          fail: true\n"
            append t "        maximum:\n          value: [lindex $lim 1]\n          fail: true\n"
        }
    }
    return $t
}

# A parameter; in the short form (cy::form short) a parameter over more than
# five PVT points becomes one parameter per point of the benches' short form
# (cmb::short_pvt) that its lists hold, named ID_sK. In the CI form a row of
# ci_points is kept at its one point (under its own name), any other left out.
proc cy::param {spec id unit template conds {extra_results {}}} {
    variable form
    if {$form eq "ci"} { return [param_ci $spec $id $unit $template $conds $extra_results] }
    set n 1
    foreach k {corner temperature vdd} { set n [expr {$n * [llength [dict get $conds $k enumerate]]}] }
    if {$form ne "short" || $n <= 5} { return [param1 $id $spec $id $unit $template $conds $extra_results] }
    set t ""; set k 0
    foreach p $cmb::short_pvt {
        lassign $p c T v
        incr k
        if {$c ni [dict get $conds corner enumerate] || $T ni [dict get $conds temperature enumerate] || $v ni [dict get $conds vdd enumerate]} continue
        set cc [dict merge $conds [dict create corner [dict create enumerate $c] temperature [dict create enumerate $T] vdd [dict create enumerate $v]]]
        append t [param1 ${id}_s$k $spec $id $unit $template $cc $extra_results]
    }
    return $t
}
proc cy::param_ci {spec id unit template conds extra_results} {
    variable ci_points
    if {![dict exists $ci_points $id]} { return "" }
    lassign [dict get $ci_points $id] c T v
    if {$c ni [dict get $conds corner enumerate] || $T ni [dict get $conds temperature enumerate] || $v ni [dict get $conds vdd enumerate]} {
        error "CI point $c $T C $v V of $id is not in its datasheet's conditions"
    }
    set cc [dict merge $conds [dict create corner [dict create enumerate $c] temperature [dict create enumerate $T] vdd [dict create enumerate $v]]]
    return [param1 $id $spec $id $unit $template $cc $extra_results]
}
proc cy::param1 {pname spec id unit template conds extra_results} {
    set t "  $pname:\n    description: [q [dict get $spec $id desc]]\n    display: [q $pname]\n"
    append t [spec_block $spec $id $unit]
    foreach {rid rd} $extra_results { append t "      $rid:\n$rd" }
    append t "    conditions:\n"
    dict for {c d} $conds { append t [cond 6 $c $d] }
    set vars [list $id {*}[dict keys $extra_results]]
    append t "    tool:\n      ngspice:\n        template: $template\n        format: ascii\n        suffix: .data\n        variables: [list_yaml $vars]\n"
    return $t
}

proc cy::layout_params {area_spec} {
    set t "  magic_drc:\n    description: Magic DRC, full style (the kit's deck in Magic)\n    display: Magic DRC\n"
    append t "    spec:\n      drc_errors:\n        maximum:\n          value: 0\n          fail: true\n    tool: magic_drc\n"
    append t "  netgen_lvs:\n    description: netgen LVS of the extracted layout against the xschem schematic (property errors count)\n    display: Netgen LVS\n"
    append t "    spec:\n      lvs_errors:\n        maximum:\n          value: 0\n          fail: true\n    tool: netgen_lvs\n"
    append t "  magic_area:\n    description: Layout bounding box\n    display: Magic area\n    spec:\n$area_spec    tool: magic_area\n"
    return $t
}

proc cy::head {name desc pins defaults} {
    set f [expr {$cy::form eq "full" ? "cace/$name.yaml" : "the $cy::form form ($name.yaml's rows, flow/cace_yaml.tcl -form $cy::form)"}]
    set t "# $f: the CACE datasheet of $name, written by flow/cace_yaml.tcl from\n"
    append t "# spec/curmon.spec and the benches (make cace-yaml); do not edit by hand.\n"
    append t "# Run by make cace (flow/cace.tcl), which points root and the build paths at this clone.\n"
    append t "name: $name\ndescription: [q $desc]\nPDK: sky130A\ncace_format: 5.2\n"
    append t "authorship:\n  designer: irradcell\n  company: irradcell\n  license: Apache 2.0\n"
    # layout: the GDS make gds writes (flow/cace.tcl makes it first). Not the .mag:
    # from a GDS CACE reads the schematic netlist back (readspice) to put the
    # extracted subckt's ports in the symbol's order; from a .mag it keeps the
    # layout's port order, and curmon's (VDD_IN VDD_OUT IREF ALARM VSS) is not its
    # symbol's (VDD_IN VDD_OUT VSS IREF ALARM): the template then tied IREF to VSS
    # (pass_drop 1.54 V measured so)
    append t "paths:\n  root: ..\n  schematic: cells\n  layout: build/gds\n"
    # the CI form's datasheets and runs in their own folder: a CI run must not
    # stand in for the full run's figures (flow/cace_compare.tcl reads the newest)
    set d [expr {$cy::form eq "ci" ? "build/cace/$name/ci" : "build/cace/$name"}]
    append t "  netlist: build/cace/$name/netlist\n  documentation: $d/doc\n  templates: cace/templates\n  runs: $d/runs\n"
    append t "pins:\n"
    foreach {p d} $pins { append t "  $p:\n"; dict for {k v} $d { append t "    $k: [q $v]\n" } }
    append t "default_conditions:\n"
    dict for {c d} $defaults { append t [cond 2 $c $d] }
    append t "parameters:\n"
    return $t
}

proc cy::pvt {{c {}} {t {}} {v {}}} {
    if {$c eq ""} { set c $cy::corners }
    if {$t eq ""} { set t $cy::temps }
    if {$v eq ""} { set v $cy::vdds }
    return [dict create corner [dict create enumerate $c] temperature [dict create enumerate $t] vdd [dict create enumerate $v]]
}

# ------------------------------------------------------------------- mir4
proc cy::mir4 {} {
    set spec [spec]
    set pins {
        IN {description {input: Iin in, diode side} type signal direction input}
        OUT {description {output: 4 Iin out} type signal direction output}
        VSS {description ground type ground direction inout}
    }
    set defaults [dict create \
        corner {description {Process corner} display Corner typical tt} \
        temperature {description {Ambient temperature} display Temp unit °C typical 27} \
        vdd [dict create description {Supply of the bench (Iin source, Vout = VDD/2)} display VDD unit V typical 1.2] \
        iin [dict create description {Input current (bench/ratio.tcl mirbench::iin)} display Iin unit A typical $mirbench::iin] \
        ratio [dict create description {Nominal ratio} display Ratio typical $mirbench::ratio] \
        runs {description {Monte Carlo runs (seeds 1..runs, setseed + mc_source)} display Runs typical 40}]
    set t [head mir4 "1:4 current mirror of redundant pairs (mnp), ABBA common centroid" $pins $defaults]
    # ratio_err_typ: tt 27 C 1.2 V (bench/ratio.tcl's typical deck)
    append t [param $spec ratio_err_typ % mir4_ratio.sch [dict create corner {enumerate tt} temperature {enumerate 27} vdd {enumerate 1.2}]]
    # ratio_err_mc: tt_mm 1.2 V and ss_mm 1.08 V; CACE takes the cross product (the two extra pairs are extra)
    append t [param $spec ratio_err_mc % mir4_mc.sch [dict create corner {enumerate {tt ss}} temperature {enumerate 27} vdd {enumerate {1.2 1.08}}]]
    # compliance_shift: the bench's full form, tt/ss/ff/sf/fs x -40/27/125 C at 1.08 V
    append t [param $spec compliance_shift % mir4_compliance.sch [pvt $cy::corners $cy::temps 1.08]]
    append t [layout_params "      area:\n        description: bounding box area (no limit of its own; curmon's area row holds the block)\n        unit: µm²\n        maximum:\n          value: any\n"]
    return $t
}

# ------------------------------------------------------------------ curmon
# The IREF source of the benches (cmb::head's Iref line): {from to value}.
proc cy::iref {dut} {
    set d [cmb::head tt $dut 1.2 "" probe]
    if {![regexp -line {^Iref\s+(\S+)\s+(\S+)\s+DC\s+(\S+)\s*$} $d -> a b v]} { error "no Iref line in the benches' deck head" }
    return [list $a $b $v]
}

# The load line of a bench deck (its Iload source) -> the text after the nodes.
proc cy::load {deck} {
    if {![regexp -line {^Iload\s+vout\s+0\s+(.*)$} $deck -> src]} { error "no Iload line in a bench deck" }
    return $src
}

# A SPICE number with suffix -> float.
proc cy::num {s} {
    if {[catch {irc::engval cy::num -v $s} v]} { error "cannot read '$s' as a number" }
    return $v
}

# The worst struck drains of the set bench (pre-layout): {strike label}
# pairs, strike = "A B" the source's two nodes in the template (x1.NET
# inside curmon, a bench net for a pin), ordered worst first.
proc cy::strikes {n dut} {
    set res [file join [build_root] results set.res]
    if {![file exists $res]} { return [kept_strikes $res] }
    lassign [cmb::flat_dut $dut] els mos
    lassign [cmb::strikes $mos 0] strikes groups rail
    # flat net name -> hierarchical ngspice name in the template (x1.<path>)
    set hier [hier_names $dut]
    set worst [dict create]
    foreach r [spec::records $res] {
        lassign [lindex $r 2] id cond val
        if {$id ne "set_immunity"} continue
        foreach s $strikes {
            lassign $s sid net pol bulk key
            # the set bench's condition: CORNER_T_V_loadNN_NET_POL
            set tag [format "%s_%s" [cmb::strike_net $key] $pol]
            if {[string match *_load*_$tag $cond]} {
                if {![dict exists $worst $key] || $val > [dict get $worst $key]} { dict set worst $key $val }
            }
        }
    }
    if {![dict size $worst]} { error "$res has no set_immunity figure of this netlist's drains (stale? run make bench B=set)" }
    set order [lsort -real -decreasing -index 1 [lmap {k v} $worst {list $k $v}]]
    set out {}
    foreach kv [lrange $order 0 [expr {$n - 1}]] {
        lassign $kv key val
        lassign $key net pol bulk
        set hn [dict get $hier $net]; set hb [dict get $hier $bulk]
        # n+ drain: the charge leaves the node into the bulk; p+ drain: from the n-well
        set s [expr {$pol eq "n" ? "$hn $hb" : "$hb $hn"}]
        lappend out $s "$pol-drain on $net (bulk $bulk), set bench [format %.2f $val] %VDD"
    }
    return $out
}

# Without the set bench's results, the strikes the committed datasheet holds
# (so the datasheet can be checked on a fresh clone); none there is an error.
proc cy::kept_strikes {res} {
    set f [file join $::root cace curmon.yaml]
    set t ""
    if {[file exists $f]} { set fh [open $f]; set t [read $fh]; close $fh }
    if {![regexp -line {^  # strikes \(worst first\): (.*)$} $t -> labels] ||
        ![regexp {\n      strike:\n        enumerate: \[([^\n]*)\]\n} $t -> vals]} {
        error "no $res and no strikes in $f: run make bench B=set first (the SET strikes are its worst drains)"
    }
    set out {}
    foreach l [split $labels ";"] v [regexp -all -inline {'[^']*'} $vals] {
        lappend out [string trim $v '] [string trim $l]
    }
    return $out
}

# Flat net names of cmb::flatten -> ngspice hierarchical names with the DUT
# as instance x1 (bench rails map to the template's nets).
proc cy::hier_names {dut} {
    set subs [cmb::subckts $dut]
    set map [dict create 0 0 vin vin vout vout iref iref alarm alarm]
    set nets {}
    foreach p [dict get $subs curmon pins] { lappend nets [dict get $cmb::tbnet [string toupper $p]] }
    hier_walk $subs curmon $nets xdut x1 map
    return $map
}
proc cy::hier_walk {subs cell nets fprefix hprefix mapv} {
    upvar 1 $mapv map
    set s [dict get $subs $cell]
    set pm [dict create]
    foreach p [dict get $s pins] n $nets { dict set pm [string tolower $p] $n }
    foreach toks [dict get $s lines] {
        set nn [cmb::elem_nodes $toks $subs]
        set fn {}
        foreach n [lrange $toks 1 $nn] {
            set ln [string tolower $n]
            if {[dict exists $pm $ln]} { lappend fn [dict get $pm $ln]; continue }
            if {$ln eq "0"} { lappend fn 0; continue }
            set flat [cmb::netname ${fprefix}_$ln]
            dict set map $flat $hprefix.$ln
            lappend fn $flat
        }
        set name [string tolower [lindex $toks 0]]
        set cellname [string tolower [lindex $toks [expr {$nn + 1}]]]
        if {[string match x* $name] && [dict exists $subs $cellname]} {
            hier_walk $subs $cellname $fn ${fprefix}_$name $hprefix.$name map
        }
    }
}

proc cy::curmon {} {
    set spec [spec]
    set dut [cmb::dut [bdir cace gen]]
    lassign [iref $dut] ia ib iv
    set pins {
        VDD_IN {description {supply in (pass device source)} type power direction inout}
        VDD_OUT {description {supply out to the load (pass device drain)} type power direction inout}
        VSS {description ground type ground direction inout}
        IREF {description {reference current pin (the benches' IREF source)} type signal direction input}
        ALARM {description {over-current alarm, active high, asynchronous} type digital direction output}
    }
    set defaults [dict create \
        corner {description {Process corner} display Corner typical tt} \
        temperature {description {Ambient temperature} display Temp unit °C typical 27} \
        vdd {description {Supply VDD_IN} display VDD unit V typical 1.2} \
        iref_from [dict create description {IREF source: current flows from this node (bench/curmon_lib.tcl)} display {Iref from} typical $ia] \
        iref_to [dict create description {IREF source: ... into this node} display {Iref to} typical $ib] \
        iref [dict create description {IREF current (bench/curmon_lib.tcl cmb::iref)} display Iref unit A typical [num $iv]]]
    set t [head curmon "Supply-current monitor: pfet pass device, 1:[dict get [irc::curmon_params {}] ratio] replica, comparator, deglitch, ALARM" $pins $defaults]
    set full [pvt]
    # pass_drop: DC load of the drop bench, 1.08 V, 5 corners x 3 temperatures
    set dc [cy::load [dropb::deck tt {27} $dut]]
    regexp {DC\s+(\S+)} $dc -> il
    append t [param $spec pass_drop mV curmon_drop.sch [dict merge [pvt $cy::corners $cy::temps 1.08] [dict create iload [dict create enumerate [num $il]]]]]
    # trip_threshold: the trip bench's ramp
    append t [param $spec trip_threshold mA curmon_trip.sch [dict merge $full [dict create \
        i0 [dict create enumerate $tripb::i0] i1 [dict create enumerate $tripb::i1] \
        t0 [dict create enumerate $tripb::t0] tr [dict create enumerate $tripb::tr]]]]
    # trip_delay: the delay bench's step
    set st [cy::load [delayb::deck tt {{27 1.2}} $dut]]
    if {![regexp {PWL\(0 (\S+) \S+ \S+ \S+ (\S+)\)} $st -> lo hi]} { error "delay bench load not a step: $st" }
    append t [param $spec trip_delay ns curmon_delay.sch [dict merge $full [dict create \
        ilo [dict create enumerate [num $lo]] ihi [dict create enumerate [num $hi]] tstep [dict create enumerate $delayb::tstep]]]]
    # deglitch: the deglitch bench's bisection
    append t [param $spec deglitch ns curmon_deglitch.sch [dict merge $full [dict create \
        ilo [dict create enumerate [num $lo]] ihi [dict create enumerate [num $hi]] t0 [dict create enumerate $dglb::t0] \
        wlo [dict create enumerate $dglb::lo0] whi [dict create enumerate $dglb::hi0] nbis [dict create enumerate $dglb::nbis]]]]
    # iq: no load
    append t [param $spec iq µA curmon_iq.sch $full]
    # the CI form: no SET row (its strikes need the set bench) and no layout
    if {$cy::form eq "ci"} { return $t }
    # set_immunity: the worst drains of the set bench, tt/ss 27 C 1.08 V, 10 mA
    set sl [strikes $cy::nstrikes $dut]
    append t "  # strikes (worst first): [join [lmap {s l} $sl {set l}] {; }]\n"
    append t [param $spec set_immunity %VDD curmon_set.sch [dict create corner {enumerate {tt ss}} temperature {enumerate 27} vdd {enumerate 1.08} \
        iload [dict create enumerate [num $il]] strike [dict create enumerate [lmap {s l} $sl {set s}]]]]
    set a [dict get $spec area]
    append t [layout_params "      area:\n        description: [q "[dict get $a desc] (brief [dict get $a brief] mm², ours [dict get $a ours] mm²)"]\n        unit: mm²\n        maximum:\n          value: [dict get $a ours]\n          fail: true\n"]
    return $t
}

# An xschem testbench template: curmon with a label on each pin, a text
# line and a code block. body is SPICE with CACE{..} placeholders written
# plainly; the .sch attribute escapes are added here.
proc cy::sch {title body} {
    set esc [string map {\\ \\\\ \{ \\\{ \} \\\} \" \\\"} $body]
    set t "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append t "T {[string map {\{ \\\{ \} \\\}} "CACE template (written by flow/cace_yaml.tcl): $title"]} -500 -300 0 0 0.3 0.3 {}\n"
    append t [curmon_symbol_pins]
    append t "C {code_shown.sym} -500 120 0 0 {name=s1 only_toplevel=false value=\"\n$esc\"}\n"
    return $t
}

# The common head of the curmon decks: models, DUT, temperature, VDD_IN, IREF.
proc cy::deck_head {} {
    return ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}
.include CACE{DUT_path}
.temp CACE{temperature}
.option numdgt=8
Vin vin 0 CACE{vdd}
Iref CACE{iref_from} CACE{iref_to} DC CACE{iref}
"
}
proc cy::out {expr} { return "echo \$&$expr > CACE{simpath}/CACE{filename}_CACE{N}.data\n" }

proc cy::templates {} {
    set T [dict create]
    dict set T curmon_iq.sch [sch "quiescent current into VDD_IN, no load (bench/iq.tcl). Result: A (unit uA)." \
        "[deck_head]Iload vout 0 DC 0\n.control\nop\nlet iq = -i(vin)\n[out iq].endc\n"]
    dict set T curmon_drop.sch [sch "pass-device drop V(VDD_IN) - V(VDD_OUT) at the DC load (bench/drop.tcl). Result: V (unit mV)." \
        "[deck_head]Iload vout 0 DC CACE{iload}\n.control\nop\nlet drop = v(vin) - v(vout)\n[out drop].endc\n"]
    dict set T curmon_trip.sch [sch "trip threshold: load ramp i0 -> i1 over tr from t0 (bench/trip.tcl); the load current at which ALARM crosses VDD/2. Result: A (unit mA)." \
        "[deck_head]Iload vout 0 PWL(0 CACE{i0} CACE{t0} CACE{i0} CACE\[CACE{t0}+CACE{tr}\] CACE{i1})\n.control\ntran 100n CACE\[CACE{t0}+CACE{tr}\]\nmeas tran ttrip when v(alarm)=CACE\[CACE{vdd}/2\] rise=1\nlet itrip = CACE{i0} + (ttrip - CACE{t0})*(CACE{i1} - CACE{i0})/CACE{tr}\n[out itrip].endc\n"]
    dict set T curmon_delay.sch [sch "trip delay: load step ilo -> ihi (1 ns edge) at tstep (bench/delay.tcl) to ALARM crossing VDD/2. Result: s (unit ns)." \
        "[deck_head]Iload vout 0 PWL(0 CACE{ilo} CACE{tstep} CACE{ilo} CACE\[CACE{tstep}+1e-9\] CACE{ihi})\n.control\ntran 1n CACE\[CACE{tstep}+600e-9\]\nmeas tran ta when v(alarm)=CACE\[CACE{vdd}/2\] rise=1\nlet td = ta - CACE{tstep}\n[out td].endc\n"]
    dict set T curmon_deglitch.sch [sch "deglitch: the longest ilo -> ihi -> ilo load pulse (1 ns edges) leaving ALARM below VDD/2, by nbis bisection steps over wlo..whi (bench/deglitch.tcl). Result: s (unit ns)." \
        "[deck_head]Iload vout 0 PULSE(CACE{ilo} CACE{ihi} CACE{t0} 1n 1n 50n 100u)
.control
let lo = CACE{wlo}
let hi = CACE{whi}
let k = 0
dowhile k < CACE{nbis}
  let mid = (lo + hi)/2
  alter @iload\[pulse\] = \[ CACE{ilo} CACE{ihi} CACE{t0} 1n 1n \$&mid 100u \]
  let tstop = CACE{t0} + mid + 250n
  tran 1n \$&tstop
  meas tran vm max v(alarm)
  if vm > CACE\[CACE{vdd}/2\]
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let w = lo + 1n
[out w].endc
"]
    dict set T curmon_set.sch [set_template]
    return $T
}

# The SET template: one double-exponential strike (irc::set_dexp_lines: the
# set bench's charge, rise and fall, a dense PWL whose breakpoints bound the
# step) between the two nodes of condition 'strike', at 10 mA load.
proc cy::set_template {} {
    set at 200e-9
    set q [expr {$setb::q * 1e-15}]
    set src [irc::set_dexp_lines -net NODE -q $q -tr $setb::tr -tf $setb::tf -at $at -name s -dir sink -ref REF]
    # the bench's ammeter is left out: the PWL is exact at its breakpoints
    set pwl {}
    foreach l [split $src \n] {
        if {[string match ISETQ_* $l]} { set l "Iset CACE{strike} PWL(" }
        if {[string index $l 0] eq "*" || [string match VSETQ* $l]} continue
        lappend pwl $l
    }
    set te [format %g [expr {$at + $setb::window - 1e-9}]]
    set at [format %g $at]
    return [sch "SET: the set bench's charge pulse ([format %g $setb::q] fC, [format %g [expr {$setb::tr*1e12}]] ps / [format %g [expr {$setb::tf*1e12}]] ps, irc::set_dexp_lines) at $at s between the nodes of CACE{strike} (x1.NET: a net inside curmon). Result: (max V(ALARM) after the strike - V(ALARM) at it)/VDD, a fraction (unit %VDD)." \
        "[deck_head]Iload vout 0 DC CACE{iload}\n[join $pwl \n]\n.control\ntran 0.2n $te 0 $setb::tmax\nmeas tran ab find v(alarm) at=$at\nmeas tran am max v(alarm) from=$at to=$te\nlet ex = (am - ab)/CACE{vdd}\n[out ex].endc\n"]
}

# The curmon instance with a label on each pin (curmon.sym's pin places).
proc cy::curmon_symbol_pins {} {
    set t "C {curmon.sym} 0 0 0 0 {name=x1}\n"
    set fh [open [file join $::root cells curmon.sym]]; set sym [read $fh]; close $fh
    set k 0
    foreach {- x0 y0 x1 y1 pin} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $sym] {
        set x [expr {($x0 + $x1)/2}]; set y [expr {($y0 + $y1)/2}]
        set net [dict get $cmb::tbnet $pin]
        append t "C {lab_pin.sym} [format %g $x] [format %g $y] 0 [expr {$x > 0}] {name=l[incr k] sig_type=std_logic lab=$net}\n"
    }
    return $t
}

proc cy::write_or_check {path text check} {
    if {$check} {
        set old ""
        if {[file exists $path]} { set fh [open $path]; set old [read $fh]; close $fh }
        if {$old ne $text} { puts "STALE $path (run make cace-yaml)"; return 1 }
        puts "up to date: $path"
        return 0
    }
    set tmp $path.tmp
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $path
    puts "wrote $path"
    return 0
}

set o [cli::parse flow/cace_yaml.tcl {{-check 0 {enum {0 1}} "compare instead of writing"}
    {-form full {enum {full short ci}} "full: the committed datasheets; short or ci: curmon's datasheet of that form alone, to -out"}
    {-out "" str "the file of the -form short|ci datasheet"}} $argv "tclsh flow/cace_yaml.tcl ?-check 1? | -form short|ci -out FILE"]
set bad 0
if {[dict get $o form] ne "full"} {
    if {[dict get $o out] eq ""} { fail 2 "cace_yaml: -form [dict get $o form] needs -out FILE" }
    set cy::form [dict get $o form]
    if {[catch {cy::curmon} t]} { fail 1 "cace_yaml: $t" }
    exit [cy::write_or_check [dict get $o out] $t 0]
}
if {[dict get $o out] ne ""} { fail 2 "cace_yaml: -out is for -form short|ci only (the full form writes cace/)" }
if {[catch {
    set texts [list [file join $root cace mir4.yaml] [cy::mir4] \
                    [file join $root cace curmon.yaml] [cy::curmon]]
    dict for {f t} [cy::templates] { lappend texts [file join $root cace templates $f] $t }
} err]} { fail 1 "cace_yaml: $err" }
foreach {p t} $texts { incr bad [cy::write_or_check $p $t [dict get $o check]] }
exit [expr {$bad ? 1 : 0}]
