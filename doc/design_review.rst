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
