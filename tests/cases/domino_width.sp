* DOM_N_F_AN2_X1 next evaluation after a CLK low phase of width w, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/DOM_N_F_AN2_X1.spice
.temp 25
.param w=0.5n

Vvdd vdd 0 1.2
Vvss vss 0 0
* 0.18 ns between 20% and 80% is rail to rail in 0.3 ns; the clock is high 2 ns, then low w between 50% points
Vclk clk 0 PULSE(0 1.2 0.5n 0.3n 0.3n {2n - 0.3n} {2n + w})

* copy 1 drops A with its 50% point on the CLK fall, copy 2 keeps A and B high
Va1 a1 0 PWL(0 1.2 2.5n 1.2 2.8n 0)
Vhigh high 0 1.2
Xone a1 high clk y1 vdd vss DOM_N_F_AN2_X1
Xtwo high high clk y2 vdd vss DOM_N_F_AN2_X1
Cone y1 0 0.03p
Ctwo y2 0 0.03p

.tran 1p {5.5n + w}

.meas tran relaxed trig v(clk) val=0.6 rise=1 targ v(y2) val=0.6 rise=1
.meas tran delayed trig v(clk) val=0.6 rise=2 targ v(y2) val=0.6 rise=2
* copy 1 is wrong where Y is still up 0.5 ns into the second evaluation, which starts at 2.65 ns + w
.meas tran wrong max v(y1) from={3.15n + w} to={4.6n + w}
.end
