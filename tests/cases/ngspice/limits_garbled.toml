# hand-made limits file cut inside a corner table
[[corner]]
name    = "tt
