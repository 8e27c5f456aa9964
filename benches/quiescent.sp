* droop detector quiescent current testbench
* ---------------------------------------------------------------------------
* quiescent.sp   VIN current with DROOP released and asserted
* ---------------------------------------------------------------------------

Vin   vin   0  {vdd}
Vreg  vreg  0  0.85
Vref  vref  0  0.75
Cload droop 0  100f

* trim codes
Vcode1 code1  0  {trim1}
Vcode2 code2  0  {trim2}
.include $ROOT/benches/lib/trim.sp

Xdut  vin 0 vreg vref droop tail1_trim0 tail1_trim1 tail1_trim2
+     tail2_trim0 tail2_trim1 tail2_trim2 droop_detector
.nodeset v(xdut.vbn)=0.45 v(xdut.vcas)=0.2 v(xdut.xbias.r)=0.05

.control
set num_threads=1

* released, VREG at 0.85 V
op
let released_ua = -i(Vin) * 1e6
let droop_released = v(droop) / v(vin)
echo "released_ua = $&released_ua"
echo "droop_released = $&droop_released"
set released = "$&released_ua"
set droop_low = "$&droop_released"

* asserted, VREG at 0.65 V
alter Vreg dc = 0.65
op
let asserted_ua = -i(Vin) * 1e6
let droop_asserted = v(droop) / v(vin)
echo "asserted_ua = $&asserted_ua"
echo "droop_asserted = $&droop_asserted"

* The figure is left out unless both states were reached and VIN sources current in
* each, so that the row fails rather than reading a wrong state.
let released_ua = $released
let droop_released = $droop_low
let iq_ua = released_ua
if asserted_ua gt released_ua
  let iq_ua = asserted_ua
end
let valid = (droop_released lt 0.5) & (droop_asserted gt 0.5) & (released_ua gt 0) & (asserted_ua gt 0)
if valid
  echo "iq_ua = $&iq_ua"
else
  echo "quiescent: no figure, DROOP did not take both states or VIN sourced no current"
end
.endc
.end
