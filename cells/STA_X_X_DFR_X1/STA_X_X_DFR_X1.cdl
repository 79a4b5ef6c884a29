.SUBCKT STA_X_X_DFR_X1 D CLK RN Q QN VDD VSS
*.PININFO D:I CLK:I RN:I Q:O QN:O VDD:B VSS:B
MPC1 cn CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPC2 cp cn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNC2 cp cn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNT1 D cn m1 VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1
MPT1 D cp m1 VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MPM1 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MPM2 m2 RN VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MNM1 m2 m1 mn VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MNM2 mn RN VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MPF1 m1 m2 mf VDD sg13_lv_pmos m=1 w=0.15u l=0.26u ng=1
MPF2 mf cn VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNF2 m1 m2 mg VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNF3 mg m2 mh VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNF1 mh cp VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNT2 m2 cp s1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPT2 m2 cn s1 VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MPS1 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MNS1 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MPG1 sf s2 VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.26u ng=1
MPG2 s1 RN VDD VDD sg13_lv_pmos m=1 w=0.45u l=0.13u ng=1
MPG3 s1 cp sf VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
MNG2 s1 s2 sg VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNG3 sg s2 sh VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNG1 sh cn si VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MNG4 si RN VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MPQ Q s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNQ Q s1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MPQN QN s2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNQN QN s2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
