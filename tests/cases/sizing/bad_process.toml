# hand-made limits whose tt corner names a process the kit lacks
[[corner]]
name    = "tt"
process = "nokit"
temp    = 27
