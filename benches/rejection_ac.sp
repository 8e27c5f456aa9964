* droop detector small-signal supply rejection testbench
* ---------------------------------------------------------------------------
* rejection_ac.sp   Trip-point shift over VIN at 10 Hz and 10 MHz
* ---------------------------------------------------------------------------

* supply and reference
Vin    vin   0  DC {vdd} AC 0
Vref   vref  0  0.75

* trim codes
Vcode1 code1  0  {trim1}
Vcode2 code2  0  {trim2}
.include $ROOT/benches/lib/trim.sp

* cell under test, started in the bias loop's conducting state
Xdut   vin 0 vreg vref droop tail1_trim0 tail1_trim1 tail1_trim2
+      tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
Cload  droop 0 100f
.include $ROOT/benches/lib/trip_start.sp

* DC servo on VREG
* The error DROOP - VIN/2 reaches the servo through 1 GH into 1 Ohm, a pole near
* 0.16 nHz, so the loop holds the comparator at its trip point in the operating
* point and is open at every frequency the figures are taken at. Vinject breaks
* the loop between the servo's ideal output and the comparator's input, where a
* voltage injection alone gives the loop gain.
.param servo_gain = 100
Berror  error  0  V = v(droop) - v(vin) / 2
Lservo  error  held  1G
Rservo  held   0     1
Bservo  drive  0  V = 0.75 + {servo_gain} * v(held)
Vinject vreg  drive  DC 0 AC 0

.control
set num_threads=1

* lock: DROOP within 1 mV of VIN/2, VREG inside the trip window, bias loop on
op
let error_mv = v(error) * 1000
let servo_vreg = v(vreg)
let bias_on = v(xdut.xbias.r) gt 0.01
let locked = (abs(error_mv) lt 1) & (servo_vreg gt 0.70) & (servo_vreg lt 0.80) & bias_on
echo "servo_error_mv = $&error_mv"
echo "servo_vreg = $&servo_vreg"

* Servo loop gain and its phase margin at unity gain. The loop must be negative
* feedback with gain well above 1 at the lowest frequency (a detector of the wrong
* sense, or with no gain, can still meet the lock test).
let servo_pm = 0
let servo_ok = 0
if locked
  alter @vinject[acmag] = 1
  ac dec 10 1e-12 1
  let loop = -v(drive) / v(vreg)
  let loop_mag = mag(loop)
  let loop_deg = 180 * ph(loop) / pi
  let loop_dc = real(loop[0])
  if loop_dc gt 10
    meas ac servo_fc when loop_mag=1 fall=1
    meas ac servo_phase find loop_deg at=servo_fc
    let servo_pm = 180 + servo_phase
    let servo_ok = (servo_pm ge 45) & (servo_pm le 180)
    echo "servo_pm_deg = $&servo_pm"
  else
    echo "rejection_ac: the servo loop has no negative-feedback gain, so no figure"
  end
else
  echo "rejection_ac: the servo did not lock, so no figure"
end

* both gains at 10 Hz and 10 MHz, the injection run first (plot ac2, after the
* loop gain's ac1)
if servo_ok
  ac dec 1 10 10meg
  let inject_error = v(error)
  let inject_vreg = v(vreg)
  alter @vinject[acmag] = 0
  alter @vin[acmag] = 1
  ac dec 1 10 10meg
  let supply_error = v(error)
  let supply_vreg = v(vreg)
  let supply_vin = v(vin)

  * The servo's residue moves VREG a little in the supply run, so the VREG gain
  * taken from the injection run is removed from it.
  let gain_vreg = ac2.inject_error / ac2.inject_vreg
  let gain_vin = (supply_error - gain_vreg * supply_vreg) / supply_vin
  let ratio = gain_vin / gain_vreg
  let ratio_10hz = ratio[0]
  let ratio_10mhz = ratio[6]
  let dc_db = 20 * log10(mag(ratio_10hz))
  let at_10mhz_db = 20 * log10(mag(ratio_10mhz))

  * trip-point shift per volt of VIN, signed: VREG's change that holds DROOP at
  * VIN/2 when VIN rises
  let slope = -real(ratio_10hz)
  let slope_imag = -imag(ratio_10hz)
  echo "dc_db = $&dc_db"
  echo "at_10mhz_db = $&at_10mhz_db"
  echo "trip_slope = $&slope"
  echo "trip_slope_imag = $&slope_imag"
end
.endc
.end
