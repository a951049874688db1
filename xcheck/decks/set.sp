* xcheck set: SET excursion of ALARM for one struck drain group (spec row
* set_immunity), in % of VDD: max V(ALARM) after the strike minus V(ALARM)
* just before it, over VDD x 100 (50 = the alarm threshold).
* The strike: 27 fC double exponential I(t) = Q/(tf-tr) (e^-t/tf - e^-t/tr),
* tr 10 ps, tf 50 ps, at 5 ns. It is made as the impulse response of two
* first-order stages (time constants 10 ps and 50 ps: their convolution is
* exactly that shape, of area 1): a 10 pC kick, 1 ps wide, into the first,
* the second's output scaled to Q. Its shape is then a circuit state, so
* ngspice's own error control sets the step through the strike (an EXP or
* PWL source is not error-controlled: at a 1 ns step cap an EXP strike
* delivered 178 fC instead of 27). An n+ drain collects electrons: the
* current leaves the drain node into its bulk (pulls it down); a p+ drain
* takes it from its n-well bulk into the node (pushes it up).
* Load: @FRAC@ x this die's own DC trip, which the deck finds first: the load
* at which ALARM first rises through VDD/2 in DC sweeps up from 4 mA, refined
* to 5 uA steps (XC trip_dc, mA).
* Checks: the charge the source delivered (integral over the simulator's
* own time points) within 1 % of 27 fC, else nan.
* Placeholders: the common ones (@VDD@ @TEMP@ @IREF@), and
*   @NODE@: struck drain node as ngspice names it (pre: alarm, iref,
*           xdut.cg1 ...; post: the drain's own subnode, e.g. xdut.alarm.t0)
*   @BULK@: that drain's bulk node (pre ALARM_p: vin; post: e.g. xdut.vdd_in.t1909)
*   @POL@:  n (n+ drain, nfet) or p (p+ drain, pfet)
*   @FRAC@: load as a fraction of the DC trip, 0 <= FRAC < 1 (e.g. 0, 0.97)
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 DC 0
Xdut vin vout 0 iref alarm curmon
* the strike generator (ideal elements of the check, outside the block)
Ikick 0 qk0 PWL(0 0 5n 0 5.0005n 20 5.001n 0)
Vkick qk0 qk1 DC 0
Cq1 qk1 0 10p
Rq1 qk1 0 1
Gq2 0 qk2 qk1 0 1
Cq2 qk2 0 50p
Rq2 qk2 0 1
* the strike on the drain: Q/10pC x v(qk2), gain set in the control block;
* the 0 V source reads its current
Gq @NODE@ qsense qk2 0 0
Vqsense qsense @BULK@ DC 0

.control
* every vector the runs use is made here, before the first analysis: those
* live in the const plot; one made after an analysis is gone after the next
let q = 27e-15
let half = @VDD@/2
let pol_n = 1
let pol_p = -1
let sgn = 0
let sgn = pol_@POL@
if sgn = 0
  echo "xcheck set: POL @POL@ is neither n nor p"
  quit
end
let frac = @FRAC@
if (frac < 0) or (frac >= 1)
  echo "xcheck set: FRAC @FRAC@ is not in 0..1"
  quit
end
let a = 4e-3
let b = 40e-3
let st = 0.5e-3
let itx = -1
let ok = 1
let trip_ma = 0
let il = 0
let amp = 0
let tend = 5e-9 + 600e-9
* the DC trip: where ALARM first rises through VDD/2 as the load grows; a
* sweep of 4..40 mA in 0.5 mA steps, then +-1 step around that in steps ten
* times finer, twice (5 uA; the crossing is interpolated within a step)
repeat 3
  dc iload $&a $&b $&st
  let itx = -1
  meas dc itx when v(alarm)=half rise=1
  if itx < 0
    let ok = 0
    break
  end
  let a = itx - st
  let b = itx + st
  let st = st/10
end
if ok < 1
  echo "xcheck set: ALARM does not rise through VDD/2 in the trip sweeps (4..40 mA)"
  echo "XC trip_dc nan"
  echo "XC set nan"
  quit
end
let trip_ma = itx*1e3
echo "XC trip_dc $&trip_ma"
let il = frac*itx
alter @iload[dc] = $&il
let amp = sgn*q/10e-12
alter @gq[gain] = $&amp
tran 0.2e-9 $&tend 0 1e-9
meas tran ab find v(alarm) at=4e-9
meas tran am max v(alarm) from=5e-9 to=$&tend
meas tran qin integ i(vqsense) from=5e-9 to=$&tend
let qerr = abs(abs(qin)/q - 1)
let ex = (am - ab)/@VDD@*100
if qerr < 0.01
  echo "XC set $&ex"
else
  echo "xcheck set: the strike delivered $&qin C, not 27 fC"
  echo "XC set nan"
end
.endc
.end
