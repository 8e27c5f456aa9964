# hand-made limits whose tt corner names an unknown resistor setting
[[corner]]
name    = "tt"
process = "tt"
temp    = 27
res     = "nokit"
