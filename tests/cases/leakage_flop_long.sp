* STA_X_X_DFR_X1 cleared by RN, then D raised with CLK parked low, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/extracted/STA_X_X_DFR_X1.spice
.temp 25

Vvdd vdd 0 1.2
Vvss vss 0 0
Vclk clk 0 0
Vrn rn 0 PWL(0 0 1n 0 1.05n 1.2)
Vd d 0 PWL(0 0 2n 0 2.05n 1.2)
Xdut d clk rn q qn vdd vss STA_X_X_DFR_X1

* The cell gets no clock edge, so Q = 0 comes from the clear alone.
.tran 1u 2m
.meas tran supply avg i(vvdd) from=1.5m to=2m
.meas tran data avg i(vd) from=1.5m to=2m
.meas tran reset avg i(vrn) from=1.5m to=2m
.meas tran q_end find v(q) at=2m
.meas tran qn_end find v(qn) at=2m
.end
