# Bad input to irc::pair: a Tcl error naming the argument, and nothing written.
source [file join [file dirname [info script]] lib.tcl]
package require irradcell
set d [file join $::root build test badinput]
file delete -force $d
file mkdir $d
set cases {
    unknown_dev   "*-dev*nfet_9v9*allowed*"        {n -dev nfet_9v9 -w 2 -l 1}
    polarity      "*-dev pfet_01v8_lvt*polarity*"  {n -dev pfet_01v8_lvt -w 2 -l 1}
    bad_polarity  "*polarity*n or p*"              {x -dev nfet_01v8_lvt -w 2 -l 1}
    w_below_min   "*-w*0.3*0.42*"                  {n -dev nfet_01v8_lvt -w 0.3 -l 1}
    w_per_finger  "*-w 1*-nf 4*minimum*"           {n -dev nfet_01v8_lvt -w 1 -l 1 -nf 4}
    l_below_min   "*-l*0.1*0.15*"                  {n -dev nfet_01v8_lvt -w 2 -l 0.1}
    l_pfet_lvt    "*-l 0.2*0.35*"                  {p -dev pfet_01v8_lvt -w 2 -l 0.2}
    nf_zero       "*-nf*integer*"                  {n -dev nfet_01v8_lvt -w 2 -l 1 -nf 0}
    w_not_number  "*-w must be a number*"          {n -dev nfet_01v8_lvt -w two -l 1}
    bad_style     "*-style*zigzag*stacked*split*"  {n -dev nfet_01v8_lvt -w 2 -l 1 -style zigzag}
    bad_name      "*-name*9bad*not a valid cell*"  {n -dev nfet_01v8_lvt -w 2 -l 1 -name 9bad}
    missing_value "*missing value for -name*"      {n -dev nfet_01v8_lvt -w 2 -l 1 -name}
    missing_w     "*missing required option -w*"   {n -dev nfet_01v8_lvt -l 1}
    unknown_opt   "*unknown option*-width*"        {n -dev nfet_01v8_lvt -width 2 -l 1}
    gap_too_small "*-gap 0.5*0.89*"                {n -dev nfet_01v8_lvt -w 2 -l 1 -style split -gap 0.5}
    off_grid      "*-l 1.0001*grid*"               {n -dev nfet_01v8_lvt -w 2 -l 1.0001}
}
foreach {name pat argl} $cases {
    check_error pair_bad_$name $pat [list irc::pair [lindex $argl 0] -dir $d {*}[lrange $argl 1 end]]
}
set left [glob -nocomplain -directory $d *]
lappend left {*}[glob -nocomplain -directory $d -types hidden .irc*]
check pair_bad_nothing_written [expr {[llength $left] == 0}] "left: $left"
# a good call after the bad ones still works and writes exactly four views
irc::pair n -dev nfet_01v8_lvt -w 2 -l 1 -name good -dir $d
check pair_good_four_views [expr {[lsort [glob -tails -directory $d *]] eq {good.mag good.sch good.spice good.sym}}]
tdone
