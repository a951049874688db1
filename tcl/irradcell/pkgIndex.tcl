# irradcell: hardened analog bias primitives for Magic 8.3 / xschem 3.4 on SKY130
package ifneeded irradcell 0.1 [list source [file join $dir irradcell.tcl]]
