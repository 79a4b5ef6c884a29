[rule."Gat.b"]
value = 0.182
unit = "um"
section = "5.8 GatPoly"
deck = "feol/5_8_gatpoly.drc"
about = "min GatPoly space or notch"
