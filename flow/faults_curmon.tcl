# curmon's planted faults (sourced by flow/faults.tcl once cells/curmon.* exist).
if {![file exists [file join $root cells curmon.spice]]} { return }
# the layout's bias pair cell, as block_layout.tcl draws it from the one
# description (irc::curmon_pairs): curmon_u<pair>
package require irradcell
set cm_pairs [irc::curmon_pairs [irc::curmon_params]]
lassign [dict get $cm_pairs mnb] cm_t cm_a
dict set pairs curmon_umnb [list $cm_t [dict remove $cm_a -name]]
# the replica finger's width, from the design (irc::curmon_params wpass)
set cm_w [dict get [irc::curmon_params] wpass]
# a spec row printed FAIL by spec/check.tcl (its table: id condition ... verdict)
proc spec_fail {id} { return "^$id\\s.*\\sFAIL\\s*\$" }
lappend cases \
    [list replica_2x curmon [list netlist curmon.spice [list "^(XMR REP \[^\\n\]*) W=[string map {. \\.} $cm_w] " "\\1 W=[expr {2 * $cm_w}] "]] spec:trip:fault \
        [spec_fail trip_threshold] "the replica widened 2x (trip threshold leaves its window)"]
# side 2's switch gate and restore gate tied to VDD_IN, one line each
lappend cases \
    [list vote_bypass curmon {netlist curmon.spice {{^(XMSW2 XV) CB2 (XS VSS )} {\1 VDD_IN \2} {^(XMPX2 X) CB2 (VDD_IN )} {\1 VDD_IN \2}}} spec:set:fault \
        [spec_fail set_immunity] "the two-comparator vote removed (side 2's switch held on, its restore off): one comparator alone decides, a strike near the trip alarms"] \
    [list mid_short_bias curmon {magic curmon_umnb mid_short} lvs \
        {^\(no matching net\)\s*\|Net: mnb:\S+/MID\s*$} "mid node of a bias redundant pair shorted to its source (layout)"] \
    [list pass_gate_open curmon {magic curmon {via_cut curmon_pa XPA G 0.6}} lvs \
        {^Net: XPA/G\s*\|\(no matching net\)} "the pass-device gate opened: the via stack from its gate strap to VSS cut (layout)"] \
    [list pass_gate_open_pex curmon {magic curmon {via_cut curmon_pa XPA G 0.6}} pexspec:drop:fault \
        [spec_fail pass_drop] "the pass-device gate opened, re-simulated on its R+C extraction"] \
    [list poly_space_bias curmon [list magic curmon_umnb [list poly_space $poly_past]] drc \
        {\(poly\.2\)$} "a poly spacing cut to $poly_past um inside curmon (bias pair), one grid step under poly.2"]
