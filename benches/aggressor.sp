* droop detector false-trip testbench under an inverter aggressor
* ---------------------------------------------------------------------------
* aggressor.sp   DROOP toggles with VREG 30 mV above the trip point
* ---------------------------------------------------------------------------

* aggressor, package and board
.include $ROOT/benches/lib/aggressor.sp

* inputs from the board, trim codes on the local rails
Vreg   vreg   board  0.75
Vref   vref   board  0.75
Vcode1 code1  0      {trim1}
Vcode2 code2  0      {trim2}
.include $ROOT/benches/lib/trim.sp

* cell under test, started in the bias loop's conducting state
Xdut   vin 0 vreg vref droop tail1_trim0 tail1_trim1 tail1_trim2
+      tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
Cload  droop 0 100f
.include $ROOT/benches/lib/trip_start.sp

.control
set num_threads=1

* trip point with the aggressor at rest
set search_low = 0.70
set search_high = 0.80
.include $ROOT/benches/lib/trip_search.sp

* 300 ns of the aggressor from the operating point, VREG 30 mV above the trip point
if trip_found
  setplot const
  let margin = 0.03
  let level = trip_v + margin
  let trip_mv = trip_v * 1000
  echo "trip_mv = $&trip_mv"
  alter Vreg dc = level
  save v(droop) v(vin) v(board) v(xdut.xbias.r)
  tran 20p 301n
  let start_on = v(xdut.xbias.r)[0] gt 0.01
  if start_on
    .include $ROOT/benches/lib/toggles.sp
    let local_supply = v(vin)
    let board_ground = -v(board)
    meas tran supply_max max local_supply from=1n to=301n
    meas tran supply_min min local_supply from=1n to=301n
    meas tran ground_max max board_ground from=1n to=301n
    meas tran ground_min min board_ground from=1n to=301n
    let supply_pp_mv = (supply_max - supply_min) * 1000
    let ground_pp_mv = (ground_max - ground_min) * 1000
    echo "toggles = $&toggle_count"
    echo "supply_pp_mv = $&supply_pp_mv"
    echo "ground_pp_mv = $&ground_pp_mv"
  else
    echo "aggressor: the bias loop is off at the transient's start, so no figure"
  end
else
  echo "aggressor: no trip point, so no figure"
end
.endc
.end
