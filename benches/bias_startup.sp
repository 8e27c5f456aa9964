* constant-gm bias start-up testbench
* ---------------------------------------------------------------------------
* bias_startup.sp   Settled VIN current after a 1 us and a 100 us ramp
* ---------------------------------------------------------------------------

* the ramp's DC value is the operating point's supply; the transient starts at 0 V
.param ramp = 1u
Vin   vin  0  DC {vdd} PWL(0 0 {ramp} {vdd})
Xdut  vin  0  vbn vcas constant_gm_bias
.nodeset v(vbn)=0.45 v(vcas)=0.2 v(xdut.r)=0.05

.control
set num_threads=1

* current of the conducting state
op
let i_op = -i(Vin)
echo "op_ua = $&i_op"
set i_op_value = "$&i_op"

* fast ramp, then 60 us at the supply
tran 5n 61u
let i_vin = -i(Vin)
let i_end = i_vin[length(i_vin) - 1]
let off = abs(i_vin - i_end) - 0.05 * i_end
meas tran t_fast when off = 0 cross = last
let settle_fast_us = (t_fast - 1u) * 1e6
let final_fast_ua = i_end * 1e6
echo "settle_fast_us = $&settle_fast_us"
echo "final_fast_ua = $&final_fast_ua"
set settle_fast = "$&settle_fast_us"
set final_fast = "$&final_fast_ua"

* slow ramp
reset
alterparam ramp = 100u
reset
tran 50n 160u
let i_vin = -i(Vin)
let i_end = i_vin[length(i_vin) - 1]
let off = abs(i_vin - i_end) - 0.05 * i_end
meas tran t_slow when off = 0 cross = last
let settle_slow_us = (t_slow - 100u) * 1e6
let final_slow_ua = i_end * 1e6
echo "settle_slow_us = $&settle_slow_us"
echo "final_slow_ua = $&final_slow_ua"

* verdict over both ramps
let i_op_ua = $i_op_value * 1e6
let fast_ua = $final_fast
let fast_us = $settle_fast
let ok_fast = (fast_us <= 50) & (abs(fast_ua / i_op_ua - 1) <= 0.05)
let ok_slow = (settle_slow_us <= 50) & (abs(final_slow_ua / i_op_ua - 1) <= 0.05)
let ok = ok_fast & ok_slow
let settle_us = fast_us
if settle_slow_us > fast_us
  let settle_us = settle_slow_us
end
echo "settle_us = $&settle_us"
echo "ok = $&ok"
.endc
.end
