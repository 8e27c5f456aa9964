* droop detector aggressor margin probe
* ---------------------------------------------------------------------------
* aggressor_margin.sp   Smallest clean VREG margin under the aggressor
* ---------------------------------------------------------------------------
* nyara.checks.aggressor_margin puts the models, the cells and the parameters
* vdd, trim1, trim2 and halvings ahead of this body.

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

* Vectors of the constant plot are updated from the transient's plot, which
* each step destroys after reading it.
* The margin is halved between 0 mV, taken as toggling, and 30 mV, which must be
* clean, and the smallest clean margin found is printed. A margin whose run
* starts with the bias loop off stops the search without a figure.
setplot const
let margin_low = 0
let margin_high = 0.03
let margin_clean = 0
let margin_steps = 0
let margin_dead = 0
let margin_count = 0
let halvings = @HALVINGS@
if trip_found
  let trip_mv = trip_v * 1000
  echo "trip_mv = $&trip_mv"
  save v(droop) v(vin) v(board) v(xdut.xbias.r)
  let level = trip_v + margin_high
  alter Vreg dc = level
  tran 20p 301n
  .include $ROOT/benches/lib/toggles.sp
  let margin_dead = v(xdut.xbias.r)[0] lt 0.01
  let margin_clean = (toggle_count eq 0) & (margin_dead eq 0)
  destroy all
  if margin_clean
    while margin_steps lt halvings
      setplot const
      let margin_mid = (margin_low + margin_high) / 2
      let level = trip_v + margin_mid
      alter Vreg dc = level
      tran 20p 301n
      .include $ROOT/benches/lib/toggles.sp
      let margin_dead = margin_dead + (v(xdut.xbias.r)[0] lt 0.01)
      let margin_count = toggle_count
      setplot const
      if margin_count eq 0
        let margin_high = margin_mid
      else
        let margin_low = margin_mid
      end
      let margin_steps = margin_steps + 1
      destroy all
    end
  end
end

if margin_clean & (margin_dead eq 0)
  let margin_mv = margin_high * 1000
  let resolution_mv = (margin_high - margin_low) * 1000
  echo "margin_mv = $&margin_mv"
  echo "margin_resolution_mv = $&resolution_mv"
else
  echo "aggressor_margin: no trip point, a dead bias or toggles at 30 mV, so no figure"
end
.endc
.end
