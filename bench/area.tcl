# make bench B=area: curmon's area from its layout's bounding box (the SIZE
# of the LEF that `make` writes with Magic's lef write), in mm2.
proc run_area {form} {
    set lef [file join $::root cells curmon.lef]
    if {![file exists $lef]} { error "no $lef (run make)" }
    set fh [open $lef]; set t [read $fh]; close $fh
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} { error "$lef has no SIZE" }
    puts "  curmon bounding box $w x $h um"
    bench::result area "layout bbox ${w}x${h}um" [format %.6f [expr {$w * $h * 1e-6}]]
}
