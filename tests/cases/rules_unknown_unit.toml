[rule."Gat.b"]
value = 0.18
unit = "mm"
section = "5.8 GatPoly"
deck = "feol/5_8_gatpoly.drc"
about = "min GatPoly space or notch"
