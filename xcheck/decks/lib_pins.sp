* xcheck lib_pins: the Liberty view's pin and power figures of curmon,
* measured as a characterisation engineer would, at the resting state:
* VDD_IN at @VDD@, the IREF sink drawing its DC reference out of the pin,
* 1 mA load on VDD_OUT, ALARM low and unloaded.
*   cin_iref  IREF input capacitance, pF: a 1 A AC current INJECTED into the
*             pin (source from 0 into iref), Y = I/V = 1/v(iref),
*             C = Im(Y)/(2 pi f) at 1 MHz; gin_iref = Re(Y), uS
*   cout_alarm ALARM pin capacitance seen from outside, pF, the same way
*   leak_nw   VDD_IN x (I(VDD_IN) - 1 mA) at the 1 mA operating point, nW
*             (the Liberty cell_leakage_power); iq1m_ua = that current, uA
*   v_vdd_out, v_vdd_in, v_vss  the supply pins' voltages at 1 mA, V
* Placeholders: the common ones only (@VDD@ @TEMP@ @IREF@ @STAGE@).
.options klu
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
* the AC test currents: each flows INTO its pin (from node 0); only one is
* on at a time (acmag set in the control block)
Iaci 0 iref DC 0 AC 1
Iaca 0 alarm DC 0 AC 0
Iload vout 0 DC 1m
* VSS through a 0 V ammeter so its voltage is a node ngspice can print
* (node 0 cannot be); electrically the same as Xdut vin vout 0 ...
Vvss vss 0 DC 0
Xdut vin vout vss iref alarm curmon

.control
op
let iq1m = (-i(vin) - 1e-3)*1e6
let leak = v(vin)*iq1m*1e3
let vo = v(vout)
let vi = v(vin)
let vs = v(vss)
echo "XC iq1m_ua $&iq1m"
echo "XC leak_nw $&leak"
echo "XC v_vdd_out $&vo"
echo "XC v_vdd_in $&vi"
echo "XC v_vss $&vs"
* the pin figures are of the resting state (ALARM low): nan otherwise
if v(alarm) > @VDD@/2
  echo "xcheck lib_pins: ALARM is high at the 1 mA operating point"
  echo "XC cin_iref nan"
  echo "XC gin_iref nan"
  echo "XC cout_alarm nan"
else
  ac lin 1 1e6 1e6
  let y = 1/v(iref)
  let cr = real(imag(y)/(2*pi*1e6)*1e12)
  let gr = real(y)*1e6
  echo "XC cin_iref $&cr"
  echo "XC gin_iref $&gr"
  alter @iaci[acmag] = 0
  alter @iaca[acmag] = 1
  ac lin 1 1e6 1e6
  let ya = 1/v(alarm)
  let car = real(imag(ya)/(2*pi*1e6)*1e12)
  echo "XC cout_alarm $&car"
end
.endc
.end
