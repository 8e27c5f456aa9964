# hand-made limits with no tt corner
[[corner]]
name    = "ss_cold"
process = "ss"
temp    = -40
res     = "high"
