# The kits the flow runs on, as data (the flow library, lib/): where each
# kit's models and simulator set-up are, its device map (SKY130's devices;
# another kit's map is in its kits/<kit>/units.tcl), library sections,
# instance syntax, spec file and results folder. The kit is chosen by one
# switch, the environment's PDK (make ... PDK=ihp-sg13g2); unset or empty
# means sky130A. Everything kit-specific the flow simulates reads it here.
# avt: the model's Vth mismatch A_VT in mV*um per device (SKY130
# models_global.spice; SG13G2 sg13g2_moslv_mismatch.lib, delvto_mm).
namespace eval kit {
    variable kits [dict create \
        sky130A [dict create \
            models   {sky130A libs.tech combined sky130.lib.spice} \
            spiceinit {sky130A libs.tech combined spinit} \
            secfmt   %s \
            dev      {n nfet_01v8_lvt p pfet_01v8_lvt} \
            prefix   sky130_fd_pr__ \
            avt      {n 5.456 p 10.89} \
            suffix   "" \
            probe    {sky130A libs.tech}] \
        ihp-sg13g2 [dict create \
            models   {ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib} \
            spiceinit {ihp-sg13g2 libs.tech ngspice .spiceinit} \
            secfmt   mos_%s \
            units    {kits ihp-sg13g2 units.tcl} \
            prefix   "" \
            avt      {n 3.9 p 2.2} \
            suffix   _sg13g2 \
            probe    {ihp-sg13g2 libs.tech klayout} \
            drc      {ihp-sg13g2 libs.tech klayout tech drc run_drc.py} \
            lvs      {ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py}]]
}

# The kit of this run: PDK from the environment (default sky130A). An
# unknown name is an error naming PDK and the kits there are.
proc kit::name {} {
    variable kits
    set k sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} { set k $::env(PDK) }
    if {![dict exists $kits $k]} {
        error "PDK=$k is not a kit of this flow (allowed: [join [dict keys $kits] {, }])"
    }
    return $k
}

# One entry of the current kit's table.
proc kit::get {key {k ""}} {
    variable kits
    if {$k eq ""} { set k [name] }
    return [dict get $kits $k $key]
}

proc kit::path {key {k ""}} {
    return [file join $::env(PDK_ROOT) {*}[get $key $k]]
}

# The library line of a neutral section name: tt ss ff sf fs and the same
# with _mm (per-device mismatch). SG13G2 names them mos_tt, mos_tt_mismatch.
proc kit::libline {section} {
    set s [format [get secfmt] $section]
    if {[name] eq "ihp-sg13g2"} {
        if {![regexp {^mos_(tt|ss|ff|sf|fs)(_mm)?$} $s -> c mm]} {
            error "kit::libline: section '$section' has no SG13G2 counterpart (allowed tt ss ff sf fs, each also with _mm)"
        }
        set s mos_$c[expr {$mm ne "" ? "_mismatch" : ""}]
    }
    return ".lib [path models] $s"
}

# The kit's model name of a device role (n, p): SKY130's device of that
# role, through the kit's device map (its units.tcl, the one home of it) for
# another kit.
proc kit::model {role} {
    set m [get dev sky130A]
    if {![dict exists $m $role]} { error "kit::model: role '$role' is not n or p" }
    set d [dict get $m $role]
    if {[name] ne "sky130A"} {
        set u [source [file join $::root {*}[get units]]]
        set d [dict get $u devmap $d]
    }
    return [get prefix]$d
}

# A transistor instance line. w, l in um: a number, or a {param} expression
# of a subcircuit. m: "" writes the plain form (nf=1 mult=1 on SKY130);
# a count writes m= (and SKY130's mult=, which its mismatch term scales with).
proc kit::inst {name d g s b role w l {m ""} {mult ""}} {
    set mod [model $role]
    if {[name] eq "ihp-sg13g2"} {
        # SG13G2's mismatch scales with m itself (sg13g2_moslv_mod_mismatch.lib)
        return "X$name $d $g $s $b $mod w=[um $w] l=[um $l] ng=1 m=[expr {$m eq "" ? 1 : $m}]"
    }
    if {$mult eq ""} { set mult $m }
    set tail [expr {$m eq "" ? "nf=1 mult=1" : "nf=1 m=$m mult=$mult"}]
    return "X$name $d $g $s $b $mod W=$w L=$l $tail"
}

# A length in um in the SG13G2 netlist's metres: 2 -> 2u, {w} -> {w*1e-6}.
proc kit::um {x} {
    if {[string is double -strict $x]} { return ${x}u }
    return "{[string trim $x {{}}]*1e-6}"
}

# The .spiceinit of a run folder: the kit's own, plus one thread per
# ngspice (the flows run one ngspice per core). SG13G2's loads the PSP OSDI
# models through $PDK_ROOT/$PDK, so PDK is set for the ngspice it starts.
proc kit::spiceinit {dir} {
    set fh [open [path spiceinit]]; set t [read $fh]; close $fh
    if {[name] eq "ihp-sg13g2"} { set ::env(PDK) ihp-sg13g2 }
    set fh [open [file join $dir .spiceinit] w]
    puts -nonewline $fh $t
    puts $fh "\n* one thread per ngspice: the flows run one ngspice per core\nset num_threads=1"
    close $fh
}

# The kit's spec files and results: spec/NAME<suffix>.spec, and results
# under build/results (SKY130) or build/results/<kit> (any other kit).
proc kit::suffix {{k ""}} { return [get suffix $k] }
proc kit::resdir {base {k ""}} {
    if {$k eq ""} { set k [name] }
    if {[get suffix $k] eq ""} { return $base }
    return [file join $base $k]
}
proc kit::names {} { variable kits; return [dict keys $kits] }

# A netlist of the kit's LVS (CDL, or the LVS deck's extracted netlist) as
# ngspice reads it: SG13G2's MOS models are subcircuits, so each M line
# becomes an X line (its name kept after the X), and KLayout's \$ and $ in
# net and device names become _. SKY130 netlists are returned unchanged.
proc kit::simnet {text} {
    if {[name] eq "sky130A"} { return $text }
    set out {}
    foreach line [split [string map [list "\\\$" _ "\$" _] $text] \n] {
        if {[regexp -nocase {^M(\S+)\s+(.*)$} $line -> n rest]} { set line "XM$n $rest" }
        lappend out $line
    }
    return [join $out \n]
}

# Run as a script (tclsh lib/kit.tcl: the Makefile asks it before any
# target, so the list of kits has this one home): prints the kit's name,
# or the error naming PDK on stderr and exits 2.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kit::name} k]} { puts stderr $k; exit 2 }
    puts $k
}
