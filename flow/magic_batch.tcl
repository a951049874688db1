# Magic batch: DRC (full style) and LVS extraction of many cells in one
# Magic session. Env: CELLS (Tcl list), CELLDIR, WORK.
# Writes WORK/CELL.drc.txt ("errors N" + reasons) and WORK/CELL.lvs.spice.
if {[catch {
    addpath $env(CELLDIR)
    drc style drc(full)
    foreach cell $env(CELLS) {
        load $cell -silent
        select top cell
        drc check
        drc catchup
        set n [drc list count total]
        set fh [open [file join $env(WORK) $cell.drc.txt] w]
        puts $fh "cell $cell"
        puts $fh "errors $n"
        foreach {why boxes} [drc listall why] { puts $fh "[llength $boxes] x $why" }
        close $fh
        set xd [file join $env(WORK) ext_$cell]
        file mkdir $xd
        extract path $xd
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -p $xd -o [file join $env(WORK) $cell.lvs.spice]
    }
} err]} {
    puts stderr "BATCH FLOW ERROR: $err"
    exit 2
}
exit 0
