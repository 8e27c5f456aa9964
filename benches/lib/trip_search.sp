* ---------------------------------------------------------------------------
* trip_search.sp   Trip point by 14 halvings of VREG
* ---------------------------------------------------------------------------
* Included in a bench's control section, once for each search. The bench sets
* the window in the variables search_low and search_high (V), DROOP being high
* at the low end, names its VREG source Vreg, its supply vin and its output
* droop, and takes its nodesets from benches/lib/trip_start.sp. The search
* leaves trip_found (1 or 0) and trip_v (V) in the constant plot, and Vreg at
* its last halving.
*
* The search resets the circuit once, which drops every earlier alter, so VIN
* and the other levels must be set through parameters, by alterparam and reset
* before the search.

* search state, kept in the constant plot so that every operating point sees it
setplot const
let search_lo = $search_low
let search_hi = $search_high
let search_mid = 0
let search_droop_lo = 0
let search_droop_hi = 0
let search_off = 0
let search_bracket = 0
let trip_found = 0
let trip_v = 0

* The conducting loop holds tens of millivolts on the bias resistor, its off
* state well under 1 mV.
alter Vreg dc = search_lo
op
let search_droop_lo = v(droop)
let search_bracket = v(droop) gt (v(vin) / 2)
let search_off = search_off + (v(xdut.xbias.r) lt 0.01)

* later points start from this one's bias nodes
let search_vbn = v(xdut.vbn)
let search_vcas = v(xdut.vcas)
let search_r = v(xdut.xbias.r)
alterparam start_vbn = $&search_vbn
alterparam start_vcas = $&search_vcas
alterparam start_r = $&search_r
reset

alter Vreg dc = search_hi
op
let search_droop_hi = v(droop)
let search_off = search_off + (v(xdut.xbias.r) lt 0.01)
let search_bracket = search_bracket & (v(droop) le (v(vin) / 2)) & (search_off eq 0)

* 14 halvings of the bracket
if search_bracket
  repeat 14
    let search_mid = (search_lo + search_hi) / 2
    alter Vreg dc = search_mid
    op
    let search_off = search_off + (v(xdut.xbias.r) lt 0.01)
    if v(droop) gt (v(vin) / 2)
      let search_lo = search_mid
      let search_droop_lo = v(droop)
    else
      let search_hi = search_mid
      let search_droop_hi = v(droop)
    end
  end
end

* DROOP = VIN/2 between the bracketing points, only when the bracket held and
* the loop conducted at every point
if search_bracket & (search_off eq 0)
  let trip_found = 1
  let search_half = v(vin) / 2
  let search_part = (search_hi - search_lo) * (search_droop_lo - search_half)
  let trip_v = search_lo + search_part / (search_droop_lo - search_droop_hi)
end
