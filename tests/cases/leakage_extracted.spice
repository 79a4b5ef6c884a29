* Extracted NAND2 with an inner net, a continued device line and wiring capacitors
.subckt leakage_nand2 A B Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.2964p pd=1.94u
+ w=1.56u l=0.17u pre_layout=0
X1 VDD B Y VDD sg13_lv_pmos w=1.56u l=0.17u pre_layout=0
X2 Y A mid VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X3 mid B VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
Cw0 A mid 5.5e-17
Cw1 Y vss 1.4e-16
.ends leakage_nand2
