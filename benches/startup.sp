* droop detector start-up testbench
* ---------------------------------------------------------------------------
* startup.sp   Settled VIN current and output after two VIN ramps
* ---------------------------------------------------------------------------

* The ramp's DC value is the operating point's supply, and the transient starts at
* 0 V. VREG steps from 0.8 V to 0.7 V 61 us after the ramp's end, and the settled
* current is read 1 us before the step.
.param ramp = 1u
.param step = {ramp + 61u}
Vin   vin   0  DC {vdd} PWL(0 0 {ramp} {vdd})
Vreg  vreg  0  DC 0.8 PWL(0 0.8 {step} 0.8 {step + 1n} 0.7)
Vref  vref  0  0.75
Cload droop 0  100f

* trim codes, with the pins following VIN up its ramp
Vcode1 code1  0  {trim1}
Vcode2 code2  0  {trim2}
.include $ROOT/benches/lib/trim.sp

Xdut  vin 0 vreg vref droop tail1_trim0 tail1_trim1 tail1_trim2
+     tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
.nodeset v(xdut.vbn)=0.45 v(xdut.vcas)=0.2 v(xdut.xbias.r)=0.05

* Gear integration, because the trapezoidal rule leaves the supply current ringing
* from point to point for hundreds of microseconds after VREG's step.
.options method=gear

.control
set num_threads=1

* current of the conducting state, VREG at 0.8 V
op
let i_op = -i(Vin)
let op_ua = i_op * 1e6
echo "op_ua = $&op_ua"
set op_value = "$&op_ua"

* fast ramp; comparisons are written lt and gt, because < and > redirect a
* control line's output
tran 10n 67u
let i_vin = -i(Vin)
meas tran i_end find i_vin at = 61u
meas tran vin_end find v(vin) at = 61u
let off = abs(i_vin - i_end) - 0.05 * i_end
meas tran t_fast when off = 0 cross = last to = 61u
meas tran droop_max max v(droop) from = 51u to = 61u
meas tran droop_min min v(droop) from = 63u to = 67u
let settle_fast_us = (t_fast - 1u) * 1e6
let final_fast_ua = i_end * 1e6
let follow_fast = (droop_max lt vin_end / 2) & (droop_min gt vin_end / 2)
echo "settle_fast_us = $&settle_fast_us"
echo "final_fast_ua = $&final_fast_ua"
echo "follow_fast = $&follow_fast"
set settle_fast = "$&settle_fast_us"
set final_fast = "$&final_fast_ua"
set follow_fast = "$&follow_fast"

* slow ramp
reset
alterparam ramp = 100u
reset
tran 20n 166u
let i_vin = -i(Vin)
meas tran i_end find i_vin at = 160u
meas tran vin_end find v(vin) at = 160u
let off = abs(i_vin - i_end) - 0.05 * i_end
meas tran t_slow when off = 0 cross = last to = 160u
meas tran droop_max max v(droop) from = 150u to = 160u
meas tran droop_min min v(droop) from = 162u to = 166u
let settle_slow_us = (t_slow - 100u) * 1e6
let final_slow_ua = i_end * 1e6
let follow_slow = (droop_max lt vin_end / 2) & (droop_min gt vin_end / 2)
echo "settle_slow_us = $&settle_slow_us"
echo "final_slow_ua = $&final_slow_ua"
echo "follow_slow = $&follow_slow"

* verdict over both ramps
let op_ua = $op_value
let fast_ua = $final_fast
let fast_us = $settle_fast
let fast_follows = $follow_fast
let ok_fast = (fast_us le 50) & (abs(fast_ua / op_ua - 1) le 0.05) & fast_follows
let ok_slow = (settle_slow_us le 50) & (abs(final_slow_ua / op_ua - 1) le 0.05) & follow_slow
let ok = ok_fast & ok_slow
let settle_us = fast_us
if settle_slow_us gt fast_us
  let settle_us = settle_slow_us
end
echo "settle_us = $&settle_us"
echo "ok = $&ok"
.endc
.end
