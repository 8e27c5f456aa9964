* droop comparator delay testbench
* ---------------------------------------------------------------------------
* delay.sp   Droop and release delay at 50 mV overdrive
* ---------------------------------------------------------------------------

* timing and levels
* The measures in the control section repeat the step times (40 ns and 100 ns).
.param settle    = 40n
.param hold      = 60n
.param edge      = 100p
.param regulated = 0.875
.param overdrive = 0.05
.param trip      = 0.75
.param low       = {trip - overdrive}
.param high      = {trip + overdrive}

* supplies and inputs
* The trip search moves VREG's DC value, and the transient follows its PWL.
Vin   vin         0  {vdd}
Vref  vref_droop  0  0.75
Vreg  vreg        0  DC {regulated}
+ PWL(0 {regulated} {settle} {regulated} {settle + edge} {low}
+     {settle + hold} {low} {settle + hold + edge} {high})

* trim codes
Vcode1 code1  0  {trim1}
Vcode2 code2  0  {trim2}
.include $ROOT/benches/lib/trim.sp

* cell under test, started in the bias loop's conducting state
Xdut  vin 0 vreg vref_droop droop tail1_trim0 tail1_trim1 tail1_trim2
+     tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
Cload droop 0 100f
.include $ROOT/benches/lib/trip_start.sp

.control
set num_threads=1

* trip point; DROOP must be high at 0.70 V and low at 0.80 V
set search_low = 0.70
set search_high = 0.80
.include $ROOT/benches/lib/trip_search.sp

if trip_found
  let trip_mv = trip_v * 1000
  echo "trip_mv = $&trip_mv"

  * both steps around the measured trip point, from the operating point at 875 mV
  alterparam trip = $&trip_v
  reset
  tran 50p 160n
  let half = v(vin)[0] / 2
  let start_on = v(xdut.xbias.r)[0] gt 0.01
  let t_fall = 0
  let t_up = 0
  let t_rise = 0
  let t_down = 0
  meas tran t_fall when v(vreg)=$&trip_v fall=1
  meas tran t_rise when v(vreg)=$&trip_v rise=1
  meas tran t_up when v(droop)=$&half rise=1 td=40n
  meas tran t_down when v(droop)=$&half fall=1 td=100n
  meas tran droop_before find v(droop) at=40n
  meas tran droop_held find v(droop) at=100n

  * an edge counts only if DROOP was on the other side when its step began, and the
  * droop edge only if it came before the release step
  let droop_ok = start_on & (droop_before lt half) & (t_fall gt 0) & (t_up gt t_fall) & (t_up lt 100n)
  let release_ok = start_on & (droop_held gt half) & (t_rise gt 0) & (t_down gt t_rise)
  let droop_ns = (t_up - t_fall) * 1e9
  let release_ns = (t_down - t_rise) * 1e9
  if droop_ok
    echo "droop_ns = $&droop_ns"
  end
  if release_ok
    echo "release_ns = $&release_ns"
  end
end
.endc
.end
