Droop Detector Design Review Cases
==================================

1 Review Table
--------------

The table below holds every case found against the plan and against the
primitives built so far, with its failing case, its severity, its fix or the
reason for none, and the test or run that covers it. Severity is high where a
locked specification row or the signed-off result would be wrong, medium where
a build or CI would fail or a case inside the documented limits would crash,
and low otherwise. Case P8 is a score with no failing case and carries none.

Cases O1 to O5, L1 to L5 and B1 to B5 are the findings of the Design Review,
sections 1 to 3, and cases R1 to R20 those of its sections 4 to 6. Cases 1 to
4 come from the second review of the plan and the specification, and section 2
explains them. Cases P1 to P8 come from the primitive review, which read the
signed-off pair and mirror layouts and their extracted netlists and scored a
set of random parameter draws, P9 from a probe of the netlists in ngspice and
P10 from the locked list of open items. Cases S1 and S2 come from the sizing
code's runs, S3 from the bias cell's start-up bench and S4 from its first
layout. Sign-off had passed on cases P1 to P7, because the extracted netlists
carry no sa or sb and the centroid check looks only at gate centroids.

Steps 1 to 6 and 5b of the build order (Nyara Architecture, section 11) are
built.
They hold the library core, the primitives, sign-off of
signoff/primitives.toml, the own checks, the gm/ID tables and the sizing code,
the bias cell laid out from the primitives, and the comparator and the whole
detector on the schematic with their start-up, quiescent, trip, delay and trim
benches. The comparator's design point misses both delay rows in the sizing
code (case S2), and its schematic meets them only without wiring (case R14).
Steps 7 to 12, 8b and 8c are not built. A case whose fix lies in one of them is
marked not built yet, with the step and the bench or check that will cover it
there.

The figures in the failing-case column of cases O1 to R20 are those of the
Design Review's findings, from its probes and sketches outside the project.
Those of cases P1 to P7 come from the primitive review, recorded in commit
e7dd867, P1 to P3 from make layout-effects and the extracted netlists of the
layouts drawn before that commit, whose own commit is not recorded. Those of
cases S1 to S4 and P9 were recorded in the commits that added each case: S1 in
38075ed, S2 in 96aed58 and d85d0ea, S3 in e05a43b, S4 in a8c6e7d and P9 in
11207de.

Each run in the covered-by column is named by its make target and the commit it
ran on. Most are make all at e77dddb, in which signoff/primitives.toml ended
SIGNOFF PASS, with DRC, LVS and extraction passed on 38 of 38 cells and 3 of 3
faults caught, and signoff/droop_detector.toml ended SIGNOFF OPEN. A figure
that came from a run outside the make targets names the commit that recorded it
and says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - Both natives of the bias sat in triode at the planned bias, so the
       current with them drawn came within 2.3% of the shorted case and rose
       10% to 31% from 0.9 V to 1.2 V.
     - high
     - The reference diode is taken at its native's drain, the native gates
       get a bias leg of their own that parks the NMOS drains about 0.15 V up,
       and the PMOS output branch replicates the diode's drain voltage. R11
       later made that leg a loop.
     - The shorted-native study of section 3 (make bias-probe at e77dddb):
       with the natives drawn the branch current moves 0.95% or less from
       0.9 V to 1.2 V at tt and ff_hot, against 4.4% to 5.0% with them
       shorted, and the shorted cell carries 1.0% to 6.3% more. At ss_cold the
       drawn cell still moves 8.5%, because the replica's gate sits at VSS
       there (cases S2 and R14).
   * - O2
     - The quiescent budget left out the 23% rise of the second-stage source
       at 1.2 V and the resistor's temperature coefficient, which ngspice drops
       from the kit's xhigh_po body.
     - high
     - The second-stage source is long or cascoded, and the budget was redone
       in R1 and R5. The n-diffusion resistor of R5 answers the coefficient
       part as it answers case 3, because ngspice simulates that body with its
       coefficients. The own resistor temperature check remains, comparing the
       bias resistor at -40 C, 27 C and 125 C with a hand value.
     - The probe make res-temp, recorded in commit 8309689, showed the fault
       (the kit's xhigh_po gave 73.54, 73.55 and 73.51 kOhm at -40 C, 27 C and
       125 C). It was removed with the xhigh_po, which the design no longer
       uses. The bias cell sits on the n-diffusion resistor, whose body the
       bias bench measured at 86.6, 95.4 and 109.2 kOhm at tt_cold, tt and
       tt_hot in make all at e77dddb, and tests/test_bias.py holds the body at
       125 C within 2% of the kit's sheet resistance, tc1 and tc2. The Detector
       Sizing report (make sizing, committed in d85d0ea) budgets the
       second-stage source at every corner. The quiescent bench gave 17.87 uA
       at worst on the schematic (ff_hot, 1.2 V, codes 7 and 7) in make all at
       e77dddb.
   * - O3
     - CI overran 60 minutes on two cores, by the count of L4 and B1.
     - medium
     - The fixes of L4 and B1. The proposal to drop the tt corners at -40 C
       and 125 C was not taken, because the specification holds the rows at
       tt, ss and ff at both temperatures and tt at 27 C carries the
       datasheet's typical figures.
     - Partly. The README, section 1.3, gives the measured seconds of one CI
       run on two cores, the run recorded in commit f1dadd7: 1340 s for make
       test, of which 281 s in pytest and 955 s in the spec check of
       signoff/droop_detector.toml, with the offset rows' 40 samples at every
       corner at 0.9 V. The aggressor bench, the other cost of the count, is
       not built yet (step 8), and its minutes join that table.
   * - O4
     - A ring alone fails LVS, the case of L3.
     - medium
     - As L3.
     - As L3.
   * - O5
     - Without lvtn Magic extracted the native as a 5 V device. The planned
       L = 1 um lies outside the combined model's 0.5 um to 0.908 um, and the
       kit's other library carries a binned native that needs 0.13 V to
       0.18 V more gate voltage.
     - medium
     - The native is drawn with nsdm, lvtn, hvi and lvid, its length is
       limited to 0.5 um to 0.9 um, and the gm/ID tables use the combined
       models that signoff simulates.
     - tests/test_mos.py test_native_length_window refuses 0.95 um,
       0.905 um and 0.495 um. mos_nnvt_w1p0_l0p5_f4_d1,
       mos_nnvt_w2p0_l0p9_f2_d0 and mos_nnvt_w1p0_l0p5_f1_d0_dnw pass LVS in
       make all at e77dddb. The gm/ID tables of make gmid sweep nfet_03v3_nvt
       at L = 0.5, 0.7 and 0.9 um with the combined models, and make gmid at
       e77dddb rewrote them unchanged.
   * - L1
     - The comparator's p-tap ring, removed by the detector's tap_ring_deleted
       patch, is invisible to LVS and extraction, because the other rings of
       the same p-well still tie the bodies.
     - high
     - A guard-ring check asks that every MOS diffusion has a tap of its own
       well within a distance short enough that each primitive needs its own
       ring, and the detector's fault is a command entry on that check.
     - Not built yet (step 8c: the guard-ring check, with its cases of an
       inner ring removed and a tap one grid step too far; step 10: the
       detector's tap_ring_deleted entry).
   * - L2
     - The native cascode sat in triode at ss_cold and 0.9 V with 13.5 mV
       across it, and a shorted cascode moves the trip point only at second
       order, so the rejection rows cannot catch that fault.
     - high
     - The native gates get a bias node of their own that parks the NMOS
       drains about 0.15 V up, the sizing code counts the stack at ss_cold and
       0.9 V, and a second fault entry fails the own row bias_saturation,
       which prints the smallest native drain-source voltage.
     - Partly. The bias_saturation row of make all at e77dddb keeps both
       natives at 125.9 mV or more on the extracted netlist, and the fault
       native_cascode_shorted_saturation fails that row in the same run
       (0.17 mV to 62.7 mV). The fault places a wide switch, gate on VIN,
       across each native in the schematic and the layout, a near short that
       keeps the nets na and nb for the benches. tests/test_bias_probe.py
       runs the faulted schematic at tt and 1.2 V against the drawn one. The
       native_cascode_shorted entry on the rejection benches is not built yet
       (step 7).
   * - L3
     - A tap_ring cell holds no device, so signoff's LVS refuses it, and the
       locked pending list has no primitives:lvs row.
     - medium
     - Every ring kind is signed off in a cell that also holds a one-finger
       mos whose body ties only through the ring.
     - signoff/primitives.toml lists no bare ring, and make all at e77dddb
       passed LVS on two or more one-finger cells of each ring kind (p-tap,
       n-tap, and p-tap over deep n-well). Its tap_ring_deleted entry removes
       the ring of mos_nlvt_w0p42_l0p35_f1_d0_dnw and failed LVS on that cell
       in the same run. tests/test_tap_ring.py
       test_every_ring_kind_listed_twice_around_one_finger counts the cells.
   * - L4
     - The offset row at 7 corners and 2 supplies (560 runs), run again by the
       widened-pair fault, overran CI.
     - medium
     - offset_3sigma holds 40 samples at every corner at 0.9 V,
       offset_3sigma_nominal 40 samples at tt and 1.2 V, and the widened-pair
       fault fails the nominal row. The trip point is found by 14 halvings on
       operating points instead of a 2,000-point sweep.
     - Partly. benches/trip.sp finds the trip point by 14 halvings on
       operating points. The two offset rows took 266 s on two cores, timed
       apart from CI and recorded in commit f1dadd7, and make all at e77dddb
       met them on the schematic (worst -13.46 mV at tt_hot and 0.9 V). Not
       built yet: the pair_device_widened entry (step 10).
   * - L5
     - A trip point that moves less than the search resolution gives
       20 log10(0), so the rejection row fails at that corner alone.
     - high
     - The trip point is interpolated between the bracketing points, and the
       shift is floored at the resolution.
     - Partly. benches/trip.sp interpolates between the bracketing points,
       and tests/test_trip.py holds a trip a quarter of the way into a bracket
       and the real detector against a 10 uV sweep (749.679 mV against
       749.676 mV at tt and 1.2 V, recorded in commit e806ad4 from that test,
       which does not print them). Not built yet: the stepped rejection bench
       (step 7).
   * - B1
     - Besides L4, the aggressor's 1 nH and 20 pF ring near 1.1 GHz cost 200 s
       for each 2 us run, so CI did not fit 60 minutes on two cores.
     - medium
     - The aggressor starts from the operating point, settles 100 ns and
       counts over 200 ns, and the slow start-up ramp is 100 us. Case 1 later
       made the count start at the first aggressor edge, over 300 ns in the
       plan.
     - Partly. The start-up bench ramps VIN in 100 us, and the README,
       section 1.3, gives the measured seconds of one CI run on two cores. The
       aggressor bench is not built yet (step 8).
   * - B2
     - The quiescent row failed at ff_hot with code 7, from 1.8 times the tt
       bias current and up to 13 uA of leakage in an inverter chain of
       L = 0.35 um PMOS devices.
     - high
     - The inverter PMOS devices use L of 1 um or a small width, the trim
       unit is bounded, and the sizing code budgets with the simulated
       spreads. The 8 uA total and 5% unit of this fix were replaced by the
       figures of R1, R5 and R8.
     - The Detector Sizing report (make sizing, committed in d85d0ea), section
       8, budgets 18.31 uA at ff_hot, 1.2 V and codes 7 and 7 with the
       simulated spreads, and the quiescent bench gave 17.87 uA there on the
       schematic in make all at e77dddb, against the 20 uA limit.
   * - B3
     - The delay was never checked at the lowest tail current, about 1.3 uA to
       1.7 uA at ss_cold, 0.9 V and code 0.
     - high
     - The sizing code checks the delay by hand calculation at that current
       before the comparator is drawn. R12 later found the second tail at code
       7 slower still.
     - The Detector Sizing report (make sizing, committed in d85d0ea), section
       5, gives the hand delay, held within 50% of the simulation at tt and
       1.2 V (4.21 ns against 5.90 ns droop). The delay bench on the schematic
       in make all at e77dddb gave 9.77 ns droop at ss_cold, 0.9 V and codes 0
       and 7 (case R14).
   * - B4
     - The first three build steps were each too large for three hours.
     - low
     - The build order has twelve steps (Nyara Architecture, section 11).
     - No test applies. Steps 1 to 6 and 5b were built one at a time, and the
       later steps are not built yet.
   * - B5
     - A 5 um MiM plate on its 5.84 um pitch gives 1.33 fF/um2 at cap low,
       below the 1.4 fF/um2 of decap_density.
     - high
     - The plate is at least 8 um square on a shared met3 pitch, unrelated
       met3 keeps 1.34 um from capm, and the hand comparison is made at cap
       low as well as tt.
     - tests/test_mim_decap.py test_plate_minimum refuses 7.995 um. make all
       at e77dddb met decap_density at every corner, with 1.571 fF/um2 at
       ff_cold and ff_hot, and nyara.checks.decap_hand in the same run came
       within 6.3% of the hand figure at tt and ff_cold
       (tests/test_decap_hand.py). tests/test_mim_decap.py
       test_tile_fills_its_pitch checks only that the tile's met3 keep-out
       adds up to capm.11 (1.34 um). No built cell places unrelated met3 near
       a tile, so the spacing itself is first checked by the detector layout's
       DRC (step 9).
   * - R1
     - R at 125 C is 0.784 of R at 27 C, so the ff_hot factor is 2.30, the
       budget gives 21.0 uA at ff_hot, 1.2 V and code 7. Each tail can then
       carry at most 1.0 uA at ss_cold, 0.9 V and code 0, below the 1.1 uA to
       1.5 uA that the delay check assumed.
     - high
     - The budget of this finding is superseded by the smaller spread of the
       resistor change (R5). Its rule that the sizing code budgets with the
       spread measured at both extremes stands.
     - The Detector Sizing report (make sizing, committed in d85d0ea) budgets
       with the simulated bias spread, 1.55 times between ss_cold at 0.9 V and
       ff_hot at 1.2 V, and gives 18.31 uA at ff_hot, 1.2 V and codes 7 and 7.
       The quiescent bench gave 17.87 uA there on the schematic in make all at
       e77dddb.
   * - R2
     - The _tc benches found the resistor bodies by a guessed name, so a
       partial alter passed a wrong R (73.23 kOhm moved only to 65.36 kOhm).
     - high
     - Superseded by the resistor change (R5). The n-diffusion body is a plain
       resistor whose coefficients ngspice applies, so no bench alters it.
     - Nothing to cover, because no _tc bench is planned.
   * - R3
     - The coefficients were applied about 27 C instead of the model's tnom
       of 25 C, with one tc1 for every res corner.
     - high
     - Superseded by the resistor change (R5), as R2.
     - Nothing to cover, as R2.
   * - R4
     - The input pair is in triode at ss_cold and 0.9 V, with 50 mV to 120 mV
       across it under a PMOS diode load of 0.53 V to 0.60 V.
     - high
     - The load limit of 0.48 V given here rejected the plan's own design
       point and was replaced by the rule of R10.
     - As R10.
   * - R5
     - No sizing of the planned comparator met offset, delay and current
       together, since the pair and load that met the offset needed 35.6 uA
       for both delays.
     - high
     - The bias resistor becomes the n-diffusion
       sky130_fd_pr__res_generic_nd, with a long bias PMOS mirror,
       multi-finger first-stage devices and a 1% trim unit, which R8 later
       bounded at 3%. A sketch then met all three (13.8 uA, 9.5 ns, 12.0 mV).
     - Partly. The Detector Sizing report (make sizing, committed in d85d0ea)
       meets current (18.31 uA) and offset (14.3 mV) on the n-diffusion bias,
       and misses both delay rows (case S2). The bias bench of make all at
       e77dddb puts the spread of the MN1 copy at 1.46 times between ss_cold at
       0.9 V and ff_hot at 1.2 V on the extracted netlist. The diffusion
       resistor primitive is signed off in signoff/primitives.toml, and the
       bias cell's layout on it in signoff/droop_detector.toml. The
       comparator's schematic benches met current, offset and both delays
       without wiring in make all at e77dddb (case R14).
   * - R6
     - The sketch's droop delay of 9.52 ns had no margin for wiring, and 3 fF
       on each of the three first- and second-stage nodes took it to
       10.36 ns.
     - high
     - The sizing code budgets at least 5 fF of wiring on each of those nodes
       until extracted values replace them, and spends the current left under
       the limit on delay.
     - Partly. The Detector Sizing report (make sizing, committed in d85d0ea)
       counts 5 fF of wiring on each of those nodes and misses both delays with
       it (case S2). Not built yet: the extracted delay (step 10). Case R14
       applies the same 5 fF to the schematic benches.
   * - R7
     - The tail trims move the trip point about 32 uV and 54 uV a code, 0.6 mV
       in all against a 12 mV 3-sigma offset, so they cannot null it.
     - low
     - None to the circuit, because an offset-nulling trim was not taken for
       this release. The trims stay as the specification describes, the
       offset rows hold untrimmed at code 4, and the datasheet states the
       trims' real range and their effect on delay and current.
     - Partly. A scratch sweep outside the make targets, recorded in commit
       1e1a235 and not committed, moved the trip point 50 uV to 60 uV a code
       at tt and up to about 230 uV a code at ff_hot. The trim bench does not
       print the shift yet (the Droop Detector datasheet, section 4.2). Not
       built yet: the datasheet of step 11.
   * - R8
     - A 1% unit needs about 100 units in a row some 470 um long, and its 13%
       to 15% current sigma leaves 0.2% to 0.6% of parts non-monotonic, which
       the nominal trim bench cannot see.
     - high
     - Each tail is a base device plus a separate 1:2:4 row whose unit is
       about 12 um2 or more and at most 3% of the tail, and the own row
       trim_monotonic_mc runs the trim bench at 40 fixed-seed samples at tt.
     - The Detector Sizing report (make sizing, committed in d85d0ea) keeps the
       unit at 1.81% of its tail or less and at least 12 um2, and
       trim_monotonic_mc held in all 40 samples at tt at both supplies in make
       all at e77dddb on the schematic (worst DNL 0.27 LSB).
   * - R9
     - With a 64/8 um PMOS mirror the bias stack leaves the native 79 mV at
       ss_cold and 0.9 V, under 4 UT.
     - high
     - The sizing code counts the stack with simulated source-gate voltages,
       and the native gate bias parks the NMOS drains at the resistor's top
       plus 4 UT. A 64/2 um mirror fits.
     - The Detector Sizing report (make sizing, committed in d85d0ea) counts
       the stack with simulated source-gate voltages, and the bias_saturation
       row of make all at e77dddb keeps both natives at 125.9 mV or more at
       every corner and supply on the extracted netlist (176.2 mV at ss_cold
       and 0.9 V) against the 75 mV limit.
   * - R10
     - The 0.48 V load limit of R4 rejected the sketch's 20/0.5 um load
       (0.621 V at ss_cold), which keeps 99 mV across the diode-side pair
       device at the trip point.
     - medium
     - The sizing code asserts 4 UT across both pair devices at the trip point
       at every corner and supply, with no figure for the load. Away from the
       trip point the false-trip and delay benches cover the pair.
     - The Detector Sizing report (make sizing, committed in d85d0ea) asserts
       the 4 UT, and the trip bench prints pair_ut at the trip point: at least
       6.26 UT over 40 samples at ss_cold and 0.9 V in make all at e77dddb on
       the schematic.
   * - R11
     - A diode-connected native cannot bias the cascode gates, because the
       native is a depletion device at the hot corners. Such a leg sat in
       triode and left the native on the vbn side at 2.2 UT at ff_hot.
     - high
     - The cascode gate leg is a loop of a self-cascode node, a native copy of
       the cascodes and a follower, compensated by a MiM tile, and the
       start-up also pulls the PMOS gate low and kicks the cascode gate. Its
       phase margin must be 45 degrees or more at every corner and supply.
     - The bias_loop_phase row of make all at e77dddb, met on the extracted
       netlist at every corner and supply with 74.6 degrees at least (ss_cold,
       1.2 V). Its bench injects at f and at vcas in turn and never opens the
       loop. make bias-loop-probe at e77dddb opens a copy of the schematic at
       the follower's gate and came within 0.3 degrees and 0.55% of crossover
       of the bench on the same schematic at every point. The start-up change
       is case S3.
   * - R12
     - The delay rows held both trims at code 0, but the droop edge is slowest
       with the second tail at code 7 (12.55 ns at ss_cold and 0.9 V against
       9.73 ns).
     - high
     - The locked delay rows hold each trim at 0 and at 7. A sketch with a
       resized second tail and inverters gave 9.57 ns at codes 0 and 7.
     - The delay rows of make all at e77dddb on the schematic at the four
       trim pairs: droop 9.77 ns at codes 0 and 7 at ss_cold and 0.9 V, the
       slowest of the four there, as the case found.
   * - R13
     - Taken at the first stage's output, the small-signal rejection was
       -15.9 dB to -26.7 dB, which fails the -30 dB row for a good design.
     - high
     - rejection_ac takes both gains at DROOP minus VIN/2 (-35.6 dB at worst
       in a sketch). The aggressor's drivers swing between the board's rails,
       the harsher case.
     - benches/rejection_ac.sp takes both gains at DROOP minus VIN/2 with a
       DC servo holding DROOP at VIN/2. On the schematic it gave -42.06 dB at
       worst (ff_hot, 0.9 V), with the stepped rejection -42.87 dB at worst
       (ff_hot), in `signoff run signoff/droop_detector.toml` of the rejection
       benches' commit (the Droop Detector datasheet, section 4.3). The
       aggressor bench drives its inverters between the board's rails and
       counted no toggle at any corner or supply on the schematic (section
       4.4 of the same datasheet).
   * - R14
     - The delay rows hold on the schematic only because it has no wiring.
       With 5 fF on x, y, z and DROOP the benches gave 10.97 ns droop and
       11.04 ns release at ss_cold and 0.9 V, and the sizing deck's ideal vbn
       and vcas hid 0.4 ns to 1.0 ns of the real bias cell.
     - high
     - The delay-margin repair changes the comparator and the bias on the
       schematic, runs the sizing deck on the real bias cell with 5 fF on
       every internal node, holds design targets of 8.5 ns, 19.5 uA, 14 mV
       and a 5% bias line, tightens the sizing's delay cross-check to catch a
       factor of 2, and gives the quiescent bench a bias-on guard.
     - Not built yet (step 8b: the Detector Sizing report and the schematic
       rows; step 10: the extracted rows). nyara:design:delay_margin stays in
       signoff/pending. make all at e77dddb gave 9.77 ns and 9.20 ns on the
       schematic without wiring.
   * - R15
     - The bias layout leaves no room for the comparator: the cell takes 65%
       of the 12 000 um2 row, with one distant substrate tap, no port at its
       edge, the native cascodes of the two branches 26.6 um apart, and a
       layout-effect check that compares pair capacitance totals while the
       couplings differ by up to 26%.
     - high
     - A compact bias cell and a detector floorplan with block budgets (bias
       about 3500 um2, comparator about 5000 um2, at least 10% for routing)
       before the comparator is drawn, a grounded guard ring and substrate
       taps, ports at the edge, a guard-ring check, and coupling-level
       capacitance in the layout-effect check.
     - Not built yet (step 8c: signoff's area figure and the guard-ring
       check; step 9: the area row). nyara:design:area_budget stays in
       signoff/pending. make all at e77dddb gave the bias cell 7760 um2 with
       971 fF of extracted wiring.
   * - R16
     - The y sink costs most with DROOP held high, not on a release, so the
       plan put its cost in the wrong state of a row that gates CI.
     - high
     - The plan budgets the sink in the DROOP-high state, and the sink lands
       only together with its payback, with the release checked again on the
       smaller second tail.
     - Not built yet (step 8b: the quiescent row).
   * - R17
     - The redesign would be frozen without the aggressor bench, and the bias
       benches run the bias cell with vbn and vcas unloaded, so a load on vcas
       would pass bias_loop_phase and bias_startup whatever hangs on it.
     - high
     - The rejection and aggressor benches are built before the redesign, every
       attempt is judged on them, and the bias benches load vbn and vcas with
       a stand-in for the comparator's gates from the sizing file.
     - The rejection benches (step 7) and the aggressor bench (step 8) are
       built and run in every signoff run of signoff/droop_detector.toml, and
       `make aggressor-margin` runs the margin search on any netlist. The bias
       benches still run the cell without the stand-in load, which is part of
       the redesign (step 8b).
   * - R18
     - Both rejection figures are dB magnitudes, so a cross-check between them
       cannot show a swapped sign, and on a good design they differ by 6 dB or
       more.
     - high
     - The signed .ac ratio at ss_cold and 0.9 V is compared with a signed
       secant of the trip point between 0.90 V and 0.91 V at the same corner,
       within 1 dB.
     - nyara.checks.rejection_cross (`make rejection-cross`, in `make checks`)
       compares the signed slope of rejection_ac at ss_cold and 0.9 V with the
       signed secant of rejection_step, within 1 dB and of the same sign, with
       tests just past 1 dB in both orders and of a swapped sign. On the
       schematic the two were 0.0040 and 0.0036, 0.94 dB apart, because the
       slope falls by a fifth between 0.90 V and 0.91 V at that corner.
   * - R19
     - A block netlist derived from its placed slots would put a wrong net
       into both views, and LVS would pass it.
     - high
     - The slot net maps are derived from the block's netlist description,
       with a test that every slot terminal names a net of that description.
     - Built in the structure repair: nyara.blocks.bias writes the netlist
       from one circuit table and derives every slot's nets from it, and
       tests/test_bias_circuit.py refuses a slot terminal on a net outside the
       table and a device placed twice or not at all.
   * - R20
     - The aggressor's clean margin had no named corner, because "the worst
       corner of the row" is undefined when no corner toggles.
     - medium
     - The smallest clean margin is found at tt and ff_hot at 1.2 V, at codes
       4 and 4 and at 7 and 7, with no figure when 30 mV already toggles.
     - `make aggressor-margin` halves the margin between 0 mV and 30 mV at
       those four points. With 8 halvings on the schematic the smallest clean
       margin was 0.12 mV at tt and 0.23 mV at ff_hot, at both code pairs (the
       Droop Detector datasheet, section 4.4).
   * - 1
     - The aggressor bench counted DROOP toggles only after 100 ns of
       settling, so a DROOP that rose during settling and stayed high counted
       zero.
     - high
     - The count starts at the first aggressor edge, and a DROOP above VIN/2
       at any time in the window counts as at least one toggle.
     - benches/lib/toggles.sp counts each sample inside the window, both ends
       included, at which DROOP is above VIN/2 and was not at the sample
       before. tests/test_aggressor.py holds stand-ins high only at the
       window's first sample (1), gone 10 ps before it (0), once in the middle
       (1), twice (2), rising at the last sample (1) and never (0).
   * - 2
     - The start-up bench compared the VIN current only with its own final
       value, so a bias loop resting at a hundredth of its current passed.
     - high
     - The settled VIN current must also lie within 5% of the operating-point
       current solved with nodesets in the conducting state.
     - The bias_startup row and the detector's startup row compare the
       settled VIN current with that operating point, and both were met at
       all 14 points in make all at e77dddb (the bias cell's on its extracted
       netlist, the detector's on its schematic).
   * - 3
     - ngspice drops tc1 and tc2 of the kit's xhigh_po body, so the delay rows
       and quiescent_current were simulated without the resistor's temperature
       coefficient.
     - high
     - Answered by the resistor change (R5). The n-diffusion body is a plain
       resistor whose coefficients ngspice applies, so the locked rows at the
       hot and cold corners carry them and the repeated rows asked for in
       section 2.3 are not needed.
     - The probe make res-temp, recorded in commit 8309689 and since removed
       with the xhigh_po, showed the fault (73.54, 73.55 and 73.51 kOhm at
       -40 C, 27 C and 125 C). The bias bench prints r_kohm of a body of the
       bias resistor's size at every signoff corner (86.6, 95.4 and
       109.2 kOhm at tt_cold, tt and tt_hot in make all at e77dddb), so the
       rows of signoff/pending no longer ask for repeated rows. The diffusion
       resistor primitive is signed off in signoff/primitives.toml.
   * - 4
     - The delay bench started its droop step 50 mV above the trip point
       instead of at the regulated 875 mV, so a fast droop looked quicker than
       it is.
     - high
     - The droop step starts at VREG = 875 mV and ends 50 mV below the trip
       point, which the locked row fixes.
     - benches/delay.sp steps from 875 mV to 50 mV below the trip point that
       it measures first. The delay rows ran on the schematic in make all at
       e77dddb.
   * - P1
     - In the one-row pairs the dummies sat on islands of their own, so the
       outer A fingers sat 0.29 um from the diffusion end. That gave 5.83 mV
       of systematic offset in pair_nlvt_w1p0_l0p5_f2_abba_d1 and 4.68 mV in
       the p-channel pair.
     - high
     - The diffusion runs on through at least two dummy gates a side at the
       row's pitch, units of two fingers share a drain, and the dummies are in
       the netlist. Fewer than two dummies are refused.
     - nyara.checks.layout_effects in make all at e77dddb gave 0.733 mV and
       0.601 mV for the one-row pairs and 0.000 mV for both two-row pairs. The
       same check on the older layouts gave the figures at left.
       tests/test_pair_mirror.py test_diffusion_runs_on_through_the_dummies and
       test_fewer_than_two_dummies_refused hold the drawing.
   * - P2
     - The extracted pair wiring was unequal, with D1 at 1.56 fF against D2
       at 0.58 fF in one row, and D1 at 3.29 fF against D2 at 5.22 fF and G1
       at 4.51 fF against G2 at 5.60 fF in two.
     - high
     - The D1 and D2 buses, and the G1 and G2 bars, are of equal length on
       either side of the row, and the second row is the first turned half a
       turn with A and B swapped.
     - The capacitance part of nyara.checks.layout_effects found every pair
       within 0.4% in make all at e77dddb. tests/test_layout_effects.py
       test_old_pairs_fail_the_caps_check reads the older extracted netlists
       and fails both.
   * - P3
     - In mirror_nlvt_w1p0_l1p0_r2x1x2x4_d1 every edge unit went to D3, which
       came -4.86% low from diffusion stress, and D0 coupled 2.2 fF to D1.
     - high
     - The diffusion is continuous through the dummies, and mirrored pairs of
       units are swapped between outputs while that brings each output's mean
       inverse diffusion length closer to the reference's. The reference's
       met2 bus lies below the source bus, away from the outputs' buses above
       the row.
     - nyara.checks.layout_effects in make all at e77dddb gave a worst 0.686%
       in the 2:1:2:4 row and within 1% in every catalogued row. The 2:2 row of
       0.42 um fingers missed at -1.007% with two dummies (make layout-effects,
       recorded in commit e7dd867) and is catalogued with three (-0.579% in
       make all at e77dddb). D0 to D1 is 0.30 fF, summed from the extracted
       netlist of make all at e77dddb. tests/test_pair_mirror.py
       test_dealt_order_balances_diffusion_length and
       test_mirror_reference_bus_lies_below_the_source_bus hold the order and
       the buses.
   * - P4
     - No check measured diffusion stress or wiring symmetry.
     - high
     - nyara.checks.layout_effects is run by make after signoff for every
       catalogued pair and mirror row, with limits of 1 mV, 1% and 10%.
     - tests/test_layout_effects.py takes sa and sb of one finger by hand from
       its coordinates, compares a pair's offset with two diode-connected
       fingers simulated apart, tries each limit just past in both directions,
       and fails missing and garbled benches and netlists.
   * - P5
     - diff_pair with ABBA/BAAB raised ValueError (empty rectangle) at a gate
       pitch of 1.435 um or more.
     - medium
     - The two-row pair was redrawn as the first row turned half a turn about
       the cell's centre. A finger count that does not fit the pattern, and
       fewer than two dummies, are refused with the limit named.
     - tests/test_pair_mirror.py test_long_pitch_two_row_pairs refuses the
       first call (fingers = 4 in two rows needs a multiple of 8) and draws it
       at fingers = 8, and refuses the second at dummies = 0 and draws it at
       dummies = 2. Both drawn forms passed DRC and LVS in a scratch sign-off
       configuration run with --only drc,lvs, outside the make targets and
       recorded in commit e7dd867, and
       pair_nlvt_w1p0_l1p145_f8_abba_baab_d2 passed DRC and LVS in make all
       at e77dddb.
   * - P6
     - mirror_row failed DRC x.1b for a bus wider than 0.32 um that is an odd
       multiple of 5 nm, because the via sat half a grid step off.
     - medium
     - The via is placed on the grid below the bus's centre.
     - tests/test_pair_mirror.py
       test_mirror_bus_of_an_odd_grid_count_keeps_the_grid draws buses of
       0.325, 0.335 and 0.505 um. mirror_plvt_w1p745_l3p02_r5x2_d2_b0p325
       passed DRC and LVS in make all at e77dddb, and the rows with 0.335 um
       and 0.505 um buses in the scratch configuration of P5.
   * - P7
     - A lone tap_ring with an opening under 0.63 um failed psdm.1 or nsdm.1.
     - medium
     - An implant hole narrower than the implant spacing is filled solid, and
       an opening under the 0.27 um tap spacing (difftap.3) is refused.
     - tests/test_tap_ring.py test_narrow_opening_fills_its_implant draws both
       reproducing calls and a 0.625 um opening, and
       test_opening_under_the_tap_spacing_refused holds the refusal. A scratch
       sign-off configuration of those three rings and one of 0.63 um, run
       with --only drc,lvs outside the make targets and recorded in commit
       e7dd867, passed DRC 4 of 4. LVS cannot judge a ring that
       holds no device.
   * - P8
     - A score of random draws, outside CI.
     - n/a
     - None, because the score is not a gate. It holds 100 draws (40 pairs,
       40 mirror rows, 20 MOS) of seed 20261223 within the limits of the
       Nyara Primitives datasheet, from a scratch script that is not
       committed.
     - DRC 100 of 100 and LVS 100 of 100 in a scratch sign-off configuration
       run with --only drc,lvs, outside the make targets and recorded in
       commit e7dd867. The primitive review's own score (200 draws per
       family, seed 20261222) was not repeated.
   * - P9
     - A primitive's netlist simulated as written: the kit's models pick their
       bin from the total width while BSIM4 evaluates the finger width, so
       XMA of pair_nlvt_w1p0_l0p5_f4_abba_d2 (W = 4, nf = 4) stops ngspice on
       a negative Pclm at tt.
     - high
     - Not fixed for the primitives. LVS accepts their netlists and signoff
       simulates the extracted ones, which carry one device per finger. The
       block netlists that the schematic benches run, written by make bias
       and make detector, carry one kit instance per finger, and the sizing
       code simulates every device a finger at a time.
     - tests/test_schematic_sim.py test_pair_netlist_runs_in_ngspice, a
       listed miss (strict xfail) until the primitives' netlists change.
   * - P10
     - diffusion_resistor crashed in 45 of 100 random draws (seed 20261223)
       inside its documented limits, at odd 5 nm segment widths. The figure
       is that of the locked list of open items, and the run that made it is
       not recorded in the repository.
     - medium
     - Fixed in the structure repair: the mcons of a strip of an odd count of
       5 nm steps are snapped to the grid line left of its centre.
     - tests/test_diffusion_resistor.py builds both calls of the finding and
       100 draws of its own (seed 20261223), and
       diffres_w0p715_l24p425_s4_d1 and diffres_w0p525_l2p1_s1_d0 are signed
       off in signoff/primitives.toml.
   * - S1
     - The first hand bias current of the sizing code, which took every drain
       at 0.3 V and left out MN2's body effect, was 40% above a simulation of
       the bias loop at ss_cold and 0.9 V.
     - high
     - MN2's curves are taken with its source 50 mV above the p-well, the
       loop is simulated with its natives and a PMOS cascode at every corner
       and supply, and the budgets use the loop's current.
     - The Detector Sizing report (make sizing, committed in d85d0ea), section
       2: hand 0.500 uA against 0.488 uA in the loop at tt and 1.2 V, within
       the 10% it is held to.
   * - S2
     - The comparator of the sizing file misses both delay rows in
       simulation, with the tails on the bias cell's own netlist: droop
       10.08 ns (codes 0 and 7) and release 11.28 ns (codes 0 and 0), both at
       ss_cold and 0.9 V, in the last run (10.69 ns and 11.91 ns before MN1
       and MN2 moved to 2.5 um fingers, case S4).
     - high
     - Out of reach so far. Four attempts are recorded in the Detector Sizing
       report, section 9: tail ratios and a skewed first inverter (11 ns to
       14 ns), three inverters with the inputs swapped (11.3 ns or more), a
       search over tail ratios, second-stage and inverter sizes against the
       earlier ideal bias loop (10.57 ns), and a second tail of 9 instead of 7
       (droop 10.12 ns, release 11.34 ns at tt_hot and 1.2 V). The bias cell's
       replica cannot hold the output branch's drain at the diode at 0.9 V and
       the cold corners, so the bias there is 14% below that ideal loop. The
       delay-margin repair of case R14 takes this case up.
     - The Detector Sizing report (make sizing, committed in d85d0ea), which
       fails on it. nyara:sizing:comparator stays in signoff/pending with its
       figures. The quiescent current leaves 1.69 uA under its limit.
   * - S3
     - The first bias cell netlist did not start at ss_cold and 0.9 V: the
       NMOS gate floated up with the natives off, so the start-up switched
       off, and the replica's cascode gate was left near VIN. A later netlist
       still stayed off there, and settled after 50 us at ff_cold and 1.2 V,
       because its pull-up stack had its gates on vbn. At ss_cold and 0.9 V
       vbn floated to 0.42 V, where six 0.42/8 um devices in series passed
       tens of picoamperes, while the same stack passed hundreds of
       nanoamperes at ff_hot and 1.2 V.
     - high
     - The start-up also pulls the replica's cascode gate low, and its
       pull-down is four natives on the cascode gate in series with a 1/1 um
       NMOS on vbn, so it stays on until both the natives and the NMOS can
       conduct. The pull-up is 20 devices of 0.42/16 um in series with their
       gates at VSS, which sees the whole supply at every corner and varies
       only as a strong-inversion current does. A scratch comparison outside
       the make targets, recorded in commit e05a43b, tried a pull-up gated by
       the cascode gate alone (the loop then stayed off at ten of 14 points,
       because the kick leaves the cascode gate high) and one gated by vbn
       beside it (every point started, but the leg drew 96 nA at ff_hot and 1.2
       V).
     - The bias_startup row of signoff/droop_detector.toml, met on the
       extracted netlist at every corner and both supplies in make all at
       e77dddb (settled by 42.3 us at worst, at ss_hot and 0.9 V, against the
       50 us limit). The start-up leg's current after start-up, printed by
       make bias-probe at e77dddb, is 24.0 nA at most (ff_hot, 1.2 V) against
       the 50 nA allowed.
   * - S4
     - The first bias layout drew MN1 and MN2 as two-finger units of 2.5 um,
       the mirror row's unit, while the sizing file had 5 um fingers. The
       bias bench's 5 um copy on vbn then read 7% more current at tt and 17%
       more at ss_cold on the extracted netlist than on the schematic, and
       the comparator's tails, sized from MN1's gate drive, would have copied
       that error.
     - high
     - The sizing code draws MN1 and MN2 with 2.5 um fingers, the bench's
       copy has MN1's fingers, and a test ties the copy to the sizing file.
       The resistor became 411 um and the tails were sized again.
     - A scratch run of the bias bench on the schematic, outside the make
       targets and recorded in commit a8c6e7d, against the extracted netlist
       of the signoff run of that commit: the copy currents agreed within 0.5%
       at 0.9 V at every corner. tests/test_bias.py
       test_bias_bench_copy_is_mn1 ties the copy to the sizing file.

2 Cases from the Second Review
------------------------------

The cases below were found by reading the plan and the specification, and each
held for the plan. Each gives the rule that the part must follow and the run
that showed it, where one could be made. The start-up and delay benches of
cases 2 and 4 are written and follow their rules. The aggressor bench of case 1
is not written yet, so its rule stands in the reason of the false_trip row in
signoff/pending until the bench meets it. The rule of case 3 is superseded by
the resistor change (Design Review, section 4).

2.1 False trips counted after settling only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The aggressor bench of the plan counts DROOP toggles over 200 ns after 100 ns
of settling. A DROOP that rises during settling, because supply bounce shifts
the trip point, and then stays high gives no edge in the window and counts
zero, although in the regulator it holds the shift register in reset with every
switch on. The count must start at the first aggressor edge, and a DROOP above
VIN/2 at any time in the window, at its start or end included, counts as at
least one toggle.

2.2 Start-up accepted at the wrong current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up bench compares the VIN current only with its own final value, so
a bias loop that rests in a leakage-fed state at a hundredth of its current
still settles and passes, and DROOP still follows a slow VREG. The settled VIN
current must also lie within 5% of the operating-point current at the same
VIN, VREG and trim codes, solved with nodesets that put the bias loop in its
conducting state.

2.3 Resistor coefficient left out of delay and quiescent current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit writes the body of sky130_fd_pr__res_xhigh_po as a resistor whose value
is an expression of its own voltage, and ngspice then drops the model's tc1 and
tc2. An operating point of sky130_fd_pr__res_xhigh_po_0p35 with l = 10 um at
tt, run by the probe make res-temp and recorded in commit 8309689, gave
73.54 kOhm at -40 C, 73.55 kOhm at 27 C and 73.51 kOhm at 125 C. The probe was
removed later with the xhigh_po, which the design no longer uses. The model
gives tc1 = -2.47e-3 per K and tc2 = 2.7e-6 per K2 about 25 C at the nominal
2 kOhm per square, so the body is about 17% higher at -40 C and 22% lower at
125 C. The bias current falls by 15% to 27% at ss_cold and rises at ff_hot by
as much, between the weak-inversion and strong-inversion laws. This is more
than the margin of the plan, which was kept for current only. The delay rows
and quiescent_current must be repeated at the hot and cold corners, with the
bias resistor replaced by one that carries tc1 and tc2, at the locked limits,
as rows of the project's own configuration.

2.4 Droop delay started near the trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In regulation VREG sits at VREF = 875 mV, 125 mV above the trip point, but the
delay bench of the plan starts its step 50 mV above it. From the regulated
level the input pair is further unbalanced and its common source sits higher,
so a fast droop takes longer than the bench shows. The droop step must start at
VREG = 875 mV and end 50 mV below the trip point, which the locked row fixes.

3 Shorted Native Cascodes
-------------------------

The bias cell was run with its natives drawn and with the patch of the
native_cascode_shorted_saturation fault, which places a wide NMOS switch with
its gate on VIN across each native. Both runs are make bias-probe at e77dddb,
the second with BIAS_NETLIST set to the netlist that make bias writes from the
patched tree. The table below gives the resistor branch's current, vbn, and
the smaller native drain-source voltage of the drawn cell with its margin over
VDSAT.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Drawn (uA)
     - Shorted (uA)
     - Change (%)
     - vbn drawn, shorted (mV)
     - Native VDS (mV)
     - VDS - VDSAT (mV)
   * - ss_cold
     - 0.9
     - 0.407
     - 0.411
     - +1.0
     - 508.3, 505.7
     - 188.8
     - 144.7
   * - ss_cold
     - 1.2
     - 0.442
     - 0.459
     - +3.9
     - 514.1, 511.2
     - 380.4
     - 337.8
   * - tt
     - 0.9
     - 0.489
     - 0.495
     - +1.3
     - 447.1, 444.7
     - 288.6
     - 233.1
   * - tt
     - 1.2
     - 0.493
     - 0.520
     - +5.4
     - 447.7, 446.8
     - 285.7
     - 230.1
   * - ff_hot
     - 0.9
     - 0.535
     - 0.550
     - +2.8
     - 363.6, 363.2
     - 154.4
     - 80.2
   * - ff_hot
     - 1.2
     - 0.540
     - 0.574
     - +6.3
     - 364.4, 365.9
     - 152.9
     - 78.6

The branch current changed from 0.9 V to 1.2 V as follows, in percent, in the
same two runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn
     - Shorted
   * - ss_cold
     - 8.53
     - 11.67
   * - tt
     - 0.95
     - 5.04
   * - ff_hot
     - 0.93
     - 4.37

The natives take out most of the line change where the replica holds the
output branch. At ss_cold the replica's gate sits at VSS, so the mirror's
output drain no longer follows the diode, which leaves 8.5% of line change
(case R14). The smallest margin over VDSAT, 79 mV at ff_hot and 1.2 V, lies
above zero, and bias_saturation's 75 mV limit is taken on the drain-source
voltage itself.
