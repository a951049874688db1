* xcheck lib_drive: ALARM's drive against its load, the Liberty views'
* comment table. The load on VDD_OUT steps 1 -> 40 mA (1 ns edge at TS =
* 20 ns) and back to 1 mA (at TR = 520 ns, ALARM settled high); ALARM
* is loaded by C_L = @CL0@ .. @CL3@ (k = 0..3; "0" is 1 aF, nothing).
*   rise_<k>  ALARM rising 20 % -> 80 % of VDD after the step, ns
*   fall_<k>  ALARM falling 80 % -> 20 % of VDD after the release, ns
*   drise_<k> step start TS -> ALARM rising through 50 %, ns
*   dfall_<k> release start TR -> ALARM falling through 50 %, ns
* Every crossing is searched after its own event (td), rise as a RISING
* crossing, fall as a FALLING one.
* flow/liberty.tcl steps at 200 ns and releases at 1.5 us (stop 2.5 us);
* starting from the operating point, a step at 20 ns and a release after
* 500 ns high give the same 16 figures to 1e-3 ns at tt/ss/ff (measured on
* the schematic) in half the time. Step cap 0.2 ns as there: 0.5 ns moves
* fall_0 by +1.6 %, 1 ns by +2 %, 2 ns by +5 %.
* Placeholders: the common ones (@VDD@ @TEMP@ @IREF@ @STAGE@) and
* @CL0@ .. @CL3@: the four loads, F, in the order of the view's table (the
* runner gives the loads the view says it was measured at; 0 as 1 aF).
.options klu
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 PWL(0 1m 20n 1m 21n 40m 520n 40m 521n 1m)
CL alarm 0 1e-18
Xdut vin vout 0 iref alarm curmon

.control
let lo = 0.2*@VDD@
let hi = 0.8*@VDD@
let mid = 0.5*@VDD@
let k = 0
foreach cl @CL0@ @CL1@ @CL2@ @CL3@
  alter @cl[capacitance] = $cl
  tran 0.2n 720n
  * a crossing not found leaves its -1 in place: the key prints nan
  let r1 = -1
  let r2 = -1
  let rd = -1
  let f1 = -1
  let f2 = -1
  let fd = -1
  meas tran r1 when v(alarm)=$&lo rise=1 td=20n
  meas tran r2 when v(alarm)=$&hi rise=1 td=20n
  meas tran rd when v(alarm)=$&mid rise=1 td=20n
  meas tran f1 when v(alarm)=$&hi fall=1 td=520n
  meas tran f2 when v(alarm)=$&lo fall=1 td=520n
  meas tran fd when v(alarm)=$&mid fall=1 td=520n
  if r1 > 0 & r2 > 0
    let x = (r2 - r1)*1e9
    echo "XC rise_$&k $&x"
  else
    echo "XC rise_$&k nan"
  end
  if f1 > 0 & f2 > 0
    let x = (f2 - f1)*1e9
    echo "XC fall_$&k $&x"
  else
    echo "XC fall_$&k nan"
  end
  if rd > 0
    let x = (rd - 20n)*1e9
    echo "XC drise_$&k $&x"
  else
    echo "XC drise_$&k nan"
  end
  if fd > 0
    let x = (fd - 520n)*1e9
    echo "XC dfall_$&k $&x"
  else
    echo "XC dfall_$&k nan"
  end
  let k = k + 1
end
.endc
.end
