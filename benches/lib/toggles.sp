* ---------------------------------------------------------------------------
* toggles.sp   DROOP toggles in the aggressor window
* ---------------------------------------------------------------------------
* Included in a bench's control section after its transient. The window runs
* 300 ns (30 aggressor periods) from the first aggressor edge at 1 ns, as
* benches/lib/aggressor.sp draws it, both ends included. Each sample at which
* DROOP is above VIN/2 inside the window and was not at the sample before counts
* one toggle, so a DROOP that is high at the window's first sample counts one.
* Leaves toggle_count in the transient's plot.

let window_start = 1n
let window_end = 301n
let inside = (time ge window_start) & (time le window_end)
let above = ((v(droop) - v(vin) / 2) gt 0) & inside
let toggle_last = length(time) - 1
let toggle_now = above[1,toggle_last]
let toggle_before = above[0,toggle_last - 1]
let toggle_count = floor(mean(toggle_now gt toggle_before) * toggle_last + 0.5)
