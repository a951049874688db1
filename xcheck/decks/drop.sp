* xcheck drop: pass_drop, mV: V(VDD_IN) - V(VDD_OUT) with 10 mA drawn from
* VDD_OUT, at the DC operating point (the spec row is at VDD = 1.08 V: the
* runner passes @VDD@ = 1.08 for its conditions). Both pin voltages are
* read at the bench's nodes, so on the R+C netlist the metal counts.
* Placeholders: the common ones only (@VDD@ @TEMP@ @IREF@ @STAGE@).
.options klu
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 DC 10m
Xdut vin vout 0 iref alarm curmon

.control
op
let drop = (v(vin) - v(vout))*1e3
echo "XC drop $&drop"
.endc
.end
