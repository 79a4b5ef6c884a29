.SUBCKT INV_MISSING_PORT Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 Y VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y VSS VDD VDD sg13_lv_pmos w=1.56u l=0.17u
.ENDS
