* Inverter with a source inside, which the net reader does not know
.subckt leakage_unread A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.56u l=0.17u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Vprobe Y sense 0
.ends leakage_unread
