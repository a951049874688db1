# Magic batch: extraction. Env: CELL, CELLDIR, WORK (scratch dir), MODE (lvs|pex), OUT.
#  lvs: flat netlist with .subckt wrapper, no parasitics (for netgen)
#  pex: flattened R+C netlist (extresist) for re-simulation
if {[catch {
    addpath $env(CELLDIR)
    load $env(CELL) -silent
    file mkdir $env(WORK)
    cd $env(WORK)
    if {$env(MODE) eq "lvs"} {
        extract path $env(WORK)
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -p $env(WORK) -o $env(OUT)
    } else {
        set flat $env(CELL)_flat
        flatten $flat
        load $flat
        cellname delete $env(CELL)
        cellname rename $flat $env(CELL)
        extract path $env(WORK)
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim -p $env(WORK)
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice subcircuit top on
        ext2spice -p $env(WORK) -o $env(OUT)
    }
} err]} {
    puts stderr "EXTRACT FLOW ERROR: $err"
    exit 2
}
if {![file exists $env(OUT)]} { puts stderr "EXTRACT FLOW ERROR: no $env(OUT)"; exit 2 }
exit 0
