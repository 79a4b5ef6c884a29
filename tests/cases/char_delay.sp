* STA_X_X_IN1_X2 A to Y, 0.08 ns slew into 0.012 pF, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/STA_X_X_IN1_X2.spice
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
* 20% to 80% in 0.08 ns is rail to rail in 0.133333 ns
Va a 0 PWL(0 0 0.5n 0 0.633333n 1.2 2.5n 1.2 2.633333n 0)
Xdut a y vdd vss STA_X_X_IN1_X2
Cload y 0 0.012p

.tran 0.2p 4.5n 0 0.2p

.meas tran a_rise when v(a)=0.6 rise=1
.meas tran a_fall when v(a)=0.6 fall=1
.meas tran y_fall when v(y)=0.6 fall=1
.meas tran y_rise when v(y)=0.6 rise=1
.meas tran y_fall_high when v(y)=0.96 fall=1
.meas tran y_fall_low when v(y)=0.24 fall=1
.meas tran y_rise_low when v(y)=0.24 rise=1
.meas tran y_rise_high when v(y)=0.96 rise=1
.end
