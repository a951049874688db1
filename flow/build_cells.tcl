# Magic batch: regenerate the signed-off cells (the brief's session, sizes
# from the hand analysis) into $CELLOUT. Run by `make cells`.
if {[catch {
    package require irradcell
    cd $env(CELLOUT)
    source [file join $env(IRC_ROOT) cells recipe.tcl]
} err]} {
    puts stderr "BUILD FLOW ERROR: $err\n$::errorInfo"
    exit 2
}
exit 0
