# Droop Detector

## 1 Design

The droop detector is the analog half of a digital LDO's droop path. A
constant-gm bias cell with native cascodes and start-up sets the tail currents
of a two-stage continuous-time comparator with 3-bit tail trims. DROOP is
asserted when VREG falls below VREF_DROOP = 750 mV, at VIN from 1.2 V down to
0.9 V. `make detector` writes build/spice/droop_detector.spice from
sizing/detector.toml, one kit instance per finger: the bias cell, the
comparator, and droop_detector, which joins them on vbn and vcas. The
detector's ports, in subcircuit order, are listed below.

| Port | Direction | Description |
|---|---|---|
| vin | power | supply, 0.9 V to 1.2 V |
| vss | ground | ground |
| vreg | input | regulated node being watched |
| vref_droop | input | droop reference, 750 mV |
| droop | output | high (VIN) while VREG is below the trip point; the delays hold with 100 fF of load |
| tail1_trim0 to tail1_trim2 | input | first tail's code, bit 0 first, VIN levels |
| tail2_trim0 to tail2_trim2 | input | second tail's code, bit 0 first, VIN levels |

Code 0 gives the least tail current, code 7 the most, and code 4 is nominal.
The bias cell is laid out and judged on its extracted netlist in
signoff/droop_detector.toml. The comparator and the whole detector have a
netlist only and are judged on their schematic until their layout is drawn, so
every detector row stays on signoff/pending. Each figure below names the run
that made it beside its table. Most come from `make all` at e77dddb, whose
`signoff run signoff/droop_detector.toml` ended SIGNOFF OPEN.

## 2 Sizing

### 2.1 Device Tables

The bias cell and the comparator are sized from simulated device data before
anything is drawn. `make gmid` sweeps nfet_01v8_lvt and pfet_01v8_lvt at
L = 0.35, 0.5, 1, 2 and 4 um and nfet_03v3_nvt at L = 0.5, 0.7 and 0.9 um, one
5 um finger each, at the seven locked corners and at |VDS| of 0.1, 0.3 and
0.6 V, with the kit's combined models. Each table in sizing/gmid/ holds VGS,
ID/W, gm/ID, gm/gds and VDSAT per point, and the plots are
doc/gmid_nfet_01v8_lvt.png, doc/gmid_pfet_01v8_lvt.png and
doc/gmid_nfet_03v3_nvt.png. The 91 sweeps and the Pelgrom samples of
`make gmid` at e77dddb, run with GMID_JOBS=2 on two cores, took 341 s and
rewrote every committed table, sizing/pelgrom.csv and every plot unchanged.
The tables give nfet_01v8_lvt at L = 1 um a weak-inversion gm/ID of 30.42 per
volt at tt (n = 1.27), and the tests hold it against 1/(n UT) for n from 1.2
to 1.6.

The same command runs 200 fixed-seed samples of a diode-connected pair of each
geometry below at tt with the kit's mismatch models and writes
sizing/pelgrom.csv. The coefficient is sigma of the gate-voltage difference
times the square root of the gate area. The coefficients of that file, as
`make gmid` at e77dddb wrote it, are listed below.

| Device | W/L (um) | A_VT (mV um) |
|---|---|---|
| nfet_01v8_lvt | 2/0.5, 8/0.5, 4/1, 16/1 | 7.75, 7.44, 7.98, 8.31 |
| pfet_01v8_lvt | 2/0.5, 8/0.5, 4/1, 16/1 | 13.07, 13.49, 13.77, 13.15 |

### 2.2 Design Point

The tables are taken at one finger width, and the kit's models are binned by
width. A probe outside the make targets, recorded in commit c332515 and not
repeated, found the current per width at VGS = 0.5 V between 0.71 and 1.86
times that of a 5 um finger at other finger widths. `make sizing` therefore
simulates one finger of every device of the design at its own width at each
corner, refines the widths against those curves at tt, solves the bias cell's
own netlist (section 3) at every corner and supply, and simulates the
comparator with its tails and its second tail's cascode at that cell's gate
voltages at every corner, supply and pair of the codes 0 and 7. It writes
sizing/detector.toml, which both the netlists and the layout read, and the
sizing report doc/sizing.md.

The figures below come from the sizing report, Detector Sizing, as committed in
d85d0ea and written by `make sizing`. The sizing code is unchanged from that
commit to e77dddb. The hand figures are held to the simulations at tt and
1.2 V: the bias branch by hand 0.500 uA against 0.488 uA in the cell, and the
delays by hand 4.21 ns and 8.30 ns against 5.90 ns and 9.88 ns simulated. The
design point's budgets are listed below.

| Budget | Figure | Where | Limit | Status |
|---|---|---|---|---|
| input pair above 4 UT at the trip point | 20 mV | ss_cold, 0.9 V | at least 0 | met |
| quiescent current | 18.31 uA | ff_hot, 1.2 V, codes 7 and 7 | at most 20 uA | met |
| droop delay | 10.08 ns | ss_cold, 0.9 V, codes 0 and 7 | at most 10 ns | missed |
| release delay | 11.28 ns | ss_cold, 0.9 V, codes 0 and 0 | at most 10 ns | missed |
| offset, systematic plus 3 sigma | 14.3 mV | ff_hot, 0.9 V | at most 15 mV | met |

The trim unit is at most 1.8% of its tail at code 4 (ss_cold, 0.9 V).
nyara:sizing:comparator stays in signoff/pending with the two delay figures.
The sizing report, section 9, records the four attempts made, and its design
point keeps the best of them.

The kit's models choose their bin from the total width of an instance while
BSIM4 evaluates the finger width, so an instance written with W = 4 and nf = 4
stops ngspice on a negative Pclm. The primitives' netlists are written that
way, which LVS accepts and signoff's extracted netlists avoid, because Magic
writes one device per finger. A schematic simulation of a primitive netlist
fails as written, and tests/test_schematic_sim.py keeps that case as a listed
miss until the netlists for simulation carry one instance per finger. The
block netlists of `make bias` and `make detector` already write one instance
per finger.

## 3 Bias Cell

The cell constant_gm_bias is a beta multiplier of two nfet_01v8_lvt devices of
ratio 4 over an n-diffusion resistor, closed by a 64/2 um pfet_01v8_lvt mirror.
Native cascodes (nfet_03v3_nvt) hold both NMOS drains at the level of a
self-cascode node, set through a native copy and a follower compensated by a
200 fF MiM capacitor. A PMOS cascode on the mirror's output branch, whose gate
sits one source-gate voltage under the diode, holds that branch's drain at the
diode's voltage where the supply leaves room. A start-up leg pulls the PMOS
gate and the replica's gate low and lifts the cascode gate while the NMOS gate
is low or the cascode gate is too low for a native to conduct. Its pull-up is a
long PMOS stack with its gates at VSS, and its pull-down is a series native on
the cascode gate and an NMOS on vbn, so it turns off only when both conduct.
`make bias` writes the netlist, build/spice/constant_gm_bias.spice, from
sizing/detector.toml, and `make views` draws the layout from the same file. Its
ports, in subcircuit order, are listed below.

| Port | Direction | Description |
|---|---|---|
| vin | power | supply, 0.9 V to 1.2 V |
| vss | ground | ground |
| vbn | output | NMOS gate voltage that the comparator's tails copy |
| vcas | output | native cascode gate voltage, for the second tail's cascode |

### 3.1 Layout

The layout places the primitives in two rows around one routing channel, as
the picture below shows (drawn from the built GDS by `make picture` at
e77dddb). The PMOS
row above the channel holds the 64/2 um mirror as a common-centroid mirror row,
the output cascode, the replica diode, the leg's PMOS pair, the start-up
pull-up as a series stack folded onto ten strips, and the 10 x 10 um MiM tile.
The NMOS row below holds the 1:4 pair as a mirror row with a source bus for
each device (MN2's on the resistor), the natives on diffusion of their own,
the single devices of the leg and the start-up, and the native pull-down as a
series stack, all in one deep n-well tub whose ring is tied to vin. The
n-diffusion resistor, 40 segments of 0.5 x 10.275 um, sits outside the tub at
the end of the row. Each net has one met2 track in the channel, and every port
drops to its track on met3 through a via stack at the port or at a met2 jog
beside it. The nets pb, na, nb, r, f, m and g are labelled on their tracks, so
the benches read them on the extracted netlist too.

![constant_gm_bias floorplan](images/constant_gm_bias.png)

In `make all` at e77dddb the cell claimed 7760 um2, 65% of the detector's
12 000 um2, with 971 fF of extracted wiring capacitance. The 1:4 pair's
dummies that sit between MN1's source and MN2's source are devices from r to
VSS with their gates on VSS, so the netlist written from the sizing file
carries them too.

### 3.2 Sign-off

signoff/droop_detector.toml lists the cell with its layout and judges three
benches on the extracted netlist at every corner. The bias bench prints the
smaller drain-source voltage of the two natives for the own row
bias_saturation (at least 75 mV, the largest VDSAT of the natives over the
corners from the gm/ID tables), the current of an MN1 copy on vbn from 0.9 V to
1.2 V for the stretch row bias_line, and r_kohm of a body of the bias
resistor's size. The start-up bench ramps VIN in 1 us and in 100 us and prints
ok for the own row bias_startup. The loop bench injects a unit AC current at f
and then at vcas and forms the return ratio of the cascode gate loop from the
four transimpedances, so it never opens the loop. It prints phase_deg for the
own row bias_loop_phase (at least 45 degrees) and crossover_hz. DRC, LVS and
extraction pass. The worst figures of `make all` at e77dddb on the extracted
netlist are listed below.

| Row | Figure | Worst | Where |
|---|---|---|---|
| bias_saturation | native drain-source voltage | 125.9 mV (limit 75) | ff_hot, 1.2 V |
| bias_startup | ok, and the latest settling | 1 at all 14 points, 42.3 us (limit 50) | ss_hot, 0.9 V |
| bias_loop_phase | phase margin, crossover | 74.6 deg (limit 45), 448 kHz | ss_cold, 1.2 V |
| bias_line (stretch) | current change from 0.9 V to 1.2 V | 20.8% (limit 5) | tt_cold |

The fault native_cascode_shorted_saturation, a wide switch across each native
in both the schematic and the layout, failed bias_saturation in the same run
(0.17 mV to 62.7 mV). The start-up leaves 7.7 us of the 50 us limit, so it is
the row to watch when the layout changes. The resistor body measured 86.6,
95.4 and 109.2 kOhm at -40 C, 27 C and 125 C (tt_cold, tt and tt_hot). The MN1
copy carried 0.383 uA at ss_cold and 0.9 V and 0.559 uA at ff_hot and 1.2 V, a
spread of 1.46 times, against the 1.55 times of the sizing report, which takes
MN1's own current on the schematic. A scratch run of the bias bench on the
schematic, recorded in commit a8c6e7d and not a make target, gave copy
currents within 0.5% of the extracted ones at 0.9 V at every corner.

### 3.3 Probes

`make bias-probe` runs benches/probes/bias_op.sp on the schematic at every
corner and supply and prints each native's VDS, VDSAT and their difference,
the resistor branch's current and the start-up leg's current after start-up,
which read from @m parameters that the extracted netlist does not keep. Its
figures at three corners, from `make bias-probe` at e77dddb, are listed below.

| Corner | VIN (V) | Branch (uA) | vbn (mV) | Smaller native VDS (mV) | VDS - VDSAT (mV) | Start-up leg (nA) |
|---|---|---|---|---|---|---|
| ss_cold | 0.9 | 0.407 | 508.3 | 188.8 | 144.7 | 1.8 |
| ss_cold | 1.2 | 0.442 | 514.1 | 380.4 | 337.8 | 10.9 |
| tt | 0.9 | 0.489 | 447.1 | 288.6 | 233.1 | 5.3 |
| tt | 1.2 | 0.493 | 447.7 | 285.7 | 230.1 | 17.1 |
| ff_hot | 0.9 | 0.535 | 363.6 | 154.4 | 80.2 | 10.6 |
| ff_hot | 1.2 | 0.540 | 364.4 | 152.9 | 78.6 | 24.0 |

Over all 14 points the least margin of VDS over VDSAT is 78.6 mV and the
largest start-up leg current 24.0 nA, both at ff_hot and 1.2 V, against the
50 nA of the plan. The hand current of the beta multiplier in weak inversion,
n UT ln 4 / R, is 0.468 uA with n from the peak gm/ID of the table of
nfet_01v8_lvt at L = 2 um at tt and R = 95.4 kOhm, 5.1% under the 0.493 uA
branch current at tt and 1.2 V. tests/test_bias_probe.py holds the two within
30%.

`make bias-loop-probe` opens a copy of the cell's schematic at the follower's
gate and runs Tian's double injection at every corner and supply, beside the
loop bench on the same schematic. In `make bias-loop-probe` at e77dddb the two
agreed within 0.3 degrees of phase margin and 0.55% of crossover at every
point, and the bench's least margin on the schematic was 87.4 degrees
(ss_cold, 1.2 V), against 74.6 degrees on the extracted netlist.
tests/test_bias_loop.py compares both methods at tt and 1.2 V.

## 4 Comparator

The cell droop_comparator is an nfet_01v8_lvt pair with a pfet_01v8_lvt mirror
load, a PMOS common-source second stage over a native-cascoded NMOS tail, and
two inverters that drive DROOP. VREG enters on the load's diode side, so DROOP
rises as VREG falls. Each tail is a base device on vbn and a 1:2:4 row of
units, each unit behind a series NMOS switch on its trim bit. The sizing
code's delay decks draw the comparator from the same netlist code, with ideal
sources for vbn and vcas.

### 4.1 Benches on the Schematic

The detector's benches each run the whole detector netlist. The startup bench
ramps VIN in 1 us and in 100 us with VREG at 0.8 V, checks the settled VIN
current against the operating point solved with nodesets in the conducting
state, then steps VREG to 0.7 V and checks that DROOP follows. The quiescent
bench takes the larger VIN current of the two output states. The trip bench
finds the trip point by 14 halvings of 0.70 V to 0.80 V on operating points and
interpolates, and the offset rows run it over 40 mismatch samples. The delay
bench measures its own trip point first, then steps VREG from 875 mV to 50 mV
below it and back to 50 mV above, with 100 ps edges and 100 fF on DROOP. The
table below gives the worst figures of `make all` at e77dddb on the schematic,
beside those of the sizing report (section 2.2), which count 5 fF of wiring on
four nodes that the schematic does not have.

| Row | Schematic, worst | Where | Sizing report | Limit |
|---|---|---|---|---|
| quiescent_current | 17.87 uA | ff_hot, 1.2 V, codes 7 and 7 | 18.31 uA | at most 20 uA |
| delay_droop | 9.77 ns | ss_cold, 0.9 V, codes 0 and 7 | 10.08 ns | at most 10 ns |
| delay_release | 9.20 ns | ff_hot, 1.2 V, codes 0 and 0 | 11.28 ns (ss_cold, 0.9 V) | at most 10 ns |
| offset_3sigma | -13.46 mV | tt_hot, 0.9 V, 40 samples | 14.3 mV (ff_hot, 0.9 V) | within 15 mV |
| offset_3sigma_nominal | -11.94 mV | tt, 1.2 V, 40 samples | | within 15 mV |
| startup | ok = 1, settled by 17.9 us | tt_hot, 0.9 V | | ok = 1 |

Outside the locked corners the quiescent current misses 20 uA at ss_hot with
the resistors and capacitors at their low corner, the release delay misses
10 ns at ff_hot and 1.2 V with them at their high corner (codes 0 and 0), and
at sf, -40 C and 0.9 V the droop delay, the DC rejection and the offset miss
their rows. Each stands in signoff/pending.

Every figure lies within 30% of the sizing report's. The release edge differs
most (18% faster on the schematic) because the 5 fF on the second-stage output
slows the tail's discharge there, and the worst release moves from ss_cold to
ff_hot without it. The delay margins of 0.23 ns and 0.80 ns will not survive
extraction unless the comparator's wiring stays under the sizing budget (the
Droop Detector Design Review Cases, case R14). The input pair kept at least
6.26 UT across both devices at the trip point (ss_cold, 0.9 V, the least of 40
samples), above the sizing code's 4 UT. Each row stays in signoff/pending until
the detector's layout is drawn, because signoff judges the locked rows on the
extracted netlist.

### 4.2 Trims

The trim bench sets every code of one tail with the other at 4, in three input
states (DROOP high, DROOP low, both tails off), and takes each tail's current
from differences of the VIN current, on the assumption that the bias cell, the
inverters and the other tail draw the same current in the states compared. In
`make all` at e77dddb every code step raised its tail's current at every
corner and supply (worst DNL -0.0036 LSB, ff_cold, 0.9 V), and in all 40
mismatch samples at tt at both supplies (worst DNL 0.27 LSB). The currents at
tt and 1.2 V in the same run are listed below.

| Tail | Code 0 (uA) | Code 4 (uA) | Code 7 (uA) | Step (uA) |
|---|---|---|---|---|
| first | 10.43 | 11.09 | 11.59 | 0.166 |
| second | 3.005 | 3.206 | 3.357 | 0.050 |

One step is about 1.5% of the tail at code 4, and codes 0 to 7 span about -6%
to +4.5%. At ff_hot the second tail reads 2.14 uA to 2.33 uA at code 4,
against 3.34 uA to 3.61 uA at the other hot corners, which points at the
bench's assumption there rather than at the circuit, and is not yet explained.
A scratch comparison recorded in commit 1e1a235, not a make target, read the
first tail within 0.1% and the second 2% low against the devices' own drain
currents at tt and 1.2 V.

A scratch sweep of the trip point, recorded in commit 1e1a235 and not
committed, moved it by 50 uV to 60 uV a code at tt and by up to about 230 uV a
code at ff_hot and 1.2 V, less than 1 mV over the whole range of either trim.
The trims therefore cannot null the offset (the Droop Detector Design Review
Cases, case R7). They trade delay against current. The committed trim bench
does not print the shift, because the search at 16 codes cost minutes a run
under signoff.

### 4.3 Supply Rejection

Two benches measure how far the trip point moves with VIN. rejection_ac holds
the comparator at its trip point with a DC servo on VREG, whose error
DROOP - VIN/2 reaches VREG through 1 GH into 1 Ohm, so the loop is closed in
the operating point and open at every frequency a figure is taken at. It then
takes the gain from VIN and the gain from VREG, both to DROOP - VIN/2, at 10 Hz
and 10 MHz, and prints their ratio in dB. The servo's loop gain is taken by a
voltage injection between the servo and VREG, and no figure is printed unless
DROOP lies within 1 mV of VIN/2, VREG lies inside 0.70 V to 0.80 V, the bias
loop conducts, the servo's loop is negative feedback, and its phase margin is
45 degrees or more. On the detector it was 90 degrees at every corner.
rejection_step finds the trip point with the shared 14-halving search at VIN of
0.9 V, 1.0 V, 1.1 V and 1.2 V and prints the largest shift over its VIN change
among the six pairs, with a shift under the search's 6.1 uV resolution counted
as that resolution. It also searches 0.90 V and 0.91 V again in a 4 mV window
about the 0.9 V trip point and prints the signed secant between them.

The worst figures on the schematic are listed below, from
`signoff run signoff/droop_detector.toml` at the commit that added the
benches.

| Row | Worst | Where | Limit |
|---|---|---|---|
| rejection_dc_ac | -42.06 dB | ff_hot, 0.9 V | at most -30 dB |
| rejection_dc_step | -42.87 dB (0.72 mV over 0.1 V) | ff_hot | at most -30 dB |
| rejection_10mhz (stretch) | -35.18 dB | ss_cold, 0.9 V | at most -20 dB |

The trip point rises with VIN at every corner. The two methods are compared at
ss_cold and 0.9 V by `make rejection-cross`, which asks for the same sign and
1 dB or less between the .ac slope and the secant. They were 0.0040 and 0.0036,
0.94 dB apart, because the slope itself falls by a fifth between 0.90 V and
0.91 V at that corner (0.0045 at 0.895 V and 0.0032 at 0.91 V in servo
operating points run by hand from the bench's deck, not a make target). The
margin to 1 dB is therefore thin, and a design whose slope bends more sharply
near 0.9 V can fail the comparison without either bench being wrong.

The shorted-cascode fault joins drain and source of both bias natives. On the
schematic it leaves the stepped rejection met at -43.31 dB (ff_hot), against
-42.87 dB without it, because both tails mirror the same bias and the trip
point is set by current and width ratios. Its entry on rejection_dc_step
therefore cannot catch the patch, and stands in signoff/pending with that
figure. The entry native_cascode_shorted_saturation catches the same patch on
bias_saturation.

### 4.4 False Trips Under the Aggressor

The aggressor bench places 16 sky130_fd_sc_hd__inv_4 cells, from the kit's
standard-cell netlist, on the detector's own vin and vss, each loaded with
20 fF and driven by a 100 MHz square wave with 50 ps edges that swings between
the board's rails through 1 Ohm. The local rails reach the board's supply and
ground through 1 nH and 1 Ohm each, with 20 pF between them for the
surrounding grid, so the drivers' gate charge returns through the package. The
local ground is the simulator's node 0 and the board's ground a node of its
own, to which VREG and VREF_DROOP are referred, so that the trim pins sit on
the local rails. The bench finds the trip point with the shared search while
the aggressor rests, sets VREG 30 mV above it, and runs 300 ns from the
operating point. Every sample in the window from the first aggressor edge at
1 ns to 301 ns, both ends included, at which DROOP is above VIN/2 and was not
at the sample before counts one toggle.

The figures on the schematic below are from
`signoff sim signoff/droop_detector.toml aggressor --schematic` at 9a51407, the
same deck and corners as the signoff run. The false_trip row counted no toggle
at any corner or supply.

| Corner | VIN (V) | Toggles | vin - vss (mV pp) | vss against board (mV pp) |
|---|---|---|---|---|
| tt | 0.9 | 0 | 2.6 | 181.6 |
| tt | 1.2 | 0 | 25.5 | 265.8 |
| tt_cold | 0.9 | 0 | 1.4 | 178.8 |
| tt_cold | 1.2 | 0 | 17.4 | 254.8 |
| tt_hot | 0.9 | 0 | 13.1 | 201.4 |
| tt_hot | 1.2 | 0 | 30.0 | 308.9 |
| ss_cold | 0.9 | 0 | 0.9 | 177.4 |
| ss_cold | 1.2 | 0 | 7.7 | 249.5 |
| ss_hot | 0.9 | 0 | 5.6 | 192.0 |
| ss_hot | 1.2 | 0 | 27.5 | 287.9 |
| ff_cold | 0.9 | 0 | 2.0 | 177.0 |
| ff_cold | 1.2 | 0 | 24.6 | 263.9 |
| ff_hot | 0.9 | 0 | 17.9 | 210.0 |
| ff_hot | 1.2 | 0 | 31.3 | 333.9 |

The whole local grid moves against
the board's ground by up to 334 mV, while the detector's own supply moves by
31 mV at most, and VREG and VREF_DROOP move together against the local rails,
so the pair sees the bounce mostly as common mode.

`make aggressor-margin` halves VREG's margin above the trip point between
0 mV, taken as toggling, and 30 mV, which must be clean, at tt and ff_hot at
1.2 V with both trims at 4 and at 7, and prints the smallest clean margin. It
runs on any netlist of droop_detector (MARGIN_NETLIST), so the redesign and the
extracted netlist can be compared with the schematic. Its corners are written
by the project's own corner lines, which put the trip point at ff_hot 0.09 mV
above signoff's. With 8 halvings (MARGIN_STEPS=8, a step of 0.117 mV) at
99abd0d the results on the schematic were as below.

| Corner, VIN | Codes | Trip point (mV) | Smallest clean margin (mV) |
|---|---|---|---|
| tt, 1.2 V | 4 and 4 | 749.679 | 0.117 |
| tt, 1.2 V | 7 and 7 | 749.661 | 0.117 |
| ff_hot, 1.2 V | 4 and 4 | 750.553 | 0.234 |
| ff_hot, 1.2 V | 7 and 7 | 750.471 | 0.234 |

At tt the first step was already clean, so the margin there is 0.117 mV or
less. The 30 mV of the row is therefore more than a hundred times the margin
the aggressor needs on the schematic. The probe's search is compared with a
stand-in whose DROOP pulses only while VREG lies less than a set margin above
its trip point, and finds that margin within one step (tests/test_aggressor.py).
