* xcheck deglitch: the longest over-current pulse (1 mA -> 40 mA -> 1 mA on
* VDD_OUT) that leaves ALARM below VDD/2, in ns (spec row deglitch).
* Pulse width = flat top + one 1 ns edge (50 % to 50 % with 1 ns edges).
* Found by bisection on the flat top over 20..300 ns, 10 steps (0.27 ns,
* the bench's resolution). Each run starts from the 1 mA operating point,
* the pulse 10 ns in, and goes on 250 ns past the pulse's end (a pulse just
* long enough to alarm raised ALARM 51 ns after its end at ss -40 C 1.08 V);
* step cap 1 ns. A pulse that alarms is "hi".
* Prints XC deglitch (the longest width seen not to alarm, ns) and
* XC deglitch_alarm (the shortest width seen to alarm, ns); nan when
* 300 ns does not alarm or 20 ns already does.
* Placeholders: the common ones only (@VDD@ @TEMP@ @IREF@).
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 PULSE(1m 40m 10n 1n 1n 50n 100u)
Xdut vin vout 0 iref alarm curmon

.control
* every vector the loop needs is made here, before the first analysis
let half = @VDD@/2
let lo = 20e-9
let hi = 300e-9
let mid = 0
let tstop = 0
let vm = 0
let k = 0
let nalarm = 0
let nquiet = 0
let tl = 0
* a run that takes ALARM above VDD/2 stops there: its outcome is known
* (stopping changes no outcome: the same runs to the end gave the same figures)
stop when v(alarm) > $&half
dowhile k < 10
  let mid = (lo + hi)/2
  alter @iload[pulse] = [ 1e-3 40e-3 10e-9 1e-9 1e-9 $&mid 100e-6 ]
  let tstop = 10e-9 + mid + 2e-9 + 250e-9
  tran 0.5e-9 $&tstop 0 1e-9
  * a run cut short stopped on ALARM above VDD/2
  let tl = time[length(time) - 1]
  if tl < tstop - 1e-12
    let vm = @VDD@
  else
    meas tran vm max v(alarm)
  end
  if vm > half
    let hi = mid
    let nalarm = nalarm + 1
  else
    let lo = mid
    let nquiet = nquiet + 1
  end
  let k = k + 1
end
let wq = (lo + 1e-9)*1e9
let wa = (hi + 1e-9)*1e9
* a bound never moved is not a measurement
if nquiet > 0
  echo "XC deglitch $&wq"
else
  echo "XC deglitch nan"
end
if nalarm > 0
  echo "XC deglitch_alarm $&wa"
else
  echo "XC deglitch_alarm nan"
end
.endc
.end
