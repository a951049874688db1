# spec/unmet.tcl -- prints the one list of figures not yet met (lib/unmet.tcl).
#
#   tclsh spec/unmet.tcl ?-file spec/unmet.tsv? ?-results DIR? ?-run ID?
#
# The list is spec/unmet.tsv (tab-separated, one header line:
# id, what, limit, measured, why, issue, analysis, attempts, best; "not
# built" as measured for a feature of the brief that does not exist yet) plus every spec row that
# FAILs in the results files DIR/*.res (default build/results, judged against
# every spec/*.spec with lib/spec.tcl), even when unmet.tsv forgot it: such a
# row is printed marked "NOT IN spec/unmet.tsv". An unreadable unmet.tsv or
# results file is a row of the list too (it cannot be shown met).
# Results files that name another run than -run ID (results::write writes
# "# run ID" under IRC_RUN; default: IRC_RUN, else none) are marked as from
# an earlier run.
# A row shown out of reach (its analysis, three attempts and best figure,
# lib/unmet.tcl unmet::reach) is printed so; it still counts: the list is
# empty only when every row is met.
# Prints the list as one table; exit 0 when it is empty, 1 when not, 2 on a
# usage error. tests/run.tcl prints it at the end of every run and
# flow/release.tcl refuses to tag while it is not empty.

source [file join [file dirname [file dirname [file normalize [info script]]]] lib flowlib.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set file [file join $unmet::specdir unmet.tsv]
    set resdir [file join [file dirname $unmet::specdir] build results]
    if {[info exists env(BUILD)] && $env(BUILD) ne ""} { set resdir [file join $env(BUILD) results] }
    set o [cli::parse spec/unmet.tcl [list [list -file $file str] [list -results $resdir str] \
        [list -run [results::run_id] str]] $argv "tclsh spec/unmet.tcl ?-file F? ?-results DIR? ?-run ID?"]
    if {[llength [dict get $o args]]} { puts stderr "usage: tclsh spec/unmet.tcl ?-file F? ?-results DIR? ?-run ID?"; exit 2 }
    set file [dict get $o file]; set resdir [dict get $o results]
    set rows [unmet::collect $file $resdir [dict get $o run]]
    puts [unmet::table $rows]
    exit [expr {[llength $rows] ? 1 : 0}]
}
