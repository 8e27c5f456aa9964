* droop detector trip point testbench
* ---------------------------------------------------------------------------
* trip.sp   Trip point and offset by 14 halvings of VREG
* ---------------------------------------------------------------------------

* supply and inputs
Vin    vin    0  {vdd}
Vreg   vreg   0  0.75
Vref   vref   0  0.75

* trim codes
Vcode1 code1  0  {trim1}
Vcode2 code2  0  {trim2}
.include $ROOT/benches/lib/trim.sp

* cell under test, started in the bias loop's conducting state
Xdut   vin 0 vreg vref droop tail1_trim0 tail1_trim1 tail1_trim2
+      tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
Cload  droop 0 100f
.include $ROOT/benches/lib/trip_start.sp

* absolute temperature, for UT
Bkelvin kelvin 0 V = temper + 273.15

.control
set num_threads=1

* DROOP must be high at 0.70 V and low at 0.80 V
set search_low = 0.70
set search_high = 0.80
.include $ROOT/benches/lib/trip_search.sp

* offset, and the pair's headroom at the trip point while the loop conducts
if trip_found
  let trip_mv = trip_v * 1000
  let offset_mv = trip_mv - 750
  echo "trip_mv = $&trip_mv"
  echo "offset_mv = $&offset_mv"
  alter Vreg dc = trip_v
  op
  let ut = boltz * v(kelvin) / echarge
  let vds_diode = v(xdut.xcomparator.d1) - v(xdut.xcomparator.s)
  let vds_output = v(xdut.xcomparator.x) - v(xdut.xcomparator.s)
  let pair_ut = vds_diode / ut
  if vds_output lt vds_diode
    let pair_ut = vds_output / ut
  end
  if v(xdut.xbias.r) ge 0.01
    echo "pair_ut = $&pair_ut"
  end
else
  echo "trip: no trip point across VREG = 0.70 V to 0.80 V, or the bias loop was off"
end
.endc
.end
