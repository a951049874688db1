# Magic batch: full-style DRC of one cell. Env: CELL, CELLDIR, OUT (report file).
# Magic exits 0 on a Tcl error, so every path ends in an explicit exit.
if {[catch {
    addpath $env(CELLDIR)
    load $env(CELL) -silent
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    set fh [open $env(OUT) w]
    puts $fh "cell $env(CELL)"
    puts $fh "errors $n"
    foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes] x $why" }
    close $fh
} err]} {
    puts stderr "DRC FLOW ERROR: $err"
    exit 2
}
exit [expr {$n > 0 ? 1 : 0}]
