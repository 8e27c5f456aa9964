* MiM decap tile density testbench
* ---------------------------------------------------------------------------
* decap.sp   Tile capacitance over its footprint at 1 MHz
* ---------------------------------------------------------------------------

* tile biased at vdd with 1 V of AC on its top plate
Vtop  top  0  dc {vdd} ac 1
Xdut  top  0  mim_decap_w8p0_l8p0

.control
ac lin 1 1meg 1meg

* footprint is the tile's pitch square, 8.84 um by 8.84 um
let footprint_um2  = 78.1456
let cap_ff         = mag(i(Vtop)) / (2 * pi * 1e6) * 1e15
let density_ff_um2 = cap_ff / footprint_um2
print cap_ff density_ff_um2
.endc
.end
