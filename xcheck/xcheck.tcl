# make xcheck: every figure the project reports about curmon, measured again by
# decks written for this check alone (xcheck/decks/*.sp, plain ngspice decks by
# hand), and held to the committed figure within a stated tolerance:
#   cells/curmon.lib, curmon_ss.lib, curmon_ff.lib  every Liberty entry type
#   docs/curmon-figures.md                          the figures of each row at
#                                                   typical and the extremes
#   docs/curmon.md                                  the datasheet's min/typ/max,
#                                                   typical and worst columns
# The decks share with the benches only the device under test and the kit's
# models: the schematic is netlisted here by xschem from cells/curmon.sch
# (the kit symbols' junction expressions, their diffusion squares taken out:
# xc::dut_pre says why; the benches simulate the package's own SPICE view
# with junctions added by bench/curmon_lib.tcl),
# the layout is the reduced R+C netlist the post-layout benches simulate
# (lib/tools.tcl pex_netlist). No bench or generator code builds a deck here:
# the runner only puts the kit's .lib line and the DUT in front of each deck
# and fills its @KEY@ placeholders.
#
#   tclsh xcheck/xcheck.tcl ?-measure 1|0? ?-form short|full?
#       ?-stage pre|post|both? ?-lib DIR? ?-figures FILE? ?-sheet FILE?
#       ?-report FILE? ?-doc 1?
# -form short (the default, CI's) measures typical, ss -40 C 1.08 V and
# each row's quoted worst; full every condition of xcheck/checks.tcl (both
# keep every Liberty view whole).
# -measure 0 compares with the figures of the last measuring run
# (build/xcheck/measured.tsv) instead of simulating: the planted-fault test
# (tests/t_xcheck.tcl) holds generators' planted outputs to them. -doc 1
# writes docs/xcheck.md. Exit 1 when any check disagrees or lacks a figure.
set ::root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(IRC_ROOT)] && $::env(IRC_ROOT) ne ""} { set ::root [file normalize $::env(IRC_ROOT)] }
source [file join $::root lib flowlib.tcl]
source [file join $::root xcheck checks.tcl]
need_package

namespace eval xc {
    # the runs of this measurement: tag -> {deck stage cond params}
    variable runs [dict create]
    # the independent figures: tag -> dict key -> value
    variable meas [dict create]
}

# ---------------------------------------------------------------- conditions
# A condition tag tt_27C_1.20V -> {corner T V}.
proc xc::cond {tag} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(-?\d+)C_(\d+\.\d+)V} $tag -> c T v]} { error "xcheck: condition '$tag' is not CORNER_TC_VV" }
    return [list $c $T $v]
}

# The run of a deck at a stage and condition with its own placeholders;
# returns its tag (one run however many checks read it).
proc xc::run {deck stage cond {params {}}} {
    variable runs
    set tag [join [list $deck $stage $cond {*}[lmap {k v} $params {string map {. p - m} $v}]] _]
    dict set runs $tag [list $deck $stage $cond $params]
    return $tag
}

# ---------------------------------------------------------------- DUTs
# The schematic as xschem netlists it for simulation (not the LVS form):
# the kit symbols' ad/as/pd/ps, none of the package's SPICE writer or the
# benches' junction code. Its nrd = nrs = 0.29/W diffusion squares are
# taken out: the circuit the benches and generators simulate has none (nor
# has the extracted layout, whose metal resistance is extracted), and with
# them the pass device's drop reads 1.9 mV higher and the IREF capacitance
# 2.8 % lower (measured): the check would compare two circuits.
proc xc::dut_pre {} {
    set d [bdir xcheck dut]
    set raw [file join $d curmon.sch.spice]
    file delete -force $raw
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set tcl "set lvs_netlist 0; set top_is_subckt 1; set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :[file join $::root cells]"
    catch {exec xschem -n -s -q -x -r --rcfile $rc --tcl $tcl -o $d -N [file tail $raw] [file join $::root cells curmon.sch] >& [file join $d xschem.log]}
    if {![file exists $raw]} { fail 2 "xcheck: xschem wrote no netlist of cells/curmon.sch (see [file join $d xschem.log])" }
    set t [read_text $raw]
    set n [regsub -all { nrd='0\.29 / W' nrs='0\.29 / W'} $t "" t]
    if {$n == 0 || [regexp {nrd=|nrs=} $t]} { fail 2 "xcheck: xschem's netlist of curmon carries no nrd/nrs in the form expected ($n taken out): see $raw" }
    return [with_pins $t [file join $d curmon_pre.spice] $raw]
}

# The reduced R+C netlist of the post-layout benches (extracted when absent).
proc xc::dut_post {} {
    return [with_pins [read_text [pex_netlist curmon reduced]] [file join [bdir xcheck dut] curmon_post.spice] [pex_netlist curmon reduced]]
}

# TEXT written to OUT with its .subckt curmon line's pins in the decks'
# order (the extracted netlist has its own order; pins are matched by name,
# so only the order of the line changes). SRC names the origin in errors.
proc xc::with_pins {text out src} {
    set want {VDD_IN VDD_OUT VSS IREF ALARM}
    if {![regexp -line -nocase {^\.subckt\s+curmon\s+(.*)$} $text line pins]} { fail 2 "xcheck: $src defines no subckt curmon" }
    set pins [string trim $pins]
    if {[lsort [string toupper $pins]] ne [lsort $want]} { fail 2 "xcheck: $src: subckt curmon has pins {$pins}, not {$want}" }
    set text [string map [list $line ".subckt curmon $want"] $text]
    set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $out.tmp $out
    return $out
}

# ---------------------------------------------------------------- the DUT's nodes
# The decks' node of a DUT net at hierarchy PATH (list of instance names):
# curmon's pins by the decks' nets (Xdut vin vout 0 iref alarm curmon).
proc xc::node {path net} {
    set pins {VDD_IN vin VDD_OUT vout VSS 0 IREF iref ALARM alarm}
    if {![llength $path] && [dict exists $pins [string toupper $net]]} { return [dict get $pins [string toupper $net]] }
    return [string tolower [join [concat xdut $path [list $net]] .]]
}

# The DUT's subcircuits: name -> {pins lines}, logical lines (continuations
# joined, comments and quoted expressions dropped: ad='...' has spaces).
proc xc::subckts {file} {
    set subs [dict create]; set cur ""; set lines {}
    foreach l [split [regsub -all {\n\+} [read_text $file] " "] \n] {
        set l [regsub -all {'[^']*'} [string trim $l] Q]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set f [regexp -all -inline {\S+} $l]
        switch -nocase -- [lindex $f 0] {
            .subckt { set cur [string tolower [lindex $f 1]]; set pins [lmap x [lrange $f 2 end] { if {[string match *=* $x]} break; set x }]; set lines {} }
            .ends   { if {$cur ne ""} { dict set subs $cur [list $pins $lines] }; set cur "" }
            default { if {$cur ne ""} { lappend lines $f } }
        }
    }
    return $subs
}

# Every MOS of the DUT, flattened: {pol drain source bulk}, nodes as the
# decks name them, each with the net it belongs to {dnet snet} (an
# extracted subnode ALARM.t0 belongs to ALARM).
proc xc::mos {file} {
    set subs [subckts $file]
    if {![dict exists $subs curmon]} { error "xcheck: $file defines no subckt curmon" }
    set out {}
    set stack [list [list curmon {} {}]]
    while {[llength $stack]} {
        lassign [lindex $stack end] sub path map
        set stack [lrange $stack 0 end-1]
        foreach f [lindex [dict get $subs $sub] 1] {
            if {![string match -nocase x* [lindex $f 0]]} continue
            set words [lmap x [lrange $f 1 end] { if {[string match *=* $x]} break; set x }]
            set model [string tolower [lindex $words end]]
            set nodes [lmap n [lrange $words 0 end-1] { expr {[dict exists $map $n] ? [dict get $map $n] : [node $path $n]} }]
            if {[regexp {^sky130_fd_pr__([np])fet} $model -> pol]} {
                lassign $nodes d - src b
                lappend out [list $pol $d $src $b]
            } elseif {[dict exists $subs $model]} {
                set m [dict create]
                foreach p [lindex [dict get $subs $model] 0] n $nodes { dict set m $p $n }
                lappend stack [list $model [concat $path [list [lindex $f 0]]] $m]
            }
        }
    }
    return $out
}

# The net a deck node belongs to: alarm, xdut.alarm.t0 -> ALARM; xdut.rep -> REP.
proc xc::net_of {n} {
    set pins {vin VDD_IN vout VDD_OUT 0 VSS iref IREF alarm ALARM}
    if {[dict exists $pins $n]} { return [dict get $pins $n] }
    set n [regsub {^xdut\.} $n ""]
    set n [regsub {\.[tn]\d+$} $n ""]
    return [string toupper $n]
}

# The struck drain of net NET (as the figures name it: ALARM, IREF, VOUT) and
# polarity POL in the DUT: {node bulk}, the first MOS with its drain (else
# source) on that net.
proc xc::strike {file net pol} {
    foreach side {1 2} {
        foreach m [mos $file] {
            lassign $m p d src b
            set x [lindex $m $side]
            if {$p eq $pol && [net_of $x] eq [string toupper $net]} { return [list $x $b] }
        }
    }
    error "xcheck: no $pol MOS with a drain on net $net in $file"
}

# The start-up bench's observed internal nets (irc::curmon_watch) as the
# DUT names them: the schematic's own names; in the extracted netlist the
# net's name, the mirror port it carries (irc::curmon_layout_names) or
# Magic's INST.T of a schematic device on it, whichever the DUT has.
proc xc::watch {file stage} {
    set txt " [string tolower [regsub -all {\s+} [read_text $file] { }]] "
    set out {}
    foreach n $irc::curmon_watch {
        set cands [concat [list $n] [irc::curmon_layout_names $n]]
        if {$stage eq "post"} {
            foreach l [split [read_text [file join $::root cells curmon.spice]] \n] {
                set f [regexp -all -inline {\S+} $l]
                if {![string match X* [lindex $f 0]] || [llength $f] < 6} continue
                foreach t {D G S B} x [lrange $f 1 4] { if {$x eq $n} { lappend cands [lindex $f 0].$t } }
            }
        }
        set hit ""
        foreach c $cands { if {[string first " [string tolower $c] " $txt] >= 0} { set hit $c; break } }
        if {$hit eq ""} { error "xcheck: net $n of the start-up watch has no name in $file (tried $cands)" }
        lappend out xdut.[string tolower $hit]
    }
    return $out
}

# ---------------------------------------------------------------- decks
proc xc::deck_text {deck stage cond params dut} {
    lassign [cond $cond] c T v
    # placeholders that name the DUT's own nodes
    if {[dict exists $params NET]} {
        lassign [strike $dut [dict get $params NET] [dict get $params POL]] nd bk
        dict set params NODE $nd; dict set params BULK $bk
        dict unset params NET
    }
    if {$deck eq "startup"} { dict set params WATCH [join [watch $dut $stage]] }
    set f [file join $::root xcheck decks $deck.sp]
    if {![file exists $f]} { error "xcheck: no deck $f" }
    set body [read_text $f]
    set map [list @VDD@ $v @TEMP@ $T @CORNER@ $c @STAGE@ $stage @IREF@ [dict get [irc::curmon_params] ipin]]
    foreach {k val} $params { lappend map @$k@ $val }
    set body [string map $map $body]
    if {[regexp {@[A-Z0-9_]+@} $body left]} { error "xcheck: deck $deck has placeholder $left that run $cond $params does not give" }
    set h "* xcheck $deck $cond $stage\n.lib \"[spice::modellib]\" $c\n.include \"$dut\"\n"
    # the post-layout benches' solver (flow/pex_params.tcl: KLU on the R+C netlist)
    if {$stage eq "post"} { append h ".options klu\n" }
    return "$h$body"
}

# "XC key value" lines of a log -> dict (nan and unparsable values are left out).
proc xc::parse {log} {
    set d [dict create]
    foreach line [split $log \n] {
        set line [string trim $line "\x00 \t\r"]
        if {[regexp {^XC\s+(\S+)\s+(\S+)$} $line -> k v] && [string is double -strict $v] && $v == $v} { dict set d $k $v }
    }
    return $d
}

# One line per finished deck: the progress of a measuring run.
proc xc::progress {name rc sec args} {
    incr ::xc_done
    puts [format "  xcheck %3d/%d %-48s %6.1f s%s" $::xc_done $::xc_n $name $sec [expr {$rc ? "  exit $rc" : ""}]]
    flush stdout
}

proc xc::measure {stages} {
    variable runs; variable meas
    set duts [dict create]
    foreach s $stages { dict set duts $s [expr {$s eq "pre" ? [dut_pre] : [dut_post]}] }
    # the R+C netlist's decks first: they are the long ones (5..32 s against
    # 4..7 s), so the pool ends with short decks on every core
    set decks [dict create]
    foreach st {post pre} {
        dict for {tag r} $runs {
            lassign $r deck stage cond params
            if {$stage ne $st || $stage ni $stages} continue
            dict set decks $tag [deck_text $deck $stage $cond $params [dict get $duts $stage]]
        }
    }
    set dir [bdir xcheck run]
    set ::xc_n [dict size $decks]; set ::xc_done 0; set t0 [clock seconds]
    set res [spice::jobs $decks [dict create dir $dir each 1 check 0 onDone xc::progress]]
    set out [open [file join [bdir xcheck] measured.tsv.tmp] w]
    puts $out "# xcheck measured [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]: run | key | value"
    dict for {tag r} $res {
        set line [spice::error_line [dict get $r log]]
        if {$line ne ""} { puts "  xcheck $tag: ngspice: $line" }
        dict for {k v} [parse [dict get $r log]] {
            dict set meas $tag $k $v
            puts $out "$tag\t$k\t$v"
        }
    }
    close $out
    file rename -force [file join [bdir xcheck] measured.tsv.tmp] [file join [bdir xcheck] measured.tsv]
    puts "  xcheck: $::xc_n decks in [expr {[clock seconds] - $t0}] s"
}

proc xc::load_measured {} {
    variable meas
    set f [file join [build_root] xcheck measured.tsv]
    if {![file exists $f]} { fail 2 "xcheck -measure 0: no $f (run make xcheck first)" }
    foreach line [split [read_text $f] \n] {
        if {$line eq "" || [string match #* $line]} continue
        lassign [split $line \t] tag k v
        dict set meas $tag $k $v
    }
}

# The independent figure of run TAG, key K ("" when missing).
# Key "slowest": the slowest edge (rise_* and fall_*) the run measured.
proc xc::got {tag k} {
    variable meas
    if {$k eq "slowest" && [dict exists $meas $tag]} {
        set e [dict values [dict filter [dict get $meas $tag] script {key v} { regexp {^(rise|fall)_\d+$} $key }]]
        return [expr {[llength $e] ? [tcl::mathfunc::max {*}$e] : ""}]
    }
    if {[dict exists $meas $tag $k]} { return [dict get $meas $tag $k] }
    return ""
}

# ---------------------------------------------------------------- compare
# Is independent figure X within tolerance TOL {rel R abs A} of committed C?
# Agreement: |x - c| <= max(A, R |c|). {ok diff limit}
proc xc::within {c x tol} {
    set lim [expr {max([dict get $tol abs], [dict get $tol rel] * abs($c))}]
    set d [expr {$x - $c}]
    return [list [expr {abs($d) <= $lim}] $d $lim]
}

# One result row: {check committed-source committed independent diff limit verdict}
proc xc::row {name src c x tol} {
    if {$c eq ""} { return [list $name $src "missing" [expr {$x eq "" ? "missing" : $x}] - - "NO FIGURE"] }
    if {$x eq ""} { return [list $name $src $c "missing" - - "NOT MEASURED"] }
    lassign [within $c $x $tol] ok d lim
    return [list $name $src $c $x [format %.4g $d] [format %.4g $lim] [expr {$ok ? "agree" : "DISAGREE"}]]
}

proc xc::report {rows} {
    set t "| check | committed in | committed | independent | difference | tolerance | verdict |\n|---|---|---:|---:|---:|---:|---|\n"
    foreach r $rows { append t "| [join $r { | }] |\n" }
    return $t
}

proc xc::main {argv} {
    set o [cli::parse xcheck [list \
        {-measure 1 {enum {0 1}} "1: simulate the decks; 0: compare with build/xcheck/measured.tsv"} \
        {-stage both {enum {pre post both}} "the netlists to simulate: schematic, R+C layout or both"} \
        {-form short {enum {short full}} "short (CI): typical, ss -40 C and the quoted worsts; full: every condition of xcheck/checks.tcl"} \
        [list -lib [file join $::root cells] str "folder of the Liberty views"] \
        [list -figures [file join $::root docs curmon-figures.md] str "the record of every figure"] \
        [list -sheet [file join $::root docs curmon.md] str "the datasheet"] \
        [list -report [file join [build_root] xcheck report.md] str "the table written"] \
        {-doc 0 {enum {0 1}} "1: write docs/xcheck.md"}] $argv \
        "tclsh xcheck/xcheck.tcl ?-measure 1|0? ?-form short|full? ?-stage pre|post|both? ?-lib DIR? ?-figures FILE? ?-sheet FILE? ?-report FILE? ?-doc 1?"]
    if {[llength [dict get $o args]]} { fail 2 "xcheck: unknown argument '[lindex [dict get $o args] 0]'" }
    foreach k {lib figures sheet} {
        if {![file exists [dict get $o $k]]} { fail 2 "xcheck: -$k [dict get $o $k] does not exist" }
    }
    set stages [expr {[dict get $o stage] eq "both" ? {pre post} : [list [dict get $o stage]]}]
    set checks [xck::checks $o $stages]
    if {[dict get $o measure]} {
        check_env {xschem ngspice}
        measure $stages
    } else {
        load_measured
    }
    set rows {}
    foreach ch $checks {
        lassign $ch name src c tag k tol
        set x [expr {$tag eq "" ? "" : [got $tag $k]}]
        if {[string match "=*" $tag]} { set x [string range $tag 1 end] }
        lappend rows [row $name $src $c $x $tol]
    }
    lappend rows {*}[xck::sheet_rows $o $stages]
    set bad [lmap r $rows { if {[lindex $r end] eq "agree"} continue; set r }]
    set rep [report $rows]
    set rf [dict get $o report]
    file mkdir [file dirname $rf]
    set fh [open $rf.tmp w]; puts -nonewline $fh $rep; close $fh
    file rename -force $rf.tmp $rf
    foreach r $bad { puts "  xcheck [lindex $r end]: [lindex $r 0] ([lindex $r 1]): committed [lindex $r 2], independent [lindex $r 3], difference [lindex $r 4], tolerance [lindex $r 5]" }
    if {[dict get $o doc]} { xck::doc $rows $stages [dict get $o form] }
    puts "xcheck: [expr {[llength $rows] - [llength $bad]}] of [llength $rows] figures agree ([dict get $o form] form, [join $stages { and }]); table in $rf"
    exit [expr {[llength $bad] ? 1 : 0}]
}

if {[info script] eq $::argv0} { xc::main $argv }
