# Magic batch: LEF of CELL (from CELLDIR) to OUT, pin directions and uses
# from the port class/use the package sets (irc::lay_ports).
#   CELL=curmon CELLDIR=cells OUT=cells/curmon.lef magic ... flow/magic_lef.tcl
if {[catch {
    addpath $env(CELLDIR)
    load $env(CELL) -silent
    select top cell
    lef write $env(OUT) -hide
} err]} { puts stderr "LEF FLOW ERROR: $err"; exit 2 }
if {![file exists $env(OUT)]} { puts stderr "LEF FLOW ERROR: no $env(OUT)"; exit 2 }
exit 0
