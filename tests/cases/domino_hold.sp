* DOM_N_F_AN2_X1 with A falling h after CLK falls, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/DOM_N_F_AN2_X1.spice
.temp 25
.param h=0

Vvdd vdd 0 1.2
Vvss vss 0 0
* 15 ps edges as in the manual's bench; CLK's 50% fall at 2.0075 ns and its next 50% rise at 4.0075 ns
Vclk clk 0 PWL(0 0 0.5n 0 0.515n 1.2 2n 1.2 2.015n 0 4n 0 4.015n 1.2)
Va a 0 PWL(0 1.2 {2n + h} 1.2 {2.015n + h} 0)
Vb b 0 1.2
Xdut a b clk y vdd vss DOM_N_F_AN2_X1
Cload y 0 0.012p

.tran 1p 5.5n

* Y just before the CLK fall, where the function gives A and no longer 1 once A has fallen
.meas tran before find v(y) at=1.99n
.meas tran next max v(y) from=4.3n to=5.5n
.end
