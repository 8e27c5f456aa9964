* stand-in droop detector for the trip point testbench
* ---------------------------------------------------------------------------
* standin_cell.sp   DROOP linear in VREG about a set trip point
* ---------------------------------------------------------------------------
* The test fills in the fields in braces: the trip point at codes 0 and 0, the
* gain from VREG to DROOP (negative for a detector of the right sense), the
* pair's source and drain voltages, and the bias resistor's drop, an expression
* of VREG. Each code step moves the trip point by 1 mV on tail 1 and 0.1 mV on
* tail 2, so the trim pins' order shows in it.

.subckt standin_bias vin vss vreg vbn vcas
Rvbn    vbn   vss 1k
Rvcas   vcas  vss 1k
Br      r     vss V = {drop}
.ends standin_bias

.subckt standin_comparator vin vss vreg droop t10 t11 t12 t20 t21 t22
Btrip   trip  vss V = {trip} + (1m * (v(t10) + 2 * v(t11) + 4 * v(t12))
+                      + 0.1m * (v(t20) + 2 * v(t21) + 4 * v(t22))) / v(vin)
Bdroop  droop vss V = max(0, min(v(vin), v(vin) / 2 + {gain} * (v(vreg) - v(trip))))
Vs      s     vss {source}
Vd1     d1    vss {diode}
Vx      x     vss {output}
.ends standin_comparator

.subckt droop_detector vin vss vreg vref_droop droop tail1_trim0 tail1_trim1 tail1_trim2
+ tail2_trim0 tail2_trim1 tail2_trim2
Xbias        vin vss vreg vbn vcas standin_bias
Xcomparator  vin vss vreg droop tail1_trim0 tail1_trim1 tail1_trim2 tail2_trim0 tail2_trim1
+ tail2_trim2 standin_comparator
.ends droop_detector
