# Shared by flow/magic_ext.tcl (inside Magic) and flow/signoff.tcl (tclsh):
# which names are one net in a Magic .ext file. Returns a dict name ->
# canonical name, from the file's "node" and "equiv" lines.
proc ext_canon_names {extfile} {
    set canon [dict create]
    set fh [open $extfile]
    while {[gets $fh line] >= 0} {
        if {[regexp {^node "([^"]+)"} $line -> n]} { dict set canon $n $n }
        if {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> a b]} {
            set ca [expr {[dict exists $canon $a] ? [dict get $canon $a] : $a}]
            dict set canon $a $ca; dict set canon $b $ca
        }
    }
    close $fh
    return $canon
}
