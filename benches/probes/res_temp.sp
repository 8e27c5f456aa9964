* xhigh_po body resistance against temperature
* ---------------------------------------------------------------------------
* res_temp.sp   Kit xhigh_po resistance at one temperature
* ---------------------------------------------------------------------------
* make res-temp fills in the model path and the temperature.

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp @TEMP@

V1  a  0  0.1
X1  a  0  0  sky130_fd_pr__res_xhigh_po_0p35 l=10

.control
set num_threads=1
op
let r_kohm = 0.1 / (-i(V1)) / 1000
echo "temp_c = @TEMP@"
print r_kohm
.endc
.end
