* xcheck trip: trip_threshold, mA: the load current on VDD_OUT at which
* ALARM asserts (rises through VDD/2), IREF sinking its reference.
* Stimulus as the row's figure is defined (bench/trip.tcl): the load ramps
* 2 -> 28 mA over 65 us (0.4 mA/us) after 2 us at 2 mA; the load at the
* crossing is read off the straight ramp. A slow ramp and not a DC sweep:
* the figure at this rate is the one reported, and the comparator lags the
* ramp by ~0.5 us near its threshold, so the ramp reads 0.20 mA (pre) and
* 0.35 mA (post) above the static DC threshold (tt 27 C 1.2 V); a DC sweep
* of the R+C netlist also takes 0.25 s a point against 9 s for this ramp.
* Step cap 100 ns as there (the load is exact at any step; the solver
* refines at the edge): 20 ns reads +0.006 mA pre, +0.014 mA post (tt) and
* takes 3x longer on the R+C netlist.
* Placeholders: the common ones only (@VDD@ @TEMP@ @IREF@ @STAGE@).
.options klu
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 PWL(0 2m 2u 2m 67u 28m)
Xdut vin vout 0 iref alarm curmon

.control
let h = @VDD@/2
let tx = -1
tran 100n 67u
meas tran tx when v(alarm)=$&h rise=1
if tx < 2u
  echo "XC trip nan"
else
  let itrip = (2m + (tx - 2u)*(26m/65u))*1e3
  echo "XC trip $&itrip"
end
.endc
.end
