* stand-in droop detector for the rejection testbenches
* ---------------------------------------------------------------------------
* standin_cell.sp   Trip point set as a function of VIN
* ---------------------------------------------------------------------------
* The test fills in the fields in braces: the trip point at VIN = 0.9 V, its
* slope and curvature in VIN, the gain from VREG to DROOP (negative for a
* detector of the right sense) and the bias resistor's drop.

.subckt standin_bias vin vss vbn vcas
Rvbn    vbn   vss 1k
Rvcas   vcas  vss 1k
Br      r     vss V = {drop}
.ends standin_bias

.subckt standin_comparator vin vss vreg droop
Btrip   trip  vss V = {trip} + {slope} * (v(vin) - 0.9) + {curve} * (v(vin) - 0.9) ^ 2
Bdroop  droop vss V = max(0, min(v(vin), v(vin) / 2 + {gain} * (v(vreg) - v(trip))))
.ends standin_comparator

.subckt droop_detector vin vss vreg vref_droop droop tail1_trim0 tail1_trim1 tail1_trim2
+ tail2_trim0 tail2_trim1 tail2_trim2
Xbias        vin vss vbn vcas standin_bias
Xcomparator  vin vss vreg droop standin_comparator
.ends droop_detector
