# The kit switch (lib/kit.tcl) without running a tool: library lines,
# instance lines, spec files and results folders per kit, the LVS netlist
# rewritten for ngspice, the SG13G2 spec carrying every row of SKY130's,
# an SG13G2 figure failing in the list of figures not yet met, bad PDK.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]
set env(PDK) ""
set sky [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
check kit_default_sky130 [expr {[kit::name] eq "sky130A"}] [kit::name]
check kit_sky130_libline [expr {[spice::libline ss_mm] eq ".lib $sky ss_mm"}] [spice::libline ss_mm]
check kit_sky130_inst [expr {[kit::inst 1 d g s b n 2 1] eq "X1 d g s b sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 mult=1"}] [kit::inst 1 d g s b n 2 1]
check kit_sky130_inst_m [expr {[kit::inst 1 d g s b p 2 1 4 1] eq "X1 d g s b sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 m=4 mult=1"}] [kit::inst 1 d g s b p 2 1 4 1]
check kit_sky130_specs [expr {[lmap f [spec::files [file join $::root spec]] {file tail $f}] eq "curmon.spec"}] [spec::files [file join $::root spec]]

set env(PDK) ihp-sg13g2
set lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
check kit_sg13_libline_tt [expr {[spice::libline tt] eq ".lib $lib mos_tt"}] [spice::libline tt]
check kit_sg13_libline_mm [expr {[spice::libline ss_mm] eq ".lib $lib mos_ss_mismatch"}] [spice::libline ss_mm]
check_error kit_sg13_libline_bad "*section 'mc'*no SG13G2 counterpart*" { spice::libline mc }
check kit_sg13_inst [expr {[kit::inst t d g m s p \{w\} \{l\}] eq "Xt d g m s sg13_lv_pmos w={w*1e-6} l={l*1e-6} ng=1 m=1"}] [kit::inst t d g m s p \{w\} \{l\}]
check kit_sg13_inst_num [expr {[kit::inst 1 d g s b n 2 0.13 4] eq "X1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=4"}] [kit::inst 1 d g s b n 2 0.13 4]
check kit_sg13_specs [expr {[lmap f [spec::files [file join $::root spec]] {file tail $f}] eq "curmon_sg13g2.spec"}] [spec::files [file join $::root spec]]
check kit_sg13_resdir [expr {[kit::resdir /x/results] eq "/x/results/ihp-sg13g2"}] [kit::resdir /x/results]
set d [file join [build_root] test kit]
file mkdir $d
kit::spiceinit $d
set fh [open [file join $d .spiceinit]]; set t [read $fh]; close $fh
check kit_sg13_spiceinit_osdi [expr {[string match "*psp103.osdi*" $t] && [string match "*num_threads=1*" $t] && $env(PDK) eq "ihp-sg13g2"}] [string range $t 0 200]
set sim [kit::simnet ".SUBCKT mnp G B S D\nM\$1 S G \\\$I3 B sg13_lv_pmos L=4u W=1u\n.ENDS mnp"]
check kit_sg13_simnet [expr {[string match "*\nXM_1 S G _I3 B sg13_lv_pmos L=4u W=1u\n*" $sim]}] $sim

# every row of the SKY130 spec is in the SG13G2 spec, and it parses
lassign [spec::load [file join $::root spec curmon.spec]] s130 o130
lassign [spec::load [file join $::root spec curmon_sg13g2.spec]] s13 o13 e13
check kit_sg13_spec_parses [expr {![llength $e13]}] $e13
check kit_sg13_spec_every_row [expr {[lsort $o130] eq [lsort $o13]}] "sky130: $o130 sg13g2: $o13"
set same 1
foreach id $o130 { if {[dict get $s130 $id brief] ne [dict get $s13 $id brief]} { set same 0 } }
check kit_sg13_spec_brief_figures [expr {$same}] "the brief's figure differs in a row"

# a failing SG13G2 figure is listed, keyed with its kit, judged by its spec
set env(PDK) ""
set r [file join [build_root] test kit results]
file delete -force $r
file mkdir [file join $r ihp-sg13g2]
set fh [open [file join $r ihp-sg13g2 ratio.res] w]; puts $fh "ratio_err_typ | tt 27C 1.2V pre | 2.5"; close $fh
set rows [unmet::collect [file join $::root spec unmet.tsv] $r]
check kit_unmet_lists_sg13_row [expr {[llength [lsearch -all -regexp $rows {ratio_err_typ@ihp-sg13g2}]] == 1}] [unmet::table $rows]
check kit_unmet_sg13_file [string match "*ihp-sg13g2/ratio.res*" [unmet::table $rows]] [unmet::table $rows]

# on SG13G2 a curmon bench is refused by name, not run
set rc [catch {exec env PDK=ihp-sg13g2 tclsh [file join $::root bench run.tcl] trip short 2>@1} out]
check kit_sg13_curmon_bench_refused [expr {$rc && [string match "*B=trip: curmon is not on ihp-sg13g2 yet*ratio, compliance*" $out]}] $out

# a kit that is not one
set env(PDK) nokit
check_error kit_bad_pdk "PDK=nokit is not a kit of this flow (allowed: sky130A, ihp-sg13g2)" { kit::name }
set rc [catch {exec env PDK=nokit tclsh [file join $::root bench run.tcl] ratio short 2>@1} out]
check kit_bad_pdk_bench [expr {$rc && [string match "*PDK=nokit is not a kit*" $out]}] $out
tdone
