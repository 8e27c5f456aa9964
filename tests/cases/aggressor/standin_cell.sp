* stand-in droop detector and drivers for the aggressor testbench
* ---------------------------------------------------------------------------
* standin_cell.sp   DROOP set by VREG and a timed pulse
* ---------------------------------------------------------------------------
* The test fills in the fields in braces: the trip point, the bias resistor's
* drop, and a time window (s) in which DROOP is forced high while VREG is less
* than the margin sensitive (V) above the trip point. The drivers are ideal
* inverters behind 1 kOhm, so the stand-in needs no kit model.

.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
Bdrive  drive  VGND  V = v(A, VGND) < v(VPWR, VGND) / 2 ? v(VPWR, VGND) : 0
Rdrive  drive  Y     1k
.ends sky130_fd_sc_hd__inv_4

.subckt standin_bias vin vss vbn vcas
Rvbn    vbn   vss 1k
Rvcas   vcas  vss 1k
Br      r     vss V = {drop}
.ends standin_bias

.subckt standin_comparator vin vss vreg droop
Bforced forced vss V = time > {high_from} && time <= {high_until} && v(vreg) < {trip} + {sensitive} ? 1 : 0
Bdroop  droop  vss V = v(vreg) < {trip} || v(forced) > 0.5 ? v(vin, vss) : 0
.ends standin_comparator

.subckt droop_detector vin vss vreg vref_droop droop tail1_trim0 tail1_trim1 tail1_trim2
+ tail2_trim0 tail2_trim1 tail2_trim2
Xbias        vin vss vbn vcas standin_bias
Xcomparator  vin vss vreg droop standin_comparator
.ends droop_detector
