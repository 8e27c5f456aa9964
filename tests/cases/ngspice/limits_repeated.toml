# hand-made limits file that names one corner twice
[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[corner]]
name    = "tt"
process = "tt"
temp    = 125
