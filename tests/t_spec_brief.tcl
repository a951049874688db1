# The spec held to the brief (issue 24). tests/fixtures/brief-table.md is
# the brief's table copied by command (tests/fixtures/README.md), never
# retyped. Each of its lines is read here into the rows it fixes (a line
# the map below does not know is a FAIL: a new brief row must be mapped);
# every spec file (SKY130 and SG13G2) must carry each row with the brief's
# figure in its brief column, the same unit and kind, and our limit equal
# or stricter, never looser; a limit other than the brief's is marked
# "revised" with its reason. A loosened limit, planted, must fail here.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::root lib flowlib.tcl]

# brief line pattern -> a list of rows {id kind unit limit-expression},
# the expression over the pattern's captures c1, c2, ...; window limits
# are written lo..hi. set_immunity: the brief's "no alarm" is ALARM staying
# below its switching point VDD/2, i.e. 50 % of VDD.
set brief_map {
    {Supply range: ([0-9.]+) to ([0-9.]+) V\.}
        {{supply_range window V {$c1..$c2}}}
    {Mirror 1:4 at 100 nA: ratio error at most ([0-9.]+)% typical, at most ([0-9.]+)% across 40 Monte Carlo runs\.}
        {{ratio_err_typ max % {$c1}} {ratio_err_mc max % {$c2}}}
    {Output current shift: at most ([0-9.]+)% for Vout from 0\.3 V to VDD-0\.3 V at 1\.08 V\.}
        {{compliance_shift max % {$c1}}}
    {Pass-device drop: at most ([0-9.]+) mV at 10 mA\.}
        {{pass_drop max mV {$c1}}}
    {Trip threshold: ([0-9.]+) mA within \u00b1([0-9.]+)%, from -40 to 125 C\.}
        {{trip_threshold window mA {[expr {$c1*(1-$c2/100.0)}]..[expr {$c1*(1+$c2/100.0)}]}}}
    {Trip delay: at most ([0-9.]+) ns for a step to 40 mA\.}
        {{trip_delay max ns {$c1}}}
    {Deglitch: at least ([0-9.]+) ns\.}
        {{deglitch min ns {$c1}}}
    {SET immunity: no alarm for 27 fC \(10 ps / 50 ps\) injected on any single drain; the bench enumerates every drain\.}
        {{set_immunity max %VDD {50}}}
    {Quiescent current: at most ([0-9.]+) uA\.}
        {{iq max uA {$c1}}}
    {Area: at most ([0-9.]+) mm\u00b2\.}
        {{area max mm2 {$c1}}}
}

# The brief's rows: id -> {kind unit lo hi} (lo = hi for max/min).
proc brief_rows {file} {
    set fh [open $file]; fconfigure $fh -encoding utf-8; set txt [read $fh]; close $fh
    set rows [dict create]; set unknown {}
    foreach line [split $txt \n] {
        if {![regexp {^> - (.*)$} $line -> body]} continue
        set hit 0
        foreach {pat rs} $::brief_map {
            set caps [regexp -inline "^$pat\$" $body]
            if {![llength $caps]} continue
            set hit 1
            set i 0
            foreach c [lrange $caps 1 end] { set c[incr i] $c }
            foreach r $rs {
                lassign $r id kind unit e
                set v [subst $e]
                lassign [split [string map {.. |} $v] |] lo hi
                if {$hi eq ""} { set hi $lo }
                dict set rows $id [list $kind $unit $lo $hi]
            }
        }
        if {!$hit} { lappend unknown $body }
    }
    return [list $rows $unknown]
}

# Our limit against the brief's: equal, stricter or looser.
proc compare {kind blo bhi olo ohi} {
    if {$olo == $blo && $ohi == $bhi} { return equal }
    switch -- $kind {
        max    { return [expr {$olo < $blo ? "stricter" : "looser"}] }
        min    { return [expr {$olo > $blo ? "stricter" : "looser"}] }
        window { return [expr {$olo >= $blo && $ohi <= $bhi ? "stricter" : "looser"}] }
    }
}

proc limits {s} {
    set lim [dict get $s lim]
    return [list [lindex $lim 0] [lindex $lim end]]
}

# Hold one spec file to the brief; returns the list of problems.
proc hold {specfile brief} {
    lassign [spec::load $specfile] spec order errs
    set bad $errs
    dict for {id b} $brief {
        lassign $b kind unit blo bhi
        if {![dict exists $spec $id]} { lappend bad "$id: not in the spec"; continue }
        set s [dict get $spec $id]
        set bfig [expr {$kind eq "window" ? "$blo..$bhi" : $blo}]
        # the brief column: the brief's figure (numbers compared as numbers)
        lassign [split [string map {.. |} [dict get $s brief]] |] sblo sbhi
        if {$sbhi eq ""} { set sbhi $sblo }
        if {![spec::isnum $sblo] || ![spec::isnum $sbhi] || $sblo != $blo || $sbhi != $bhi} {
            lappend bad "$id: brief column '[dict get $s brief]', the brief says $bfig"
        }
        if {[dict get $s unit] ne $unit} { lappend bad "$id: unit '[dict get $s unit]', the brief's is $unit" }
        if {[dict get $s kind] ne $kind} { lappend bad "$id: kind '[dict get $s kind]', the brief's is $kind"; continue }
        lassign [limits $s] olo ohi
        set c [compare $kind $blo $bhi $olo $ohi]
        if {$c eq "looser"} { lappend bad "$id: our limit [dict get $s ours] is looser than the brief's $bfig" }
        if {$c eq "stricter" && ![string match -nocase revised* [dict get $s reason]]} {
            lappend bad "$id: our limit [dict get $s ours] differs from the brief's $bfig without a 'revised' reason"
        }
    }
    # a row the brief does not have carries no brief figure
    foreach id $order {
        if {![dict exists $brief $id] && [dict get $spec $id brief] ne "-"} {
            lappend bad "$id: brief column '[dict get $spec $id brief]' but the brief has no such row"
        }
    }
    return $bad
}

set fix [file join $::root tests fixtures brief-table.md]
lassign [brief_rows $fix] brief unknown
check brief_table_read [expr {[dict size $brief] == 11}] "[dict size $brief] rows: [dict keys $brief]"
check brief_table_every_line_mapped [expr {![llength $unknown]}] "lines no row maps: $unknown"
foreach f [glob -directory [file join $::root spec] *.spec] {
    set bad [hold $f $brief]
    check brief_holds_[file rootname [file tail $f]] [expr {![llength $bad]}] [join $bad {; }]
}

# planted: each kind loosened by one step of the printed resolution, a
# brief column edited, a stricter limit without its reason; each must fail
set sp [file join $::root spec curmon.spec]
set fh [open $sp]; set orig [read $fh]; close $fh
set w [bdir test spec_brief]
foreach {tag from to want} {
    looser_max     {| 200 | 200 | ns | max |}         {| 200 | 200.001 | ns | max |}      "*trip_delay: our limit 200.001 is looser*"
    looser_area    {| 0.015 | 0.015 | mm2 |}          {| 0.015 | 0.0151 | mm2 |}          "*area: our limit 0.0151 is looser*"
    looser_min     {| 5 | 27 | ns | min |}            {| 5 | 4.99 | ns | min |}           "*deglitch: our limit 4.99 is looser*"
    looser_win_lo  {| 15..25 | 15..25 | mA |}         {| 15..25 | 14.99..25 | mA |}      "*trip_threshold: our limit 14.99..25 is looser*"
    looser_win_hi  {| 15..25 | 15..25 | mA |}         {| 15..25 | 15..25.01 | mA |}      "*trip_threshold: our limit 15..25.01 is looser*"
    brief_edited   {| 5 | 5 | % | max |}             {| 6 | 6 | % | max |}              "*ratio_err_mc: brief column '6', the brief says 5*"
    kind_changed   {| 60 | 60 | mV | max |}          {| 60 | 60 | mV | min |}           "*pass_drop: kind 'min', the brief's is max*"
    row_dropped    "\niq |"                           "\nxiq |"                           "*iq: not in the spec*"
    no_reason      {| 15 | 15 | uA | max |}          {| 15 | 14 | uA | max |}           "*iq: our limit 14 differs from the brief's 15 without a 'revised' reason*"
} {
    check planted_${tag}_found [expr {[string first $from $orig] >= 0}] "'$from' not in spec/curmon.spec"
    set f [file join $w $tag.spec]
    set fh [open $f w]; puts -nonewline $fh [string map [list $from $to] $orig]; close $fh
    set bad [hold $f $brief]
    check planted_${tag}_fails [string match $want [join $bad {; }]] "problems: $bad"
}
# and a brief line the map does not know (a new brief row) is named
set f [file join $w brief_new_row.md]
set fh [open $fix]; fconfigure $fh -encoding utf-8; set t [read $fh]; close $fh
set fh [open $f w]; fconfigure $fh -encoding utf-8; puts -nonewline $fh "$t> - Noise: at most 1 uV.\n"; close $fh
lassign [brief_rows $f] - unknown
check planted_brief_new_row_named [expr {$unknown eq {{Noise: at most 1 uV.}}}] $unknown
tdone
