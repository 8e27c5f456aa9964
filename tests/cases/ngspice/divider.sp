* resistor divider
* ---------------------------------------------------------------------------
* divider.sp   Half of one volt across two equal resistors
* ---------------------------------------------------------------------------

V1 a 0 1
R1 a b 1k
R2 b 0 1k

.control
op
let half_mv = v(b) * 1000
echo "half_mv = $&half_mv"
.endc
.end
