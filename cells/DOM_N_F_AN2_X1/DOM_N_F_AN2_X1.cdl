.SUBCKT DOM_N_F_AN2_X1 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MP0 yb CLK VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.2u ng=1
MPX x CLK VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.26u ng=1
MNB yb B x VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MNA x A z VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MN0 z CLK VSS VSS sg13_lv_nmos m=1 w=0.85u l=0.13u ng=1
MPK yb Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.5u ng=1
MPI Y yb VDD VDD sg13_lv_pmos m=1 w=1.8u l=0.16u ng=2
MNI Y yb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
.ENDS
