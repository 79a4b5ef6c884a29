* STA_X_X_DFR_X1 CLK to QN with 300 fF and with 12 fF on Q, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $NETLIST
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
* RN clears both copies, D rises for the second CLK rise and falls for the third
Vrn rn 0 PWL(0 0 0.3n 0 0.35n 1.2)
Vclk clk 0 PULSE(0 1.2 1n 80p 80p 1.92n 4n)
Vd d 0 PWL(0 0 2.5n 0 2.58n 1.2 6.5n 1.2 6.58n 0)
Xheavy d clk rn q_heavy qn_heavy vdd vss STA_X_X_DFR_X1
Xlight d clk rn q_light qn_light vdd vss STA_X_X_DFR_X1
Cq_heavy q_heavy 0 300f
Cqn_heavy qn_heavy 0 12f
Cq_light q_light 0 12f
Cqn_light qn_light 0 12f

.control
tran 1p 12n
meas tran heavy_fall trig v(clk) val=0.6 rise=2 targ v(qn_heavy) val=0.6 fall=1
meas tran light_fall trig v(clk) val=0.6 rise=2 targ v(qn_light) val=0.6 fall=1
meas tran heavy_rise trig v(clk) val=0.6 rise=3 targ v(qn_heavy) val=0.6 rise=last
meas tran light_rise trig v(clk) val=0.6 rise=3 targ v(qn_light) val=0.6 rise=last
.endc
.end
