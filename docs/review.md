# Nyara Review Table

## 1 Findings of the Design Review

Each finding of the design review is listed below by its number, with the test
or sign-off run that covers it now, or the build step that will. A finding
marked open has no covering test yet.

| Finding | Subject | Covered by | State |
|---|---|---|---|
| O1 | bias cascodes inactive at the planned bias | operating points of natives drawn against shorted, step 5 | open |
| O2 | quiescent budget and the resistor's temperature coefficient | make res-temp shows the kit's xhigh_po at 73.54, 73.55 and 73.51 kOhm at -40, 27 and 125 C, so ngspice drops its tc1 and tc2 (doc/design_review.rst, case 3); resistor temperature check and second-stage source sizing, steps 4 to 6 | open |
| O3 | CI over 60 minutes | README section 5, seconds per step on two cores (55 s for the primitives); grows with every step | partly covered |
| O4 | a ring alone fails LVS | as L3 | covered |
| O5 | native drawn and sized against the wrong facts | tests/test_mos.py test_native_length_window (0.95 um refused); mos_nnvt_w1p0_l0p5_f4_d1 and mos_nnvt_w2p0_l0p9_f2_d0 pass lvs in signoff/primitives.toml; gm/ID tables at step 4 | partly covered |
| L1 | a deleted comparator ring is invisible | guard-ring check and the detector's tap_ring_deleted entry, steps 9 and 10 | open |
| L2 | native cascode in triode; its fault cannot fail rejection | bias_saturation row and the shorted-cascode entries, steps 5 and 10 | open |
| L3 | a ring alone fails LVS | signoff/primitives.toml lists each ring kind twice around a one-finger mos whose body ties only through it (p-tap, n-tap, p-tap over deep n-well), all passing lvs; the tap_ring_deleted entry removes the ring of the deep n-well cell and fails lvs | covered |
| L4 | offset row and its fault overran CI | trip bench by halvings, step 8 | open |
| L5 | a perfect rejection prints minus infinity | stepped rejection bench with the shift floored, step 7 | open |
| B1 | CI did not fit 60 minutes on two cores | README section 5; aggressor timing at step 8 | partly covered |
| B2 | quiescent row fails at ff_hot with code 7 | sizing budget at both corners, steps 4 and 6 | open |
| B3 | delay never checked at the lowest current | hand delay in the sizing code against the schematic bench, steps 4 and 6 | open |
| B4 | build steps too large | the twelve-step build order, taken one step at a time | covered |
| B5 | small MiM tiles miss the density row | plates under 8 um refused (tests/test_mim_decap.py test_plate_minimum); decap_density met at every corner in signoff/primitives.toml, 1.571 fF/um2 at ff_cold and ff_hot; the hand check nyara.checks.decap_hand within 10% at tt and ff_cold; unrelated met3 kept 1.34 um from capm by capm.11 in nyara.rules (test_tile_fills_its_pitch) | covered |
