* xcheck startup: power-up of curmon on the fast ramp (spec row startup_time).
* VDD_IN rises linearly 0 -> @VDD@ in 100 ns; the IREF sink draws its DC
* current from t = 0; a resistor draws 1 mA from VDD_OUT at @VDD@.
*   startup             us from the end of the ramp (VDD_IN at its final
*                       value) until every observed node stays within 1 % of
*                       VDD of its settled value (its value at the end of the
*                       10 us window); the last simulated point outside the
*                       band counts (5 ns step cap)
*   startup_false_alarm 1 when ALARM went above @VDD@/2 during the window, else 0
*   startup_alarm_pct   highest V(ALARM) in the window, % of @VDD@
* Observed nodes: VDD_IN, VDD_OUT, ALARM and the internal ones of @WATCH@.
* Placeholders: the common ones (@VDD@ @TEMP@ @IREF@), and
*   @WATCH@: the internal nets as ngspice names them, space separated:
*     pre  (schematic)  xdut.rep xdut.cg1 xdut.cg2 xdut.cmp1 xdut.cmp2 xdut.nb1 xdut.nb2 xdut.x
*     post (R+C, Magic's names of the same nets)
*           xdut.xcb2.s xdut.xbiasa.out1 xdut.xbiasb.out1 xdut.xbiasb.out2
*           xdut.xbiasa.out2 xdut.xbiasa.in xdut.xbiasb.in xdut.xmpx1.d
.temp @TEMP@
Vin vin 0 PWL(0 0 100n @VDD@)
Isink iref 0 DC @IREF@
Rload vout 0 {@VDD@/1m}
Xdut vin vout 0 iref alarm curmon

.control
let tramp = 100e-9
let band = 0.01*@VDD@
let tlast = tramp
let w = 0
let fin = 0
let miss = 0
tran 1n 10u 0 5n
foreach nd vin vout alarm @WATCH@
  * a net the netlist lacks fails the let (ngspice goes on): w keeps the
  * sentinel and no figure is given
  let w = vector(2)*0 + 1e9
  let w = v($nd)
  let fin = w[length(w) - 1]
  if fin > 1e8
    let miss = 1
  end
  * time of every point after the ramp that is out of the band, else 0
  let bad = (abs(w - fin) gt band) * (time ge tramp) * time
  let tb = vecmax(bad)
  if tb > tlast
    let tlast = tb
  end
end
let su = (tlast - tramp)*1e6
meas tran amax max v(alarm)
let apct = amax/@VDD@*100
let fa = amax gt @VDD@/2
if miss > 0
  echo "xcheck startup: an observed net of @WATCH@ is not in the netlist"
  echo "XC startup nan"
else
  echo "XC startup $&su"
end
echo "XC startup_false_alarm $&fa"
echo "XC startup_alarm_pct $&apct"
.endc
.end
