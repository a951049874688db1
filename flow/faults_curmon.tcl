# curmon's planted faults (sourced by flow/faults.tcl once cells/curmon.* exist).
if {![file exists [file join $root cells curmon.spice]]} { return }
# the layout's pair cells (block_layout.tcl): bias unit and comparator unit
dict set pairs curmon_unb {n {-dev nfet_01v8_lvt -w 4 -l 4 -style stacked}}
lappend cases \
    {replica_2x curmon {netlist curmon.spice {^(XMR REP [^\n]*) W=1\.2 } {\1 W=2.4 }} spec:trip
        "the replica widened 2x (trip threshold leaves its window)"} \
    {mid_short_bias curmon {magic curmon_unb mid_short} lvs
        "mid node of a bias redundant pair shorted to its source (layout)"} \
    {pass_gate_open curmon {magic curmon {via_cut curmon_pa XPA G 0.6}} lvs
        "the pass-device gate opened: the via stack from its gate strap to VSS cut (layout)"} \
    {pass_gate_open_pex curmon {magic curmon {via_cut curmon_pa XPA G 0.6}} pexspec:drop
        "the pass-device gate opened, re-simulated on its R+C extraction"} \
    {poly_space_bias curmon {magic curmon_unb poly_space} drc
        "a poly spacing cut inside curmon (bias pair)"}
