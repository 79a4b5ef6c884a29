.SUBCKT char_nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 n0 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.56u l=0.17u
MP1 Y B VDD VDD sg13_lv_pmos w=1.56u l=0.17u
.ENDS
