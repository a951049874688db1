# The flow library: what the tclsh drivers of flow/, bench/, analysis/ and
# spec/ share. Source this file; it sets ::root (the repository) if unset.
#   tools.tcl   fail, check_env, build_root, bdir, nproc, run_magic, read_text, need_package
#   pool.tcl    pool::run, the one job pool (run_parallel: its former name)
#   kit.tcl     kit::*, the kits as data (PDK=...): models, devices, sections
#   ngspice.tcl spice::*, the one ngspice runner, .spiceinit writer, log readers
#   spec.tcl    spec::*, the one spec/results reader; results::*, the writer
#   unmet.tcl   unmet::*, the list of figures not yet met
#   faults.tcl  fault::*, the verdict of a planted fault (both kits' suites)
#   cli.tcl     cli::parse, script arguments through irc::parseargs
#   plot.tcl    png::plot
#   pexred.tcl  pexred::*, reduction of an R+C extracted netlist
if {[info exists ::flowlib_dir]} return
set ::flowlib_dir [file dirname [file normalize [info script]]]
if {![info exists ::root]} { set ::root [file dirname $::flowlib_dir] }
# sourced at the global level whoever sources this file (a proc, say)
foreach ::flowlib_f {tools kit pool ngspice spec unmet faults cli plot pexred} {
    uplevel #0 [list source [file join $::flowlib_dir $::flowlib_f.tcl]]
}
unset ::flowlib_f
