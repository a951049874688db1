* xcheck delay: trip_delay, ns: from the load step 1 -> 40 mA (1 ns edge)
* to ALARM rising through VDD/2; ALARM unloaded, no decoupling on VDD_OUT.
* The step starts at 20 ns from the 1 mA operating point (bench/delay.tcl's
* 200 ns of steady 1 mA before it changes nothing: the same delay to 1e-4 ns
* at tt); the run stops 400 ns after the step, twice the row's 200 ns limit.
* Step cap 1 ns as there (0.2 ns: +0.13 ns pre, +0.06 ns post, tt).
* Placeholders: the common ones only (@VDD@ @TEMP@ @IREF@ @STAGE@).
.options klu
.temp @TEMP@
Vin vin 0 DC @VDD@
Isink iref 0 DC @IREF@
Iload vout 0 PWL(0 1m 20n 1m 21n 40m)
Xdut vin vout 0 iref alarm curmon

.control
let h = @VDD@/2
let ta = -1
tran 1n 420n
meas tran ta when v(alarm)=$&h rise=1 td=20n
if ta < 0
  echo "XC delay nan"
else
  let td = (ta - 20n)*1e9
  echo "XC delay $&td"
end
.endc
.end
