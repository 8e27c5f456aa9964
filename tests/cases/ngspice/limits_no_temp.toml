# hand-made limits file whose corner gives no temperature
[[corner]]
name    = "tt"
process = "tt"
