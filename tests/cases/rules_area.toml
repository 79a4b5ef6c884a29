[rule."Act.d"]
value = 0.122
unit = "um2"
section = "5.5 Activ"
deck = "sg13g2_maximal.drc"
about = "min Activ area"
