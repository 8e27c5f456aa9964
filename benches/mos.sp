* multi-finger mos drive testbench
* ---------------------------------------------------------------------------
* mos.sp   Extracted drain current over the kit device's
* ---------------------------------------------------------------------------

* cell under test and its kit device, gate and drain at vdd
Vg    g    0  {vdd}
Vd    d    0  {vdd}
Vdk   dk   0  {vdd}
Xdut  d  g 0 0  mos_nlvt_w1p0_l1p0_f4_d1
Xkit  dk g 0 0  sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=4

.control
op
let id_cell = -i(Vd) * 1e6
let id_kit  = -i(Vdk) * 1e6
let drive_ratio = id_cell / id_kit
echo "id_cell_ua = $&id_cell"
print drive_ratio
.endc
.end
