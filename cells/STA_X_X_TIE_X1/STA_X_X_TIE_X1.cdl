.SUBCKT STA_X_X_TIE_X1 HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MPH HI LO VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNL LO HI VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MND LO LO VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
.ENDS
