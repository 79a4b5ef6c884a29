* DOM_N_F_AN2_X1 parked in evaluation with A and B low after one precharge, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/DOM_N_F_AN2_X1.spice
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
Va a 0 0
Vb b 0 0
Vclk clk 0 PWL(0 0 2n 0 2.05n 1.2)
Xdut a b clk y vdd vss DOM_N_F_AN2_X1

* Steps of up to 1 us once the edge is past. The window opens long after x has
* fallen back below VDD, so its discharge no longer offsets the supply current.
.tran 1u 2m
.meas tran supply avg i(vvdd) from=1.5m to=2m
.meas tran clock avg i(vclk) from=1.5m to=2m
.meas tran x_end find v(xdut.x) at=2m
.end
