* STA_X_X_DFR_X1 capture of D rising s before the second CLK rise, swept, tt 1.2 V 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $NETLIST
.temp 25
.param s=1n

Vvdd vdd 0 1.2
Vvss vss 0 0
* RN clears Q at the start
Vrn rn 0 PWL(0 0 0.1n 0 0.12n 1.2)
* edges of 16.67 ps rail to rail, 10 ps between 20% and 80%; the second CLK rise has its 50% point at 2.00833 ns
Vclk clk 0 PWL(0 0 0.3n 0 0.31667n 1.2 0.8n 1.2 0.81667n 0 2n 0 2.01667n 1.2)
Vd d 0 PWL(0 0 {2.00833n - s - 0.00833n} 0 {2.00833n - s + 0.00833n} 1.2)
Xdut d clk rn q qn vdd vss STA_X_X_DFR_X1
Cq q 0 0.0005p
Cqn qn 0 0.0005p

.tran 1p 3n

* s = 1 ns is the relaxed capture; each step prints when Q and QN last crossed 0.6 V and where they ended,
* under a name that holds s + 20 ps so that it stays positive
.control
foreach step 1020 100 95 90 86 82 80 78 76 74 72 70 68 66 64 62 60 58 56 54 52 50 49 48 47 46 45 44 43 42 41 40 39 38 37 36 35 34 33 32 31 30 29 28 27 26 25 24 23 22 21 20 19 18 17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let value = ($step - 20) * 1e-12
  alterparam s = $&value
  reset
  tran 1p 3n
  let q_at = 0
  let qn_at = 0
  meas tran q_at when v(q)=0.6 rise=last from=2n to=3n
  meas tran qn_at when v(qn)=0.6 fall=last from=2n to=3n
  meas tran q_end find v(q) at=3n
  meas tran qn_end find v(qn) at=3n
  echo "q_at_$step = $&q_at"
  echo "qn_at_$step = $&qn_at"
  echo "q_end_$step = $&q_end"
  echo "qn_end_$step = $&qn_end"
end
.endc
.end
