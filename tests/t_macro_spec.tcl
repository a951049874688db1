# The constraints of make macro as a spec (spec/macro.tsv, read by
# flow/macro_lib.tcl), without running librelane: the SDC written equals the
# spec in every constraint; the config's Liberty map is the spec's corner pairs,
# each pair names librelane's RC corner and process for its STA corner (and,
# where librelane is installed, its corners are librelane's sky130 list); each
# curmon Liberty's own header states its pair's operating point, which is one of
# the benches' (cmb::short_pvt); the timed ports are curmon_chip.v's; the die
# follows the LEF's SIZE. Just past: an SDC one step off the spec in each
# figure (and the spec one step off the SDC), a swapped or missing pair, a
# Liberty one printed step off its pair or with a negative IREF capacitance
# must each be caught and the exact values pass; a Liberty without ALARM's
# capacitance and a malformed spec line are errors naming the file (and line).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
source [file join $::root flow macro_lib.tcl]
source [file join $::root bench curmon_lib.tcl]
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc writef {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh; return $f }
set dir [bdir test macro_spec]
set specf [file join $::root spec macro.tsv]
set spec [mac::spec]
set lef [file join $::root cells curmon.lef]
lassign [mac::config $dir /nowhere/curmon.gds $spec] c bb libs gds flef place
set sdcf [dict get $c PNR_SDC_FILE]
set sdc [readf $sdcf]
set d [dict get $spec sdc]

# --- the exact values pass
check sdc_equals_spec [expr {[mac::sdc_diffs $sdcf $spec] eq ""}] [mac::sdc_diffs $sdcf $spec]
check config_sdc_keys [expr {[dict get $c SIGNOFF_SDC_FILE] eq $sdcf && [file dirname $sdcf] eq $dir}] $c
check config_clock_is_spec [expr {[dict get $c CLOCK_PORT] eq [dict get $d clock_port] && [dict get $c CLOCK_PERIOD] == [dict get $d clock_period]}] $c
check config_pairs_are_spec [expr {[mac::pair_diffs $spec $libs] eq ""}] [mac::pair_diffs $spec $libs]
check spec_corners_name_rc_and_process [expr {[mac::corner_diffs $spec] eq ""}] [mac::corner_diffs $spec]
set ld {}
dict for {cn p} [dict get $spec corners] { lappend ld {*}[mac::lib_diffs $p] }
check liberty_headers_are_pairs [expr {$ld eq ""}] $ld
set json [mac::json $c $bb $libs $gds $flef $place]
check config_json_sdc [expr {[string first "\"PNR_SDC_FILE\": \"$sdcf\"" $json] >= 0 && [string first "\"SIGNOFF_SDC_FILE\": \"$sdcf\"" $json] >= 0}] $json
# the three processes, each at one of the benches' operating points, every
# STA corner of a process on the same point
set pts {}
dict for {cn p} [dict get $spec corners] { dict lappend pts [dict get $p process] [list [dict get $p process] [dict get $p temp] [dict get $p vdd]] }
set short [lrange $cmb::short_pvt 0 2]
set ok [expr {[lsort [dict keys $pts]] eq {ff ss tt}}]
dict for {pr l} $pts { if {[llength [lsort -unique $l]] != 1 || [lindex $l 0] ni $short} { set ok 0 } }
check spec_points_are_benches $ok "spec $pts, benches $short"
# each RC corner's rules in the kit (librelane's RCX_RULESETS for sky130A)
set miss {}
dict for {cn p} [dict get $spec corners] {
    set f [file join $env(PDK_ROOT) sky130A libs.tech openlane rules.openrcx.sky130A.[dict get $p rc].spef_extractor]
    if {![file exists $f]} { lappend miss $f }
}
check rc_rules_in_kit [expr {$miss eq ""}] $miss
# librelane's own sky130 corners: its pdk_compat.py's list, copied by
# command into tests/fixtures (a clean clone has no librelane; flow/macro.tcl
# holds the installed one to the spec before every run)
set ll [mac::ll_corners_file [file join $::root tests fixtures librelane-sky130-sta-corners.py.txt]]
check spec_corners_are_librelanes [expr {[llength $ll] == 9 && [lsort $ll] eq [lsort [dict keys [dict get $spec corners]]]}] "librelane $ll"
# timed ports: the chip's digital ports (iref and the supply wires are not timed)
set v [readf [file join $::root macro curmon_chip.v]]
set ins {}; set outs {}
foreach {- dr n} [regexp -all -inline {(input|output)\s+(?:wire|reg)\s+(\w+)} $v] { if {$dr eq "input"} { lappend ins $n } else { lappend outs $n } }
set want_in [lsort [concat [dict get $d input_ports] [dict get $d clock_port]]]
check timed_ports_are_the_chips [expr {$want_in eq [lsort [lsearch -all -inline -not $ins iref]] && [lsort [dict get $d output_ports]] eq [lsort $outs]}] "verilog in $ins out $outs"
# the die from the LEF's SIZE and the spec's floorplan; a LEF of another size moves it
proc die {fp w h} { list 0 0 [expr {ceil([dict get $fp macro_x] + $w + [dict get $fp margin])}] [expr {ceil([dict get $fp macro_y] + $h + [dict get $fp margin] + [dict get $fp top_room])}] }
set fp [dict get $spec floorplan]
check die_from_lef [expr {[dict get $c DIE_AREA] eq [die $fp {*}[mac::size $lef]] && $place eq [list [dict get $fp macro_x] [dict get $fp macro_y]]}] [dict get $c DIE_AREA]
set lef2 [writef [file join $dir size.lef] [regsub {SIZE \S+ BY \S+ ;} [readf $lef] {SIZE 100.000 BY 50.000 ;}]]
set c2 [lindex [mac::config [bdir test macro_spec lef2] /nowhere/curmon.gds $spec $lef2] 0]
check die_follows_lef_size [expr {[dict get $c2 DIE_AREA] eq [die $fp 100.0 50.0] && [dict get $c2 DIE_AREA] ne [dict get $c DIE_AREA]}] [dict get $c2 DIE_AREA]

# --- the SDC one step off the spec: caught, naming the constraint
# plant: the SDC with the first line starting with CMD that RX matches edited to NEW
proc plant {cmd rx new} {
    set out {}; set done 0
    foreach l [split $::sdc \n] {
        if {!$done && [string first $cmd $l] == 0} { set n [regsub -- $rx $l $new l]; set done $n }
        lappend out $l
    }
    if {!$done} { error "plant: no '$cmd' line matching $rx" }
    return [join $out \n]
}
# CASE caught when the differences are exactly N, each naming KEY (a glob)
proc caught {name key text {n 1}} {
    set df [mac::sdc_diffs [writef [file join $::dir $name.sdc] $text] $::spec]
    check sdc_caught_$name [expr {[llength $df] == $n && [llength [lsearch -all -glob $df "$key:*"]] == $n}] "diffs: $df"
}
set clk [dict get $d clock_port]
set T [dict get $d clock_period]
set di [expr {$T * [dict get $d input_delay] / 100.0}]
set do [expr {$T * [dict get $d output_delay] / 100.0}]
lassign [dict get $d input_ports] pin1
lassign [dict get $d output_ports] pout1
caught period_up clock:$clk:period [plant create_clock {-period \S+} "-period [expr {$T + 0.001}]"]
caught period_down clock:$clk:period [plant create_clock {-period \S+} "-period [expr {$T - 0.001}]"]
caught uncertainty clock:$clk:uncertainty [plant set_clock_uncertainty {^(\S+) \S+} "\\1 [expr {[dict get $d clock_uncertainty] + 0.001}]"]
caught transition clock:$clk:transition [plant set_clock_transition {^(\S+) \S+} "\\1 [expr {[dict get $d clock_transition] + 0.001}]"]
caught input_delay input_delay:$pin1 [plant set_input_delay {^(\S+) \S+ (.*)\[get_ports \{[^\}]*\}\]} "set_input_delay [expr {$di + 0.001}] \\2\[get_ports {$pin1}\]\nset_input_delay $di \\2\[get_ports {[lrange [dict get $d input_ports] 1 end]}\]"]
caught output_delay output_delay:$pout1 [plant set_output_delay {^(\S+) \S+ (.*)\[get_ports \{[^\}]*\}\]} "set_output_delay [expr {$do - 0.001}] \\2\[get_ports {$pout1}\]\nset_output_delay $do \\2\[get_ports {[lrange [dict get $d output_ports] 1 end]}\]"]
caught derate_early derate:early [plant "set_timing_derate -early" {\S+$} [expr {[dict get $d derate_early] - 0.001}]]
caught derate_late derate:late [plant "set_timing_derate -late" {\S+$} [expr {[dict get $d derate_late] + 0.001}]]
caught load load:$pout1 [plant set_load {^set_load \S+ \[get_ports \{[^\}]*\}\]} "set_load [expr {[dict get $d output_load] + 1e-6}] \[get_ports {$pout1}\]\nset_load [dict get $d output_load] \[get_ports {[lrange [dict get $d output_ports] 1 end]}\]"]
caught max_fanout max_fanout:design [plant set_max_fanout {^(\S+) \S+} "\\1 [expr {[dict get $d max_fanout] + 1}]"]
caught max_transition max_transition:design [plant set_max_transition {^(\S+) \S+} "\\1 [expr {[dict get $d max_transition] + 0.001}]"]
caught max_capacitance max_capacitance:design [plant set_max_capacitance {^(\S+) \S+} "\\1 [expr {[dict get $d max_capacitance] + 0.001}]"]
caught clock_driver driving_cell:$clk [plant set_driving_cell "(-lib_cell \\S+)( -pin \\S+ \\\[get_ports \\{$clk\\}\\\])" {\1x\2}]
caught derate_late_missing derate:late [plant "set_timing_derate -late" {.*} ""]
caught analog_pin_timed input_*:iref "$sdc\nset_input_delay $di -clock \[get_clocks $clk\] \[get_ports iref\]\n" 2
# the spec one step off the SDC written from the exact spec
set s2 $spec; dict set s2 sdc clock_period [expr {$T + 0.001}]
set df [mac::sdc_diffs $sdcf $s2]
check spec_period_one_step_caught [expr {[llength [lsearch -all -glob $df clock:$clk:period:*]] == 1}] $df
set s2 $spec; dict set s2 sdc input_delay [expr {[dict get $d input_delay] + 0.01}]
set df [mac::sdc_diffs $sdcf $s2]
check spec_input_share_one_step_caught [expr {[llength $df] == [llength [dict get $d input_ports]] && [lsearch -glob $df input_delay:*] >= 0}] $df
# an SDC command the reader does not know is an error naming it
check_error sdc_unknown_command_refused {*set_false_path*} { mac::sdc_facts "$sdc\nset_false_path -from \[get_ports iref\]\n" }

# --- corner pairs: a swapped, a missing and an extra pair in the config
set corners [dict get $spec corners]
set ff [lindex [lsearch -all -inline [dict keys $corners] nom_ff_*] 0]
set ss [lindex [lsearch -all -inline [dict keys $corners] nom_ss_*] 0]
set l2 $libs; dict set l2 $ff [dict get $libs $ss]
set df [mac::pair_diffs $spec $l2]
check pair_swapped_caught [expr {[llength $df] == 1 && [string match "$ff:*" [lindex $df 0]]}] $df
set l2 [dict remove $libs $ss]
set df [mac::pair_diffs $spec $l2]
check pair_missing_caught [expr {[llength $df] == 1 && [string match "$ss:*" [lindex $df 0]]}] $df
set l2 $libs; dict set l2 * [dict get $libs $ss]
check pair_extra_caught [expr {[llength [mac::pair_diffs $spec $l2]] == 1}] [mac::pair_diffs $spec $l2]
# the same swap written into the spec: with the ss point it is a process
# mismatch; with the ff point the ss Liberty's header disagrees
set s2 $spec; dict set s2 corners $ff [dict get $corners $ss]
set df [mac::corner_diffs $s2]
check spec_swap_process_caught [expr {[llength $df] == 1 && [string match "$ff:*" [lindex $df 0]]}] $df
set p [dict get $corners $ff]; dict set p lib [dict get $corners $ss lib]
set df [mac::lib_diffs $p]
check spec_swap_liberty_caught [expr {[llength $df] >= 3}] $df
set s2 $spec; dict set s2 corners $ff rc [expr {[dict get $corners $ff rc] eq "nom" ? "max" : "nom"}]
check spec_rc_not_prefix_caught [expr {[llength [mac::corner_diffs $s2]] == 1}] [mac::corner_diffs $s2]

# --- a Liberty one printed step off its pair (0.01 V, 1 C); the copy unchanged passes
set tt [dict get $corners [lindex [lsearch -all -inline [dict keys $corners] nom_tt_*] 0]]
set lt [readf [file join $::root [dict get $tt lib]]]
set V [dict get $tt vdd]; set TT [dict get $tt temp]
proc libcase {name key rx new} {
    global lt tt dir
    if {![regsub $rx $::lt $new t2]} { error "libcase $name: no match for $rx" }
    set p $tt; dict set p lib [writef [file join $dir $name.lib] $t2]
    set df [mac::lib_diffs $p]
    if {$key eq ""} { check liberty_$name [expr {$df eq ""}] $df; return }
    check liberty_caught_$name [expr {[llength $df] == 1 && [string match "*: $key *" [lindex $df 0]]}] $df
}
libcase exact_copy "" {^} ""
libcase nom_voltage nom_voltage "nom_voltage : $V ;" "nom_voltage : [expr {$V + 0.01}] ;"
libcase nom_voltage_low nom_voltage "nom_voltage : $V ;" "nom_voltage : [expr {$V - 0.01}] ;"
libcase nom_temperature nom_temperature "nom_temperature : $TT ;" "nom_temperature : [expr {$TT + 1}] ;"
libcase oc_voltage oc_voltage "(operating_conditions \\(\\w+\\) \\{\[^\\}\]*voltage : )$V" "\\1[expr {$V + 0.01}]"
libcase oc_temperature oc_temperature "(operating_conditions \\(\\w+\\) \\{\[^\\}\]*temperature : )$TT" "\\1[expr {$TT - 1}]"
libcase vdd_map vdd_map "voltage_map \\(VDD_IN, $V\\)" "voltage_map (VDD_IN, [expr {$V + 0.01}])"
libcase default_oc default_operating_conditions "default_operating_conditions : \\w+" "default_operating_conditions : other"
# curmon's pin capacitances come from the views (mac::pin_caps): positive in
# each; a negative IREF one is caught, a view without ALARM's is an error naming it
set caps [mac::pin_caps $spec]
set ok [expr {[dict size $caps] == 3}]
dict for {f pc} $caps { foreach pin {IREF ALARM} { if {!([dict get $pc $pin] > 0)} { set ok 0 } } }
check liberty_pin_caps_positive $ok $caps
libcase iref_cap_negative IREF "(pin \\(IREF\\) \\{\[^\\}\]*\\n\\s+capacitance : )" "\\1-"
set f [writef [file join $dir noalarmcap.lib] [regsub {(pin \(ALARM\) \{[^\}]*)\n\s+capacitance : [^;]*;} $lt {\1}]]
set p $tt; dict set p lib $f
check_error liberty_no_alarm_cap_names_file "$f: pin ALARM has no capacitance" { mac::lib_diffs $p }

# --- malformed spec lines: an error naming the file and line
set lines [split [readf $specf] \n]
proc specline {name} { lsearch -regexp $::lines "^\[a-z\]+\t$name\t" }
proc badspec {case name new pattern} {
    set i [specline $name]
    set l $::lines
    if {$new eq "DELETE"} { set l [lreplace $l $i $i] } else { lset l $i $new }
    set f [writef [file join $::dir bad_$case.tsv] [join $l \n]]
    set pattern [string map [list @LINE@ [file tail $f]:[expr {$i + 1}]:] $pattern]
    check_error spec_malformed_$case $pattern { mac::spec $f }
}
set per [lindex $lines [specline clock_period]]
badspec fields clock_period [join [lrange [split $per \t] 0 3] \t] {*@LINE@*5 fields*got 4*}
badspec number clock_period [join [lreplace [split $per \t] 2 2 20ns] \t] {*@LINE@*clock_period '20ns' is not a number*}
badspec unit clock_period [join [lreplace [split $per \t] 3 3 ps] \t] {*@LINE@*unit 'ps' is not ns*}
badspec name clock_period [join [lreplace [split $per \t] 1 1 clock_freq] \t] {*@LINE@*'clock_freq' is not a sdc row*}
badspec reason clock_period [join [lreplace [split $per \t] 4 4 ""] \t] {*@LINE@*needs a value and a reason*}
badspec kind clock_period [join [lreplace [split $per \t] 0 0 sdcx] \t] {*@LINE@*kind 'sdcx'*}
set cl [lindex $lines [specline $ff]]
badspec rc $ff [join [lreplace [split $cl \t] 6 6 typ] \t] {*@LINE@*RC corner 'typ'*}
badspec temp $ff [join [lreplace [split $cl \t] 4 4 hot] \t] {*@LINE@*temperature 'hot'*}
badspec corner_fields $ff [join [lrange [split $cl \t] 0 6] \t] {*@LINE@*8 fields*got 7*}
badspec corner_name $ff [join [lreplace [split $cl \t] 1 1 typical] \t] {*@LINE@*corner 'typical'*}
set dl [lindex $lines [specline derate_late]]
set i [specline derate_late]
set f [writef [file join $dir bad_twice.tsv] [join [linsert $lines $i $dl] \n]]
check_error spec_malformed_twice "*[file tail $f]:[expr {$i + 2}]:*derate_late' twice*" { mac::spec $f }
badspec missing derate_late DELETE {*no sdc row 'derate_late'*}
tdone
