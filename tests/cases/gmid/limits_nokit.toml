# hand-made limits file whose corner names a process the kit does not have
[[corner]]
name    = "tt"
process = "tt"
temp    = 27

[[corner]]
name    = "nokit_hot"
process = "nokit"
temp    = 125
