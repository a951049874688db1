# Shared by the curmon benches (drop trip delay deglitch startup iq set mc).
#
# The device under test is a .spice file that defines .subckt curmon with
# pins VDD_IN VDD_OUT VSS IREF ALARM (matched by name, any order):
#   IRC_NETLIST=path   e.g. the R+C extracted layout
#   default            the schematic: irc::curmon_views writes it into
#                      build/bench/curmon_sch/ on every run (block.tcl is the source)
# Schematic MOS lines carry no junction geometry; like xschem's simulation
# netlist, cmb::dut adds ad/as/pd/ps (the kit symbols' expressions, 0.29 um
# diffusion ends) to every MOS line that has no ad=, so drains have their
# junction capacitance. An extracted netlist keeps its own.
#
# Bench circuit (cmb::head): VDD_IN from Vin, VSS = 0, IREF: an ideal
# current sink drawing the block's reference (irc::curmon_params ipin, 6 uA)
# out of the pin to 0 - its current comes from VDD_IN through the replica,
# so Iq (the current into VDD_IN) counts it; load Iload from VDD_OUT to 0,
# ALARM unloaded.

if {[info commands bench::result] eq ""} {
    source [file join [file dirname [file normalize [info script]]] lib.tcl]
}

# ngspice runs OpenMP threads per process; with one process per core they
# only contend (measured: 4x slower), so one thread each.
set ::env(OMP_NUM_THREADS) 1

lappend ::auto_path [file join $::root tcl]
package require irradcell

namespace eval cmb {
    # the reference the IREF pin sinks, from the design's one description
    variable iref [dict get [irc::curmon_params] ipin]
    variable pins {VDD_IN VDD_OUT VSS IREF ALARM}
    variable tbnet {VDD_IN vin VDD_OUT vout VSS 0 IREF iref ALARM alarm}
    # short form: typical plus the analysis's extreme combinations
    variable short_pvt {{tt 27 1.2} {ss -40 1.08} {ff 125 1.32} {sf -40 1.08} {fs 125 1.32}}
}

proc cmb::source_netlist {} {
    if {[info exists ::env(IRC_NETLIST)] && $::env(IRC_NETLIST) ne ""} {
        set f [file normalize $::env(IRC_NETLIST)]
        if {![file exists $f]} { error "IRC_NETLIST=$f does not exist" }
        return $f
    }
    set d [bdir bench curmon_sch]
    return [irc::curmon_views {} $d]
}

# A simulator or bench setting: the schematic's value SCH, or on a
# post-layout netlist the value flow/pex_params.tcl gives its form (sim full
# or sim reduced; IRC_PEXFORM, set by bench/run.tcl, default reduced).
proc cmb::setting {key sch} {
    if {[tag] ne "post"} { return $sch }
    set form [expr {[info exists ::env(IRC_PEXFORM)] && $::env(IRC_PEXFORM) eq "full" ? "full" : "reduced"}]
    set s [dict get [pex_params] sim $form]
    if {![dict exists $s $key]} { error "flow/pex_params.tcl: sim $form has no setting '$key'" }
    return [dict get $s $key]
}

proc cmb::tag {} {
    if {[info exists ::env(IRC_NETLIST)] && $::env(IRC_NETLIST) ne ""} { return post }
    return sch
}

# Read a SPICE file into logical lines (continuations joined, comments dropped).
proc cmb::spice_lines {f} {
    set out {}
    foreach l [spice::join_lines $f] {
        if {[string trim $l] eq "" || [string match {\**} [string trim $l]]} continue
        lappend out $l
    }
    return $out
}

# MOS line test: X... sky130_fd_pr__[np]fet...
proc cmb::mos_model {toks} {
    foreach t $toks {
        if {[regexp -nocase {^sky130_fd_pr__([np])fet} $t -> pol]} { return [string tolower $pol] }
    }
    return ""
}

# Prepared copy of the netlist in dir: junction geometry added where missing.
proc cmb::dut {dir} {
    set src [source_netlist]
    set out {}
    foreach l [spice_lines $src] {
        set toks [split [regsub -all {\s+} [string trim $l] " "] " "]
        if {[string match -nocase x* [lindex $toks 0]] && [mos_model $toks] ne "" && ![regexp -nocase {\sad\s*=} $l]} {
            set W 0; set nf 1
            foreach t $toks {
                regexp -nocase {^w=(.*)$} $t -> W
                regexp -nocase {^nf=(.*)$} $t -> nf
            }
            set wf [expr {double($W)/$nf}]
            set nd [expr {int(($nf+1)/2)}]; set ns [expr {int(($nf+2)/2)}]
            append l [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [expr {$nd*$wf*0.29}] [expr {$ns*$wf*0.29}] \
                [expr {2*$nd*($wf+0.29)}] [expr {2*$ns*($wf+0.29)}]]
        }
        lappend out $l
    }
    set f [file join $dir dut.spice]
    set fh [open $f w]; puts $fh "* prepared from $src"; puts $fh [join $out \n]; close $fh
    return $f
}

# Instance line of curmon with the bench nets.
proc cmb::inst {netlist} {
    variable tbnet
    foreach l [spice_lines $netlist] {
        if {[regexp -nocase {^\.subckt\s+curmon\s+(.*)$} $l -> pl]} {
            set nets {}
            foreach p $pl {
                if {[string match *=* $p]} break
                set P [string toupper $p]
                if {![dict exists $tbnet $P]} { error "$netlist: curmon has an unknown pin $p" }
                lappend nets [dict get $tbnet $P]
            }
            foreach need [dict keys $tbnet] {
                if {[lsearch -exact [string toupper $pl] $need] < 0} { error "$netlist: curmon lacks pin $need" }
            }
            return "Xdut [join $nets { }] curmon"
        }
    }
    error "$netlist has no .subckt curmon"
}

# Deck head: library section, DUT, supply, IREF; load line given by caller.
proc cmb::head {section dut vdd load {title curmon}} {
    variable iref
    set d "* $title ($section)\n.lib [bench::modellib] $section\n.include $dut\n"
    append d ".option numdgt=8\n"
    # the post-layout solver (flow/pex_params.tcl: KLU on the R+C netlists)
    if {[setting klu 0]} { append d ".options klu\n" }
    append d "Vin vin 0 DC $vdd\n[iref_line]\n$load\n[inst $dut]\n"
    return $d
}

# The IREF source of every bench: a sink of the block's reference current.
proc cmb::iref_line {} {
    variable iref
    return "Iref iref 0 DC $iref"
}

# PVT list for a form: short = typical + extremes, full = 5 x 3 x 3,
# fault = typical alone (the planted-fault suite's form, flow/faults.tcl:
# a planted fault moves the typical figure out of its limit; one deck).
proc cmb::pvt {form {full_corners {tt ss ff sf fs}} {temps {-40 27 125}} {vdds {1.08 1.2 1.32}}} {
    variable short_pvt
    if {$form eq "fault"} { return [lrange $short_pvt 0 0] }
    # short form: the first short_pvt conditions on a post-layout netlist
    # (flow/pex_params.tcl: typical and the two extreme combinations on the
    # full R+C netlist, ~10x slower), all of them otherwise
    if {$form eq "short"} { return [lrange $short_pvt 0 [expr {[setting short_pvt [llength $short_pvt]] - 1}]] }
    set l {}
    foreach c $full_corners { foreach T $temps { foreach v $vdds { lappend l [list $c $T $v] } } }
    return $l
}

# Group a PVT list by corner: dict corner -> list of {T V}.
proc cmb::by_corner {pvt} {
    set g [dict create]
    foreach x $pvt { lassign $x c T v; dict lappend g $c [list $T $v] }
    return $g
}

proc cmb::cond {c T v} { return [format "%s_%sC_%.2fV" $c $T $v] }

# Lines "R key a b ... value" from ngspice logs -> list of {fields value}.
proc cmb::results {txt} {
    set out {}
    foreach line [split $txt \n] {
        if {[regexp {^R\s+(.*\S)\s+(\S+)\s*$} $line -> k v]} { lappend out [list $k $v] }
    }
    return $out
}

# ngspice 'meas' failures print "failed"; a missing R line is an error.
proc cmb::need {res key} {
    foreach kv $res { if {[lindex $kv 0] eq $key} { return [lindex $kv 1] } }
    error "no result '$key' in the ngspice output"
}

proc cmb::log {msg} { puts "  $msg" }

# ---------------------------------------------------------------- flattening
# Parse a SPICE file into subckts: dict name -> {pins {..} lines {..}}.
proc cmb::subckts {file} {
    set subs [dict create]
    set cur ""
    foreach l [cmb::spice_lines $file] {
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $toks 0]]
        if {$k eq ".subckt"} {
            set cur [string tolower [lindex $toks 1]]
            set pins {}
            foreach p [lrange $toks 2 end] { if {[string match *=* $p]} break; lappend pins $p }
            dict set subs $cur [dict create pins $pins lines {}]
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && ![string match .* $k]} {
            dict with subs $cur { lappend lines $toks }
        }
    }
    return $subs
}

# Number of nodes of an element line (tokens), given the known subckts.
proc cmb::elem_nodes {toks subs} {
    set c [string tolower [string index [lindex $toks 0] 0]]
    switch -- $c {
        x {
            # nodes = tokens before the cell name (last token without '=')
            set n [llength $toks]
            for {set i [expr {$n-1}]} {$i > 0} {incr i -1} {
                if {![string match *=* [lindex $toks $i]]} break
            }
            return [expr {$i - 1}]
        }
        m { return 4 }
        r - c - l - v - i { return 2 }
        default { error "flatten: element type '$c' not handled: [join $toks]" }
    }
}

# Flatten subckt TOP with its pins bound to nets (list); internal nets get
# prefix. Returns a list of element token lists (kit device subckts and
# primitives only) with flat names.
proc cmb::flatten {subs top nets prefix} {
    set s [dict get $subs [string tolower $top]]
    set map [dict create]
    foreach p [dict get $s pins] n $nets { dict set map [string tolower $p] $n }
    set out {}
    foreach toks [dict get $s lines] {
        set nn [elem_nodes $toks $subs]
        set fn {}
        foreach n [lrange $toks 1 $nn] {
            set ln [string tolower $n]
            if {[dict exists $map $ln]} { lappend fn [dict get $map $ln] } elseif {$ln eq "0"} { lappend fn 0 } else {
                lappend fn [cmb::netname ${prefix}_$ln]
            }
        }
        set name [lindex $toks 0]
        set rest [lrange $toks [expr {$nn+1}] end]
        set cell [string tolower [lindex $rest 0]]
        if {[string match -nocase x* $name] && [dict exists $subs $cell]} {
            lappend out {*}[flatten $subs $cell $fn ${prefix}_[string tolower $name]]
        } else {
            set t [string index $name 0]
            lappend out [list [cmb::netname $t${prefix}_[string tolower $name]] {*}$fn {*}$rest]
        }
    }
    return $out
}

# A SPICE-safe flat name.
proc cmb::netname {s} { return [regsub -all {[^A-Za-z0-9_]} $s _] }

# The DUT flattened into the bench nets (cmb::tbnet); returns
# {elements mosfets} with mosfets a list of {inst pol d g s b}.
proc cmb::flat_dut {dut} {
    variable tbnet
    set subs [subckts $dut]
    if {![dict exists $subs curmon]} { error "$dut has no .subckt curmon" }
    set nets {}
    foreach p [dict get $subs curmon pins] {
        set P [string toupper $p]
        if {![dict exists $tbnet $P]} { error "$dut: curmon has an unknown pin $p" }
        lappend nets [dict get $tbnet $P]
    }
    set els [flatten $subs curmon $nets xdut]
    set mos {}
    foreach e $els {
        set pol [mos_model $e]
        if {$pol ne "" && [string match -nocase x* [lindex $e 0]]} {
            lappend mos [list [lindex $e 0] $pol {*}[lrange $e 1 4]]
        }
    }
    return [list $els $mos]
}

# ---------------------------------------------------------------- strikes
# Group the drains of MOS (cmb::flat_dut's list) by (net, polarity, bulk):
# one strike per group. Returns {strikes groups rail}: strikes as
# {id node pol bulk key} (node, bulk: the first drain's own nodes), groups
# key -> instances, rail: drains on VSS. EXTRACTED: an R+C extraction splits
# a net into subnodes (NET.t12, NET.n3, which flattening writes NET_t12,
# NET_n3), grouped by their net; a schematic net may end so by its own name,
# so only then.
proc cmb::strikes {mos extracted} {
    set sub [expr {$extracted ? {[._][tn][0-9]+$} : {^$}}]
    set groups [dict create]
    set node [dict create]
    set rail {}
    foreach m $mos {
        lassign $m inst pol d g s b
        set key [list [regsub $sub $d ""] $pol [regsub $sub $b ""]]
        set dn [lindex $key 0]
        if {$dn eq "0" || [string toupper $dn] eq "VSS"} { lappend rail $inst; continue }
        if {![dict exists $node $key]} { dict set node $key [list $d $b] }
        dict lappend groups $key $inst
    }
    set strikes {}
    set id 0
    dict for {key insts} $groups {
        lassign [dict get $node $key] d b
        lappend strikes [list [incr id] $d [lindex $key 1] $b $key]
    }
    return [list $strikes $groups $rail]
}

# The struck net of a strike, as the reports name it (the schematic's net).
proc cmb::strike_net {key} { return [string toupper [regsub {^xdut_} [lindex $key 0] ""]] }

# The charge of every scaled strike: one PWL voltage of the double
# exponential (irc::set_dexp_points: Q = 1 fC, tr 10 ps, tf 50 ps, at T0,
# in nA so ngspice's small numbers stay readable) drives a VCCS per strike,
# whose gain (S) x 1e9 is the charge in fC: gain 0 = no strike. An n+ drain
# (nfet) collects electrons: the current leaves the node into the bulk; a
# p+ drain (pfet) takes it from its n-well (bulk).
proc cmb::strike_unit {t0 {tr 10e-12} {tf 50e-12}} {
    set pts [irc::set_dexp_points 1e-15 $tr $tf $t0]
    set body {}; set line "+ "
    foreach {t i} $pts {
        append line "[format %.12e $t] [format %.6e [expr {$i * 1e9}]] "
        if {[string length $line] > 200} { lappend body [string trimright $line]; set line "+ " }
    }
    if {$line ne "+ "} { lappend body [string trimright $line] }
    return "Vqunit qunit 0 PWL(\n[join $body \n]\n+ )"
}
proc cmb::strike_g {s} {
    lassign $s id node pol bulk
    if {$pol eq "n"} { return "Gq$id $node $bulk qunit 0 0" }
    return "Gq$id $bulk $node qunit 0 0"
}
# control lines setting strike ID's charge to the vector Q (fC)
proc cmb::strike_set {id q} { return "alter @gq$id\[gain\] = $q * 1e-9\n" }

# The DC trip of a die, into the vector itrip (A), by bisection on Iload
# with an operating point each step (14 steps over 4..40 mA: 2.2 uA): the
# load at which ALARM stands above VDD/2. The bench's load source must be
# named Iload.
proc cmb::trip_control {v} {
    set h [expr {$v / 2.0}]
    set c "let lo = 4e-3\nlet hi = 40e-3\nlet k = 0\ndowhile k < 14\n  let mid = (lo + hi)/2\n"
    append c "  alter @iload\[dc\] = mid\n  op\n  if v(alarm) > $h\n    let hi = mid\n  else\n    let lo = mid\n  end\n  let k = k + 1\nend\n"
    append c "let itrip = (lo + hi)/2\n"
    return $c
}
