[rule."Cnt.n"]
value = 2.5
unit = "count"
section = "5.14 Cont"
deck = "feol/5_14_cont.drc"
about = "contacts in a row"
