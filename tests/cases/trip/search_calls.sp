* trip search called four times in one deck
* ---------------------------------------------------------------------------
* search_calls.sp   Shared trip search at two supplies and four windows
* ---------------------------------------------------------------------------

Vin    vin    0  {vdd}
Vreg   vreg   0  0.75
Vref   vref   0  0.75
Vcode1 code1  0  {trim1}
Vcode2 code2  0  {trim2}
.include $ROOT/benches/lib/trim.sp
Xdut   vin 0 vreg vref droop tail1_trim0 tail1_trim1 tail1_trim2
+      tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
.include $ROOT/benches/lib/trip_start.sp

.control
set num_threads=1

* 0.9 V, the benches' window
alterparam vdd = 0.9
reset
set search_low = 0.70
set search_high = 0.80
.include $ROOT/benches/lib/trip_search.sp
let vin_1 = v(vin)
let found_1 = trip_found
let trip_1 = trip_v
echo "vin_1 = $&vin_1"
echo "found_1 = $&found_1"
echo "trip_1 = $&trip_1"

* 1.2 V, a window below the trip point
alterparam vdd = 1.2
reset
set search_low = 0.60
set search_high = 0.70
.include $ROOT/benches/lib/trip_search.sp
let vin_2 = v(vin)
let found_2 = trip_found
let trip_2 = trip_v
echo "vin_2 = $&vin_2"
echo "found_2 = $&found_2"
echo "trip_2 = $&trip_2"

* 1.2 V, a narrow window around it
set search_low = 0.74
set search_high = 0.76
.include $ROOT/benches/lib/trip_search.sp
let vin_3 = v(vin)
let found_3 = trip_found
let trip_3 = trip_v
echo "vin_3 = $&vin_3"
echo "found_3 = $&found_3"
echo "trip_3 = $&trip_3"

* 1.2 V, the benches' window the wrong way round
set search_low = 0.80
set search_high = 0.70
.include $ROOT/benches/lib/trip_search.sp
let found_4 = trip_found
echo "found_4 = $&found_4"
.endc
.end
