* DOM_N_F_AN2_X1 on the manual's dynamic NAND bench

.param tclk=2n trise=15p tfall=15p

* SUPPLIES AND LOAD
VDD vdd 0 {vdd}
VSS vss 0 0
CL y 0 {cl}

* CLOCK
* The run starts low, in precharge, where the manual's clock falls across t = 0. Every edge
* is centred on a whole nanosecond: CLK rises at 1, 3, 5 and 7 ns and falls at 2, 4, 6 and 8 ns.
VCLK clk 0 PULSE(0 {vdd} {tclk/2-trise/2} {trise} {tfall} {tclk/2-trise/2-tfall/2} {tclk})

* INPUTS, ONE BIT PER HALF PERIOD
* A = 00010001
VA a 0 PWL(0 0 3n 0 3.015n {vdd} 4n {vdd} 4.015n 0 7n 0 7.015n {vdd})
* B = 00000101
VB b 0 PWL(0 0 5n 0 5.015n {vdd} 6n {vdd} 6.015n 0 7n 0 7.015n {vdd})

Xdut a b clk y vdd vss DOM_N_F_AN2_X1

.control
tran 1p 8n

* SUPPLY
meas tran supply find v(vdd) at=0.5n

* X AS EACH PRECHARGE ENDS
meas tran x_end1 find v(xdut.x) at=0.9925n
meas tran x_end2 find v(xdut.x) at=2.9925n
meas tran x_end3 find v(xdut.x) at=4.9925n
meas tran x_end4 find v(xdut.x) at=6.9925n

* YB IN THE SHARING WINDOW
* The window runs from the end of the rising clock edge to the start of the falling one,
* so neither edge's coupling into yb is read as a droop.
meas tran yb_share_min min v(xdut.yb) from=5.0075n to=5.9925n

* Y IN EACH EVALUATION WINDOW
* A & B is low in the first three windows, high in the last. A low window is read over its
* whole length, because any glitch on Y would discharge a following domino stage. A high
* window is read from its middle on, which leaves the first half for the gate's delay.
meas tran y_w1_max max v(y) from=1.0075n to=1.9925n
meas tran y_w2_max max v(y) from=3.0075n to=3.9925n
meas tran y_w3_max max v(y) from=5.0075n to=5.9925n
meas tran y_w4_min min v(y) from=7.5n to=7.9925n

* FIGURES
* Y is wrong where it leaves the band of 10% of VDD around its rail. The droop is taken
* from VDD, so feedthrough that lifts yb above VDD reads negative and never offsets it.
let band = 0.1 * supply
let errors = (y_w1_max gt band) + (y_w2_max gt band) + (y_w3_max gt band) + (y_w4_min lt supply - band)
* The lowest x is taken pair by pair, because compose reads "0.5 -0.2" as a difference.
* A level that failed to measure leaves each later step, and so the figure, undefined.
let x_low2 = x_end1 + (x_end2 - x_end1) * (x_end2 lt x_end1)
let x_low3 = x_low2 + (x_end3 - x_low2) * (x_end3 lt x_low2)
let x_low4 = x_low3 + (x_end4 - x_low3) * (x_end4 lt x_low3)
let x_precharge_pct = 100 * x_low4 / supply
let droop_pct = 100 * (supply - yb_share_min) / supply
echo "errors = $&errors"
echo "x_precharge_pct = $&x_precharge_pct"
echo "droop_pct = $&droop_pct"
.endc

.end
