# Magic batch: write GDS of CELL (from CELLDIR) to OUT. GDS stays in build/.
if {[catch {
    addpath $env(CELLDIR)
    load $env(CELL) -silent
    gds write $env(OUT)
} err]} { puts stderr "GDS FLOW ERROR: $err"; exit 2 }
exit 0
