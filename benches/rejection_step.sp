* droop detector stepped supply rejection testbench
* ---------------------------------------------------------------------------
* rejection_step.sp   Trip point at four VIN levels and near 0.9 V
* ---------------------------------------------------------------------------

* supply, inputs and trim codes
* The searches set VIN through the parameter supply, because each search resets
* the circuit.
.param supply = 0.9
Vin    vin    0  {supply}
Vreg   vreg   0  0.75
Vref   vref   0  0.75
Vcode1 code1  0  {trim1}
Vcode2 code2  0  {trim2}
.include $ROOT/benches/lib/trim.sp

* cell under test, started in the bias loop's conducting state
Xdut   vin 0 vreg vref droop tail1_trim0 tail1_trim1 tail1_trim2
+      tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
Cload  droop 0 100f
.include $ROOT/benches/lib/trip_start.sp

.control
set num_threads=1

* results, one element per level, kept in the constant plot
setplot const
let levels = vector(4)
let trips = vector(4)
let found = vector(4)
let index = 0
let resolution = 0.1 / 2 ^ 14

* a trip search at each level
set search_low = 0.70
set search_high = 0.80
foreach level 0.90 1.00 1.10 1.20
  alterparam supply = $level
  reset
  .include $ROOT/benches/lib/trip_search.sp
  let levels[index] = $level
  let trips[index] = trip_v
  let found[index] = trip_found
  let index = index + 1
end

* The largest shift over its VIN change, every pair of levels taken. A shift
* below the search's resolution counts as the resolution, so a perfect result
* prints a finite bound.
setplot const
let all_found = found[0] & found[1] & found[2] & found[3]
if all_found
  let worst = 0
  let worst_shift = 0
  let worst_step = 0
  foreach first 0 1 2
    foreach second 1 2 3
      if $second gt $first
        let shift = abs(trips[$second] - trips[$first])
        if shift lt resolution
          let shift = resolution
        end
        let step = levels[$second] - levels[$first]
        if shift / step gt worst
          let worst = shift / step
          let worst_shift = shift
          let worst_step = step
        end
      end
    end
  end
  let dc_db = 20 * log10(worst)
  let worst_shift_mv = worst_shift * 1000
  let trip_090_mv = trips[0] * 1000
  let trip_120_mv = trips[3] * 1000
  echo "dc_db = $&dc_db"
  echo "worst_shift_mv = $&worst_shift_mv"
  echo "worst_step_v = $&worst_step"
  echo "trip_090_mv = $&trip_090_mv"
  echo "trip_120_mv = $&trip_120_mv"
else
  echo "rejection_step: no trip point at one of the levels, so no figure"
end

* Local slope at 0.9 V: a signed secant to 0.91 V, both points searched again in
* a 4 mV window about the 0.9 V trip point, whose 0.24 uV resolution is finer
* than the 6.1 uV of the wide window by the ratio of the windows.
if found[0]
  let narrow_low = trips[0] - 0.002
  let narrow_high = trips[0] + 0.002
  let local_resolution = 0.004 / 2 ^ 14
  set search_low = $&narrow_low
  set search_high = $&narrow_high
  alterparam supply = 0.90
  reset
  .include $ROOT/benches/lib/trip_search.sp
  setplot const
  let near_found = trip_found
  let near_090 = trip_v
  alterparam supply = 0.91
  reset
  .include $ROOT/benches/lib/trip_search.sp
  setplot const
  let near_found = near_found & trip_found
  let near_091 = trip_v
  if near_found
    let local_slope = (near_091 - near_090) / 0.01
    let local_size = abs(near_091 - near_090)
    if local_size lt local_resolution
      let local_size = local_resolution
    end
    let local_db = 20 * log10(local_size / 0.01)
    echo "local_slope = $&local_slope"
    echo "local_db = $&local_db"
  else
    echo "rejection_step: no trip point near 0.9 V in the narrow window, so no local slope"
  end
end
.endc
.end
