* STA_X_X_DFR_X1 CLK high, CLK low and RN low pulses of widths wh, wl and wr, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $NETLIST
.temp 25
.param wh=0.5n wl=0.5n wr=0.5n

Vvdd vdd 0 1.2
Vvss vss 0 0
* every edge takes 16.67 ps rail to rail, 10 ps between 20% and 80%; RN clears Q at the start
Vreset reset 0 PWL(0 0 0.1n 0 0.12n 1.2)

* h captures a 0 with a CLK high pulse of wh from 2.00833 ns, H the same with CLK staying high
Vd1 d1 0 PWL(0 1.2 1.2n 1.2 1.21667n 0)
Vclk_h clk_h 0 PWL(0 0 0.3n 0 0.31667n 1.2 1n 1.2 1.01667n 0 2n 0 2.01667n 1.2 {2n + wh} 1.2 {2.01667n + wh} 0)
Vclk_hh clk_hh 0 PWL(0 0 0.3n 0 0.31667n 1.2 1n 1.2 1.01667n 0 2n 0 2.01667n 1.2)
Xh d1 clk_h reset q_h qn_h vdd vss STA_X_X_DFR_X1
Xhh d1 clk_hh reset q_hh qn_hh vdd vss STA_X_X_DFR_X1

* l captures a 1 at the rise that ends a CLK low pulse of wl from 2.00833 ns, L the same after a 1 ns low phase
Vd2 d2 0 PWL(0 0 1.2n 0 1.21667n 1.2)
Vclk_l clk_l 0 PWL(0 0 0.3n 0 0.31667n 1.2 2n 1.2 2.01667n 0 {2n + wl} 0 {2.01667n + wl} 1.2)
Vclk_ll clk_ll 0 PWL(0 0 0.3n 0 0.31667n 1.2 2n 1.2 2.01667n 0 3n 0 3.01667n 1.2)
Xl d2 clk_l reset q_l qn_l vdd vss STA_X_X_DFR_X1
Xll d2 clk_ll reset q_ll qn_ll vdd vss STA_X_X_DFR_X1

* r holds a 1 with CLK low and takes an RN low pulse of wr from 2.00833 ns, R the same with RN staying low
Vclk_r clk_r 0 PWL(0 0 0.3n 0 0.31667n 1.2 1n 1.2 1.01667n 0)
Vrn_r rn_r 0 PWL(0 0 0.1n 0 0.12n 1.2 2n 1.2 2.01667n 0 {2n + wr} 0 {2.01667n + wr} 1.2)
Vrn_rr rn_rr 0 PWL(0 0 0.1n 0 0.12n 1.2 2n 1.2 2.01667n 0)
Xr high clk_r rn_r q_r qn_r vdd vss STA_X_X_DFR_X1
Xrr high clk_r rn_rr q_rr qn_rr vdd vss STA_X_X_DFR_X1

Cq_h q_h 0 0.0005p
Cq_hh q_hh 0 0.0005p
Cq_l q_l 0 0.0005p
Cq_ll q_ll 0 0.0005p
Cq_r q_r 0 0.0005p
Cq_rr q_rr 0 0.0005p
Vhigh high 0 1.2

.tran 1p 4.51n

* when Q last crossed 0.6 V in its expected direction after 2 ns, and where it ended
.meas tran h_at when v(q_h)=0.6 fall=last from=2n to=4.5n
.meas tran hh_at when v(q_hh)=0.6 fall=last from=2n to=4.5n
.meas tran l_at when v(q_l)=0.6 rise=last from=2n to=4.5n
.meas tran ll_at when v(q_ll)=0.6 rise=last from=2n to=4.5n
.meas tran r_at when v(q_r)=0.6 fall=last from=2n to=4.5n
.meas tran rr_at when v(q_rr)=0.6 fall=last from=2n to=4.5n
.meas tran h_end find v(q_h) at=4.5n
.meas tran hh_end find v(q_hh) at=4.5n
.meas tran l_end find v(q_l) at=4.5n
.meas tran ll_end find v(q_ll) at=4.5n
.meas tran r_end find v(q_r) at=4.5n
.meas tran rr_end find v(q_rr) at=4.5n
.end
