# hand-made limits file whose corner spells the nominal resistor setting typ
[[corner]]
name    = "tt"
process = "tt"
temp    = 27
res     = "typ"
