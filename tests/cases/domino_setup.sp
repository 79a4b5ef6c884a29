* DOM_N_F_AN2_X1 evaluation after A falls s before CLK rises, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/DOM_N_F_AN2_X1.spice
.temp 25
.param s=0 ramp=0.01667n

Vvdd vdd 0 1.2
Vvss vss 0 0
* a sharp clock, 10 ps between 20% and 80%, high from 0.5 ns to 2 ns and again from 5 ns
Vclk clk 0 PWL(0 0 0.5n 0 0.51667n 1.2 2n 1.2 2.01667n 0 5n 0 5.01667n 1.2)
* A's 50% point lies s before the clock's second 50% rise at 5.00833 ns
Va a 0 PWL(0 1.2 {5.00833n - s - ramp / 2} 1.2 {5.00833n - s + ramp / 2} 0)
Vb b 0 1.2
Xdut a b clk y vdd vss DOM_N_F_AN2_X1
Cload y 0 0.0005p

.tran 1p 6.5n

.meas tran wrong max v(y) from=5n to=6.5n
.meas tran droop min v(xdut.yb) from=5n to=6.5n
.end
