Droop Detector Design Review Cases
==================================

1 Cases from the Second Review
------------------------------

The cases below were found by reading the plan and the specification. Each is
entered here when it held for the plan, with the rule that the part must
follow and the run that showed it, where one could be made. The benches that
the cases concern are not written yet, so each rule also stands in the reason
of the part's row in signoff/pending until the bench meets it.

The table below gives the state of each case.

===== ======================================= ============ =====================================
Case  Subject                                 Held         State
===== ======================================= ============ =====================================
1     false trips counted after settling only  yes          not built yet (aggressor bench)
2     start-up accepted at the wrong current   yes          not built yet (start-up bench)
3     resistor coefficient left out of delay   yes          not built yet (bias, delay, quiescent)
      and quiescent current
4     droop delay started near the trip point  yes          not built yet (delay bench)
===== ======================================= ============ =====================================

1.1 False trips counted after settling only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The aggressor bench of the plan counts DROOP toggles over 200 ns after 100 ns
of settling. A DROOP that rises during settling, because supply bounce shifts
the trip point, and then stays high gives no edge in the window and counts
zero, although in the regulator it holds the shift register in reset with every
switch on. The count must start at the first aggressor edge, and a DROOP above
VIN/2 at any time in the window, at its start or end included, counts as at
least one toggle.

1.2 Start-up accepted at the wrong current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up bench compares the VIN current only with its own final value, so
a bias loop that rests in a leakage-fed state at a hundredth of its current
still settles and passes, and DROOP still follows a slow VREG. The settled VIN
current must also lie within 5% of the operating-point current at the same
VIN, VREG and trim codes, solved with nodesets that put the bias loop in its
conducting state.

1.3 Resistor coefficient left out of delay and quiescent current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit writes the body of sky130_fd_pr__res_xhigh_po as a resistor whose value
is an expression of its own voltage, and ngspice then drops the model's tc1 and
tc2. An operating point of sky130_fd_pr__res_xhigh_po_0p35 with l = 10 um at tt,
run by make res-temp, gave 73.54 kOhm at -40 C, 73.55 kOhm at 27 C and 73.51 kOhm
at 125 C. The model gives tc1 = -2.47e-3 per K and tc2 = 2.7e-6 per K2 about
25 C at the nominal 2 kOhm per square, so the body is about 17% higher at
-40 C and 22% lower at 125 C. The bias current falls by 15% to 27% at ss_cold and rises at
ff_hot by as much, between the weak-inversion and strong-inversion laws. This
is more than the margin of the plan, which was kept for current only. The
delay rows and quiescent_current must be repeated at the hot and cold corners,
with the bias resistor replaced by one that carries tc1 and tc2, at the locked
limits, as rows of the project's own configuration.

1.4 Droop delay started near the trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In regulation VREG sits at VREF = 875 mV, 125 mV above the trip point, but the
delay bench of the plan starts its step 50 mV above it. From the regulated
level the input pair is further unbalanced and its common source sits higher,
so a fast droop takes longer than the bench shows. The droop step must start at
VREG = 875 mV and end 50 mV below the trip point, which the locked row fixes.

2 Cases from the Primitive Review
---------------------------------

The cases below were found by reading the signed-off pair and mirror layouts
as a layout engineer would, by reading their extracted netlists, and by a score
of random parameter draws. Sign-off passed on every one of them, because the
extracted netlists carry no sa or sb and the centroid check looks only at gate
centroids. Severity is high where the comparator's offset or trim would move,
and medium where a call inside the documented limits crashed or failed DRC.
Every run named below was made on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - one-row pairs: dummies on islands of their own, so the outer A fingers
       sat 0.29 um from the diffusion end; 5.83 mV of systematic offset in
       pair_nlvt_w1p0_l0p5_f2_abba_d1 and 4.68 mV in the p-channel pair
     - high
     - the diffusion runs on through at least two dummy gates a side at the
       row's pitch, units of two fingers share a drain, and the dummies are in
       the netlist; fewer than two dummies are refused
     - nyara.checks.layout_effects in make: 0.733 mV and 0.601 mV for the
       one-row pairs, 0.000 mV for both two-row pairs; the same check on the
       older layouts gave the figures at left; tests/test_pair_mirror.py
       test_diffusion_runs_on_through_the_dummies and
       test_fewer_than_two_dummies_refused
   * - P2
     - pair wiring: extracted D1 1.56 fF against D2 0.58 fF in one row, D1
       3.29 fF against D2 5.22 fF and G1 4.51 fF against G2 5.60 fF in two
     - high
     - D1 and D2 buses, and G1 and G2 bars, of equal length on either side of
       the row; the second row is the first turned half a turn with A and B
       swapped
     - nyara.checks.layout_effects, capacitance part: every pair within 0.4%;
       tests/test_layout_effects.py test_old_pairs_fail_the_caps_check reads
       the older extracted netlists and fails both
   * - P3
     - mirror_nlvt_w1p0_l1p0_r2x1x2x4_d1: every edge unit went to D3, which
       came -4.86% low from diffusion stress; D0 coupled 2.2 fF to D1
     - high
     - continuous diffusion through the dummies; mirrored pairs of units
       swapped between outputs while that brings each output's mean inverse
       diffusion length closer to the reference's; the reference's met2 bus
       below the source bus, away from the outputs' buses above the row
     - nyara.checks.layout_effects: worst 0.686% in the 2:1:2:4 row and
       within 1% in every catalogued row; the 2:2 row of 0.42 um fingers
       missed at -1.007% with two dummies and is catalogued with three
       (-0.579%); D0 to D1 0.30 fF summed from the extracted netlist of the
       sign-off run; tests/test_pair_mirror.py
       test_dealt_order_balances_diffusion_length and
       test_mirror_reference_bus_lies_below_the_source_bus
   * - P4
     - no check measured diffusion stress or wiring symmetry
     - high
     - nyara.checks.layout_effects, run by make after signoff for every
       catalogued pair and mirror row, at 1 mV, 1% and 10%
     - tests/test_layout_effects.py: sa and sb of one finger by hand from its
       coordinates, a pair's offset against two diode-connected fingers
       simulated apart, each limit just past in both directions, missing and
       garbled benches and netlists
   * - P5
     - diff_pair ABBA/BAAB raised ValueError: empty rectangle at a gate pitch
       of 1.435 um or more
     - medium
     - the two-row pair was redrawn as the first row turned half a turn about
       the cell's centre; a finger count that does not fit the pattern, and
       fewer than two dummies, are refused with the limit named
     - tests/test_pair_mirror.py test_long_pitch_two_row_pairs: the first
       call is refused (fingers = 4 in two rows needs a multiple of 8) and
       draws at fingers = 8; the second is refused at dummies = 0 and draws at
       dummies = 2; both drawn forms passed DRC and LVS in a scratch sign-off
       configuration run with --only drc,lvs, and
       pair_nlvt_w1p0_l1p145_f8_abba_baab_d2 is signed off in
       signoff/primitives.toml
   * - P6
     - mirror_row failed DRC x.1b for a bus wider than 0.32 um and an odd
       multiple of 5 nm: the via sat half a grid step off
     - medium
     - the via is placed on the grid below the bus's centre
     - tests/test_pair_mirror.py
       test_mirror_bus_of_an_odd_grid_count_keeps_the_grid (buses of 0.325,
       0.335 and 0.505 um); mirror_plvt_w1p745_l3p02_r5x2_d2_b0p325 is signed
       off in signoff/primitives.toml, and the rows with 0.335 um and 0.505 um
       buses passed DRC and LVS in the scratch configuration of P5
   * - P7
     - a lone tap_ring with an opening under 0.63 um failed psdm.1 or nsdm.1
     - medium
     - an implant hole narrower than the implant spacing is filled solid;
       an opening under the 0.27 um tap spacing (difftap.3) is refused
     - tests/test_tap_ring.py test_narrow_opening_fills_its_implant (both
       reproducing calls and a 0.625 um opening); a scratch sign-off
       configuration of those three rings and one of 0.63 um, run with
       --only drc,lvs, passed DRC 4 of 4; LVS cannot judge a ring that holds
       no device
   * - P8
     - score of random draws, outside CI
     - n/a
     - a score, not a gate: 100 draws (40 pairs, 40 mirror rows, 20 MOS) of
       seed 20261223 within the README's limits, from a scratch script that
       is not committed
     - DRC 100 of 100 and LVS 100 of 100 in a scratch sign-off configuration
       run with --only drc,lvs; the issue's own score (200 draws per family,
       seed 20261222) was not repeated
