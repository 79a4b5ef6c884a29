[rule."M1.k"]
value = 100
unit = "percent"
section = "5.16 Metal1"
deck = "density.drc"
about = "max Metal1 density"
