* ratioed mirror row testbench
* ---------------------------------------------------------------------------
* mirror.sp   Output currents against the drawn ratios
* ---------------------------------------------------------------------------
* The reference (2 units) is diode-connected and fed 1 uA a unit; each output
* is held at the reference's drain voltage.

.param iunit = 1u
Vdd   vdd  0  {vdd}
Iref  vdd  ref {2 * iunit}
Vref  ref  d0 0
Vg    d0   g  0
E1    d1   0  d0 0 1
E2    d2   0  d0 0 1
E3    d3   0  d0 0 1
Xdut  g d0 d1 d2 d3 0 0  mirror_nlvt_w1p0_l1p0_r2x1x2x4_d2

.control
op
let i0 = i(Vref) * 1e6
let i1 = -i(E1) * 1e6
let i2 = -i(E2) * 1e6
let i3 = -i(E3) * 1e6
let e1 = 100 * ((i1 / i0) / (1 / 2) - 1)
let e2 = 100 * ((i2 / i0) / (2 / 2) - 1)
let e3 = 100 * ((i3 / i0) / (4 / 2) - 1)
let worst = e1
if abs(e2) > abs(worst)
  let worst = e2
end
if abs(e3) > abs(worst)
  let worst = e3
end
echo "i0_ua = $&i0"
echo "i1_ua = $&i1"
echo "i2_ua = $&i2"
echo "i3_ua = $&i3"
echo "ratio_error_pct = $&worst"
.endc
.end
