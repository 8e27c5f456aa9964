* ---------------------------------------------------------------------------
* trip_start.sp   Bias nodesets and iteration limit for the trip search
* ---------------------------------------------------------------------------
* The nodesets put the bias loop in its conducting state. The trip search moves
* them to the bias nodes of its first operating point, because from the fixed
* values the loop sends Newton into gmin stepping in most cold-corner samples,
* at five times the run time.

.param start_vbn  = 0.45
.param start_vcas = 0.2
.param start_r    = 0.05
.nodeset v(xdut.vbn)={start_vbn} v(xdut.vcas)={start_vcas} v(xdut.xbias.r)={start_r}

* Newton takes 150 to 200 iterations from the fixed nodesets at tt. Past the
* default limit of 100, ngspice falls back to gmin stepping at three times the
* run time, and near the trip point its transient fallback can then find the
* bias loop off (seen at ss_cold and 0.9 V).
.option itl1=1000
