* xcheck qcrit: critical charge of one struck drain group, in fC (spec rows
* qcrit_10mA and qcrit_trip97): the smallest charge of the SET strike (double
* exponential, tr 10 ps, tf 50 ps, at 5 ns) that takes ALARM above VDD/2
* within 600 ns of the strike (step cap 1 ns). First a screen at 512 fC: a
* group still quiet there is written as 512 (XC qcrit_quiet 1); else
* bisection over 0..512 fC, 9 steps (1 fC), and the figure is the smallest
* charge seen to alarm.
* The strike is made as in set.sp: the impulse response of two first-order
* stages (10 ps, 50 ps), whose convolution is exactly the double exponential,
* scaled to the charge; an n+ drain loses the current into its bulk, a p+
* drain gets it from its n-well bulk. Each run checks the charge the source
* delivered within 1 % of the one asked, else nan.
* Load (@LOAD@): 10mA = 10 mA on VDD_OUT; trip97 = 97 % of this die's own DC
* trip, found first (the load at which ALARM first rises through VDD/2 in DC
* sweeps up from 4 mA, refined to 5 uA steps; XC trip_dc, mA).
* Placeholders: the common ones (@VDD@ @TEMP@ @IREF@), and
*   @NODE@: struck drain node as ngspice names it (pre: alarm, iref,
*           xdut.x ...; post: the drain's own subnode, e.g. xdut.alarm.t0)
*   @BULK@: that drain's bulk node (pre ALARM_p: vin, IREF_p: xdut.rep)
*   @POL@:  n (n+ drain, nfet) or p (p+ drain, pfet)
*   @LOAD@: 10mA or trip97
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 DC 10m
Xdut vin vout 0 iref alarm curmon
* the strike generator (ideal elements of the check, outside the block): a
* 10 pC kick, 1 ps wide, into the 10 ps stage, then the 50 ps stage
Ikick 0 qk0 PWL(0 0 5n 0 5.0005n 20 5.001n 0)
Vkick qk0 qk1 DC 0
Cq1 qk1 0 10p
Rq1 qk1 0 1
Gq2 0 qk2 qk1 0 1
Cq2 qk2 0 50p
Rq2 qk2 0 1
* the strike on the drain: Q/10pC x v(qk2), gain set per run; the 0 V
* source reads its current
Gq @NODE@ qsense qk2 0 0
Vqsense qsense @BULK@ DC 0

.control
* every vector the runs use is made here, before the first analysis: those
* live in the const plot; one made after an analysis is gone after the next
let half = @VDD@/2
let pol_n = 1
let pol_p = -1
let sgn = 0
let sgn = pol_@POL@
if sgn = 0
  echo "xcheck qcrit: POL @POL@ is neither n nor p"
  quit
end
let load_10mA = 0
let load_trip97 = 1
let mode = -1
let mode = load_@LOAD@
if mode < 0
  echo "xcheck qcrit: LOAD @LOAD@ is neither 10mA nor trip97"
  quit
end
let qmax = 512
let lo = 0
let hi = qmax
let tl = 0
let qf = 0
let k = 0
let gain = 0
let bad = 0
let quiet = 0
let a = 4e-3
let b = 40e-3
let st = 0.5e-3
let itx = -1
let ok = 1
let trip_ma = 0
let il = 10e-3
let tend = 5e-9 + 600e-9
* the DC trip (trip97): as set.sp, where ALARM first rises through VDD/2
* as the load grows, 0.5 mA steps refined twice tenfold (5 uA)
if mode > 0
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
    echo "xcheck qcrit: ALARM does not rise through VDD/2 in the trip sweeps (4..40 mA)"
    echo "XC trip_dc nan"
    echo "XC qcrit nan"
    quit
  end
  let il = 0.97*itx
  let trip_ma = itx*1e3
  echo "XC trip_dc $&trip_ma"
end
alter @iload[dc] = $&il
* a run that takes ALARM above VDD/2 stops there: its outcome is known
* (set only now: it would stop the DC sweeps too). Stopping changes no
* outcome: the same runs went on to 605 ns and gave the same figures
stop when v(alarm) > $&half
* run -1: the screen at qmax; runs 0..8: the bisection
let k = -1
dowhile k < 9
  if k < 0
    let qf = qmax
  else
    let qf = (lo + hi)/2
  end
  let gain = sgn*qf*1e-15/10e-12
  alter @gq[gain] = $&gain
  tran 0.2e-9 $&tend 0 1e-9
  let tl = time[length(time) - 1]
  meas tran am max v(alarm) from=5e-9 to=$&tl
  * a run cut short stopped on ALARM above VDD/2 (its last point, where it
  * stopped, is not in the plot)
  if tl < tend - 1e-12
    let am = @VDD@
  end
  * the charge, on every run that went on past the strike (14 tf)
  if tl > 5.7e-9
    meas tran qin integ i(vqsense) from=5e-9 to=$&tl
    if abs(abs(qin)/(qf*1e-15) - 1) > 0.01
      let bad = 1
    end
  end
  if k < 0
    if am < half
      let quiet = 1
      let k = 9
    end
  else
    if am > half
      let hi = qf
    else
      let lo = qf
    end
  end
  let k = k + 1
end
if bad > 0
  echo "xcheck qcrit: a strike delivered a charge more than 1 % off the one asked"
  echo "XC qcrit nan"
else
  echo "XC qcrit $&hi"
  echo "XC qcrit_quiet $&quiet"
end
.endc
.end
