# The SG13G2 DRC gate at its edge (issue 24): draw.py's spacing fault (the
# first active unit of mir4 pushed toward its dummy) drawn at Act.b minus
# one grid step must be flagged by the kit's deck, Act.b and nothing else;
# drawn at exactly Act.b (the tightest legal case) it must pass with 0
# violations. Act.b is the project's table (kits/ihp-sg13g2/rules.py,
# RULES Act_b), held to the value the kit's deck reads: Act.b in
# rule_decks/feol/5_5_activ.drc spaces Activ by drc_rules['Act_b'] of
# rule_decks/sg13g2_tech_default.json. The deck runs as flow/klayout/
# signoff.tcl runs it (run_drc.py --run_mode=deep --no_density), on mir4
# only: about 12 s a run, the two runs side by side.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
set env(PDK) ihp-sg13g2
check_env {}
set py [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set decks [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc rule_decks]
set work [file join [build_root] test sg13g2_drc_edge]
file delete -force $work
file mkdir $work

# the table against the kit: Act_b and the grid of rules.py and of the
# deck's rule values (python reads both files as they are meant to be read)
set rc [catch {exec $py -c {
import json, runpy, sys
k = runpy.run_path(sys.argv[1])
j = json.load(open(sys.argv[2]))["drc_rules"]
print(k["RULES"]["Act_b"], k["GRID"], j["Act_b"], j["grid"])
} [file join $::root kits ihp-sg13g2 rules.py] [file join $decks sg13g2_tech_default.json]} out]
check sg13_drc_edge_rules_read [expr {!$rc && [llength $out] == 4}] $out
lassign $out actb grid kit_actb kit_grid
check sg13_drc_edge_table_act_b_is_kit [expr {$actb == $kit_actb}] "rules.py Act_b $actb, sg13g2_tech_default.json Act_b $kit_actb"
check sg13_drc_edge_table_grid_is_kit [expr {$grid == $kit_grid}] "rules.py GRID $grid, sg13g2_tech_default.json grid $kit_grid"
set fh [open [file join $decks feol 5_5_activ.drc]]; set deck [read $fh]; close $fh
check sg13_drc_edge_deck_reads_act_b [regexp {(\w+) = drc_rules\['Act_b'\]\.to_f\s*\n\s*(\w+) = activ_drw\.space\(\1\.um, euclidian\)\s*\n\s*\2\.output\('Act\.b'} $deck] \
    "5_5_activ.drc: Act.b is not activ_drw.space(drc_rules\['Act_b'\])"

# draw both cases; each Activ distance measured back from its GDS (the
# least Activ space of mir4 is the planted one: spaced d, nothing under d)
exec tclsh [file join $::root flow klayout describe.tcl] ihp-sg13g2 [file join $work design.json]
set cases [list past [format %.3f [expr {$actb - $grid}]] at [format %.3f $actb]]
set jobs {}
foreach {tag d} $cases {
    set rc [catch {exec $py [file join $::root flow klayout draw.py] [file join $work design.json] \
        [file join $work $tag] --fault spacing=$d 2>@1} out]
    check sg13_drc_edge_drawn_$tag [expr {!$rc && [file exists [file join $work $tag mir4.gds]]}] $out
    set rc [catch {exec $py -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
a = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(1, 0))).merged()
d = round(float(sys.argv[2]) / ly.dbu)
print(a.space_check(d).is_empty(), a.space_check(d + 1).is_empty())
} [file join $work $tag mir4.gds] $d} out]
    check sg13_drc_edge_activ_space_$tag [expr {!$rc && $out eq "True False"}] "least Activ space is not $d um (nothing under $d, some under [expr {$d + 0.001}]): $out"
    set run [file join $work $tag drc]
    file mkdir $run
    lappend jobs [list $tag "[pool::shq $py] [pool::shq [kit::path drc]] --path=[pool::shq [file join $work $tag mir4.gds]] --topcell=mir4 --run_mode=deep --no_density --run_dir=[pool::shq $run]" [file join $work $tag drc.log]]
}
set t0 [clock milliseconds]
set res [pool::run $jobs]
puts [format "sg13_drc_edge: %d DRC runs in %.1f s (%s)" [llength $jobs] [expr {([clock milliseconds] - $t0) / 1000.0}] \
    [join [lmap j $jobs {format "%s %.1f s" [lindex $j 0] [lindex [dict get $res [lindex $j 0]] 1]}] ", "]]

# the verdict of a run folder: its reports' items and their categories
foreach {tag d} $cases {
    set rdbs [glob -nocomplain -directory [file join $work $tag drc] *.lyrdb]
    set n 0; set cats {}
    foreach f $rdbs {
        set fh [open $f]; set x [read $fh]; close $fh
        incr n [regexp -all {<item>} $x]
        foreach {- c} [regexp -all -inline {<item>\s*<tags\s*/>\s*<category>'?([^<']*)'?</category>} $x] { lappend cats $c }
    }
    set cats [lsort -unique $cats]
    set msg "spacing $d um: [llength $rdbs] reports, $n violations ($cats), see [file join $work $tag drc.log]"
    puts "  $msg"
    if {$tag eq "past"} {
        check sg13_drc_edge_flags_act_b [expr {[llength $rdbs] && $n > 0 && $cats eq {Act.b}}] $msg
    } else {
        check sg13_drc_edge_clean_at_act_b [expr {[llength $rdbs] && $n == 0}] $msg
    }
}
tdone
