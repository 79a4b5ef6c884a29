* STA_X_X_IN1_X2 supply energy over one cycle of A, 0.4 ns slew into 0.03 pF, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/STA_X_X_IN1_X2.spice
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
* 20% to 80% in 0.4 ns is rail to rail in 0.666667 ns
Va a 0 PWL(0 0 0.5n 0 1.166667n 1.2 4n 1.2 4.666667n 0)
Xdut a y vdd vss STA_X_X_IN1_X2
Cload y 0 0.03p

.tran 1p 8n 0 1p

.meas tran supply_charge integ i(vvdd) from=0 to=8n
.end
