* header switch drive testbench
* ---------------------------------------------------------------------------
* switch.sp   Extracted segment current over the kit device's at 50 mV
* ---------------------------------------------------------------------------

* cell under test and its kit device, gate low, 50 mV from VIN to VREG
Vin   vin   0  {vdd}
Vg    g     0  0
Vreg  vreg  0  {vdd - 0.05}
Vregk vregk 0  {vdd - 0.05}
Xdut  vin vreg g  header_switch_w1p0_l0p35_f1
Xkit  vregk g vin vin  sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1

.control
op
let i_cell = i(Vreg) * 1e6
let i_kit  = i(Vregk) * 1e6
let drive_ratio = i_cell / i_kit
echo "i_cell_ua = $&i_cell"
echo "i_kit_ua = $&i_kit"
print drive_ratio
.endc
.end
