[rule."Gat.b"]
value = 0.18
unit = "um"
deck = "feol/5_8_gatpoly.drc"
about = "min GatPoly space or notch"
