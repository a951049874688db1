# irradcell package loader. Sources one file per concern into namespace irc.
# Layout procedures need Magic; view writers, argument checks and the
# xschem helpers work in any Tcl 8.6 interpreter (tclsh, xschem, magic).
namespace eval irc {
    variable version 0.1
    variable libdir [file dirname [file normalize [info script]]]
}
foreach f {rules util views layout pair mirror ring passarray mimcap logic block block_layout setsim xschem checks} {
    set p [file join $irc::libdir $f.tcl]
    if {[file exists $p]} { source $p }
}
unset -nocomplain f p
package provide irradcell $irc::version
