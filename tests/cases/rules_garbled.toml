[rule."Gat.a"]
value = 0.13
unit = "um"
section = "5.8 GatPoly"
deck = "feol/5_8_gatpoly.drc"
about = "min GatPoly width"

[rule."Gat.b"]
value = 0.18x
unit = "um"
section = "5.8 GatPoly"
deck = "feol/5_8_gatpoly.drc"
about = "min GatPoly space or notch"
