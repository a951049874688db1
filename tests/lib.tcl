# Test helpers: every assertion prints one line, PASS or FAIL, read by tests/run.tcl.
set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::tfail 0
proc check {name cond {msg ""}} {
    if {$cond} { puts "PASS $name" } else { puts "FAIL $name [string map {\n { | }} $msg]"; incr ::tfail }
}
# Run body, expecting an error whose message matches pattern.
proc check_error {name pattern body} {
    if {[catch {uplevel 1 $body} err]} {
        check $name [string match -nocase $pattern $err] "error was: $err"
    } else {
        check $name 0 "no error raised"
    }
}
proc tdone {} { exit [expr {$::tfail ? 1 : 0}] }
# What a planted copy of a cell adds to and removes from the clean one:
# {added removed}, each a list of "LAYER x1,y1,x2,y2" (um, 3 decimals).
# Needs the irradcell package (irc::mag_read).
proc mag_diff {clean planted} {
    set a [dict get [irc::mag_read $clean] rects]
    set b [dict get [irc::mag_read $planted] rects]
    set added {}; set removed {}
    foreach layer [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set ka [mag_keys $a $layer]; set kb [mag_keys $b $layer]
        foreach k $kb { if {$k ni $ka} { lappend added "$layer $k" } }
        foreach k $ka { if {$k ni $kb} { lappend removed "$layer $k" } }
    }
    return [list $added $removed]
}
proc mag_keys {rects layer} {
    if {![dict exists $rects $layer]} { return {} }
    return [lmap r [dict get $rects $layer] {join [lmap v $r {format %.3f $v}] ,}]
}
