* xcheck iq: iq, uA: the whole current into VDD_IN with no load on VDD_OUT,
* the reference included (the IREF sink draws its @IREF@ A out of the pin,
* and it comes from VDD_IN through the replica). DC operating point.
* Placeholders: the common ones only (@VDD@ @TEMP@ @IREF@ @STAGE@).
.options klu
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 DC 0
Xdut vin vout 0 iref alarm curmon

.control
op
let iq = -i(vin)*1e6
echo "XC iq $&iq"
.endc
.end
