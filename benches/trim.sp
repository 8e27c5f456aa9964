* droop detector trim testbench
* ---------------------------------------------------------------------------
* trim.sp   Tail current of every trim code, monotonicity and DNL
* ---------------------------------------------------------------------------

* Each code and state is one point of a sweep of an index n: the state is
* n / 8 (0 DROOP high, 1 DROOP low, 2 tails off) and the selected tail's code
* n mod 8, while the other tail holds the corner's code.
.func outer(n) {floor((n + 0.5) / 8)}
.func inner(n) {floor(n + 0.5) - 8 * floor((n + 0.5) / 8)}

* A code step is about 0.3% of the VIN current, so the relative tolerance is
* tightened to resolve a step of a few nA.
.options reltol=1e-5

* index, selected tail and supply
Vpoint point        0  0
Vsel   sel          0  0
Vin    vin          0  {vdd}

* codes of each point, and the trim pins at VIN levels
Bcode1 code1        0  V = abs(v(sel) - 1) < 0.5 ? inner(v(point)) : {trim1}
Bcode2 code2        0  V = abs(v(sel) - 2) < 0.5 ? inner(v(point)) : {trim2}
.include $ROOT/benches/lib/trim.sp

* inputs of each state
Breg   vreg         0  V = outer(v(point)) < 0.5 ? 0.70 : outer(v(point)) < 1.5 ? 0.75 : 0.05
Bref   vref_droop   0  V = outer(v(point)) < 0.5 ? 0.75 : outer(v(point)) < 1.5 ? 0.70 : 0

* cell under test, with nodesets in the bias loop's conducting state
Xdut   vin 0 vreg vref_droop droop tail1_trim0 tail1_trim1 tail1_trim2
+      tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
Cload  droop 0 100f
.nodeset v(xdut.vbn)=0.45 v(xdut.vcas)=0.2 v(xdut.xbias.r)=0.05

.control
set num_threads=1

* Tail currents are read as VIN current at the ports, so that the same deck
* serves the schematic and an extracted netlist. Two output states are held at
* 50 mV overdrive, with the inputs swapped between them so that the pair's
* common source, and with it the first tail's drain, sits at nearly the same
* level in both:
*   DROOP high  VREG 0.70 V, VREF_DROOP 0.75 V: x is low, the second stage
*               conducts exactly its tail's current
*   DROOP low   VREG 0.75 V, VREF_DROOP 0.70 V: x is high, the second stage's
*               PMOS is off and its tail carries only that device's leakage
*   tails off   VREG 50 mV, VREF_DROOP 0 V: the pair is off, DROOP stays low
* The first tail is the DROOP-low current less the tails-off current, and the
* second tail the DROOP-high current less the DROOP-low current at its code.
* The assumption is that the bias cell, the inverters and the other tail draw
* the same current in the states compared. A schematic run at tt and 1.2 V
* gave the second tail 2% low against its devices' own drain current, and the
* first tail within 0.1%, a constant error that cancels in every code step.

* Monotonic needs every step of both tails to rise. DNL is the step over the
* tail's mean step (code 0 to 7), less one, so a positive figure is a step
* larger than the mean and -1 a step of no current; the figure is the worst of
* both tails with its sign, the earlier one's on a tie. A tail whose code 7
* does not exceed code 0 has no mean step and is given -1.
set states_ok = 1
set monotonic = 1
set dnl_lsb = 0
set current_list = ( )

* every code of one tail with the other at its corner code, DROOP high and
* low, and for the first tail also with the tails off
foreach tail 1 2
  set states = 2
  if $tail eq 1
    set states = 3
  end
  alter Vsel dc = $tail
  let last = 8 * $states - 1
  dc Vpoint 0 $&last 1
  let ua = -i(Vin) * 1e6
  let droop = v(droop)
  let vdd = v(vin)[0]
  let ok = $states_ok & (length(ua) eq 8 * $states)
  let current = vector(8)
  let k = 0
  repeat 8
    let ok = ok & (droop[k] gt 0.9 * vdd) & (droop[k + 8] lt 0.1 * vdd)
    if $tail eq 1
      let ok = ok & (droop[k + 16] lt 0.1 * vdd)
      let current[k] = ua[k + 8] - ua[k + 16]
    else
      let current[k] = ua[k] - ua[k + 8]
    end
    let k = k + 1
  end
  set states_ok = "$&ok"
  if ok
    let rise = current[1, 7] - current[0, 6]
    let rising = $monotonic & (vecmin(rise) gt 0)
    set monotonic = "$&rising"
    let mean = (current[7] - current[0]) / 7
    let worst = $dnl_lsb
    let k = 0
    repeat 7
      let dnl = -1
      if mean gt 0
        let dnl = rise[k] / mean - 1
      end
      if abs(dnl) gt abs(worst)
        let worst = dnl
      end
      let k = k + 1
    end
    set dnl_lsb = "$&worst"
    let k = 0
    repeat 8
      let value = current[k]
      set current_list = ( $current_list "$&value" )
      let k = k + 1
    end
  end
end

* figures, only when every operating point held its intended state
if $states_ok
  echo "monotonic = $monotonic"
  echo "dnl_lsb = $dnl_lsb"
  let currents = vector(16)
  let k = 0
  foreach value $current_list
    let currents[k] = $value
    let k = k + 1
  end
  let k = 0
  foreach code 0 1 2 3 4 5 6 7
    let value = currents[k]
    echo "tail1_ua_$code = $&value"
    let k = k + 1
  end
  foreach code 0 1 2 3 4 5 6 7
    let value = currents[k]
    echo "tail2_ua_$code = $&value"
    let k = k + 1
  end
else
  echo "trim: DROOP left its intended state at 50 mV overdrive, so no current figures"
end
.endc
.end
