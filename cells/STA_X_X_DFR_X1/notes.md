# STA_X_X_DFR_X1

A static master-slave D flip-flop that captures D on the rising edge of CLK, with an asynchronous active-low reset RN. Q follows the captured value and QN is its complement. The cell is 27 sites wide, 59.88 um2 against 52.62 um2 for `sg13g2_dfrbp_1`.

| pin | direction | function |
|---|---|---|
| D | input | data |
| CLK | input | clock, rising edge |
| RN | input | reset, asserted low, sets Q = 0 |
| Q | output | stored state |
| QN | output | complement of Q |

## Circuit

One local inverter pair buffers CLK into cn and cp. While CLK is low, TG1 passes D into the master node m1, and a NAND of m1 and RN drives m2. While CLK is high, TG1 is off and a clocked inverter from m2 holds m1, and TG2 passes m2 into the slave node s1. The slave keeps s1 with an inverter to s2 and a clocked inverter back while CLK is low. Q is the inverse of s1, and QN the inverse of s2.

RN acts on both latches. In the master it forces m2 high through the NAND. In the slave a PMOS pulls s1 high and an NMOS in the feedback's pull-down chain cuts it off, so the reset holds whatever the clock does.

| device | type | W | L | gate | role |
|---|---|---|---|---|---|
| MPC1, MNC1 | PMOS, NMOS | 1.12, 0.74 um | 0.13 um | CLK | clock buffer to cn |
| MPC2, MNC2 | PMOS, NMOS | 1.12, 0.74 um | 0.13 um | cn | clock buffer to cp |
| MPT1, MNT1 | PMOS, NMOS | 0.45 um | 0.13 um | cp, cn | TG1 |
| MPM1, MPM2 | PMOS | 0.74 um | 0.13 um | m1, RN | NAND pull-up |
| MNM1, MNM2 | NMOS | 0.55 um | 0.13 um | m1, RN | NAND pull-down |
| MPF1 | PMOS | 0.15 um | 0.26 um | m2 | master feedback |
| MPF2 | PMOS | 0.15 um | 0.13 um | cn | master feedback clock |
| MNF2, MNF3 | NMOS | 0.15 um | 0.13 um | m2 | master feedback, in series |
| MNF1 | NMOS | 0.15 um | 0.13 um | cp | master feedback clock |
| MPT2, MNT2 | PMOS, NMOS | 0.74 um | 0.13 um | cn, cp | TG2 |
| MPS1, MNS1 | PMOS, NMOS | 0.45, 0.3 um | 0.13 um | s1 | slave inverter to s2 |
| MPG1 | PMOS | 0.15 um | 0.26 um | s2 | slave feedback |
| MPG3 | PMOS | 0.15 um | 0.13 um | cp | slave feedback clock |
| MPG2 | PMOS | 0.45 um | 0.13 um | RN | slave reset pull-up |
| MNG2, MNG3 | NMOS | 0.15 um | 0.13 um | s2 | slave feedback, in series |
| MNG1 | NMOS | 0.15 um | 0.13 um | cn | slave feedback clock |
| MNG4 | NMOS | 0.15 um | 0.13 um | RN | slave feedback reset cut |
| MPQ, MNQ | PMOS, NMOS | 1.12, 0.74 um | 0.13 um | s1 | Q driver |
| MPQN, MNQN | PMOS, NMOS | 1.12, 0.74 um | 0.13 um | s2 | QN driver |

## Sizing for standby leakage

The feedback devices are the weakest in the cell and the ones that leak in every stored state. The PMOS feedback devices take a 0.26 um channel. The NMOS feedback is two minimum devices in series rather than one long device, because a long NMOS channel leaks four to ten times more in this process. In the master the clocked devices sit at the rail ends of the feedback. In the slave the reset NMOS takes the VSS end, with the clocked NMOS above it, and the clocked PMOS sits next to s1.

The clock buffer, the NAND and TG2 were widened step by step until the extracted CLK to Q came within reach of the kit's cell.

QN is driven from s2, so each output's delay depends on its own load alone, as Liberty assumes. The slave inverter is sized to drive the QN stage. `tests/test_sequential.py` holds QN's delays on the extracted cell within 3% whether Q carries 12 fF or 300 fF, and a copy whose QN is driven from Q more than doubles its QN fall on the same bench.

## Layout

The clock buffer stands at the left, then TG1, the master feedback and the NAND, then TG2, the slave and the two output inverters. Metal1 carries the vertical runs within each stage. Each net that passes between stages runs on Metal2 at the height of one Metal1 track, and gates reach it through a pad, a contact and a Via1. The LEF covers that Metal2 with obstructions, so a router sees Metal2 as blocked over the cell's middle band.

D and RN have their pins on the lowest track, CLK on track 4 and Q and QN on track 7. RN reaches its pin through the gap between TG2 and the slave, where no active area lies.

D reaches only the diffusion of TG1 and no gate, so its LEF pin carries an `ANTENNADIFFAREA` of 0.4455 um2 and no gate area, as the kit writes a pin that lands on diffusion. CLK and RN carry their gate areas, 0.2418 and 0.2457 um2, which `jedom/antenna.py` traces from the generator's shapes.

## Figures beside the kit

`make neighbours` takes our figures from the characterisation that `make` wrote and runs the kit's cell through the same sequential characterisation, both on the netlists that `signoff extract` wrote, at the typical corner. The kit's cell is described for the characteriser in `kit/sg13g2_dfrbp_1/`. Delays are read at an 80 ps input slew and a 12 fF load, and constraints at the first table point, 10 ps on both pins.

| figure | STA_X_X_DFR_X1 | sg13g2_dfrbp_1 |
|---|---|---|
| area | 59.88 um2 | 52.62 um2 |
| CLK to Q rise, fall | 248.9, 220.1 ps | 214.7, 211.6 ps |
| CLK to QN rise, fall | 305.4, 334.0 ps | 197.8, 199.4 ps |
| setup of a rising, falling D | 51, 50 ps | 175, 152 ps |
| hold of a rising, falling D | 29, 30 ps | -14, -29 ps |
| recovery, removal of the reset | 18, 44 ps | 179, -110 ps |
| CLK high, CLK low, reset low width | 146, 132, 135 ps | 100, 167, 112 ps |
| capacitance of D, CLK, reset | 7.52, 3.25, 6.65 fF | 2.05, 3.32, 6.30 fF |
| worst standby leakage | 449.4 pW | 592.3 pW |

Our worst state is CLK high with D = 0 and Q = 1. The kit's is CLK low with D = 0 and Q = 1. The `leakage` bench of `signoff run signoff/jedom.toml` takes both cells through every state at both clock levels and reads `leakage.STA_X_X_DFR_X1_ratio` = 0.759.

The sum of setup and hold, the window in which D must be still, is 80 ps for our cell against 161 ps for the kit's. We pay for it in three places.

- D drives TG1 directly, so its capacitance is 3.7 times the kit's. We have not tried an input inverter, which would cost about three sites.
- QN comes two stages after s1, through s2 and its driver, and is 1.5 to 1.7 times slower than the kit's Q_N.
- The cell is 1.14 times the kit's area.

## Timing checks

`make` writes these to `build/char/CORNER/STA_X_X_DFR_X1.json`, at 10 ps on both pins and a 0.5 fF load for the constraints, and at the first slew of the tables for the widths. Liberty carries the 3 by 3 tables and the widths as `min_pulse_width_high` and `min_pulse_width_low`.

| corner | setup rise, fall | hold rise, fall | recovery | removal | CLK high, low | RN low |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 51, 50 ps | 29, 30 ps | 18 ps | 44 ps | 146, 132 ps | 135 ps |
| slow_1p08V_125C | 89, 83 ps | 49, 53 ps | 35 ps | 80 ps | 240, 213 ps | 216 ps |
| fast_1p32V_m40C | 31, 30 ps | 20, 18 ps | 12 ps | 26 ps | 92, 83 ps | 86 ps |

A search point passes when Q and QN reach their levels within 10% of VDD and each crosses within 10% of its delay with relaxed data at the same slews and load. Every search runs to 1 ps.

- **Time step.** Q and QN regenerate their edges, so at a 1.5 ns clock slew they switch in 17 to 26 ps at the fast corner, as sharply as at 10 ps. A step taken from the input ramp misread those edges by up to 3.4 ps and moved the constraints by several picoseconds. The clock arcs therefore run a slew row at a time, each row stepping a tenth of the sharpest edge that the row before measured at its load. Every later run of the cell steps a tenth of the sharpest edge that the clock arcs measured at its load, 2.6, 4.2 and 1.7 ps at 0.5 fF at the typical, slow and fast corners. It steps that finely only over the input edges that can move an output, where ngspice's longest step is 1.3 times that, and at 20 ps where every input rests.
- **Setup and hold.** One deck holds a relaxed copy for each data level and one copy for each case, so setup and hold of both data edges share each run. Recovery and removal of RN share runs in the same way.
- **Removal.** The removal case runs in three copies. One has rested with D = 1 since the start. In the second, D rises 0.5 ns before the clock edge. The third captures D = 1 and has RN asserted again 1 ns before the clock edge starts, or before its own release starts where that comes first. A copy holds when Q and QN stay within 10% of their reset levels and end within 1% of them, and the case passes where all three hold. Near the limit the slave can resolve more than 2 ns after the clock edge at the slow corner, so the copies are watched after the last input edge for four times the clock arcs' response, their slowest delay at 0.5 fF with its 10% band plus two of their slowest transitions and 0.1 ns. That is 3.1, 4.5 and 2.3 ns at the typical, slow and fast corners.
- **Slow data edges.** At 1.5 ns data slew the setup grows to 0.63 ns and the hold to 0.66 ns at the typical corner. A slow edge starts to move the master node long before its 50% point, so its whole ramp has to clear the clock edge.
- **Bare window.** `tests/test_sequential.py` sweeps the setup of a rising D in a separate deck that prints CLK to Q at every step. The delay criterion gives 52 ps against 51 ps from `make`. A criterion that only asks for Q at its final level passes down to 0 ps, where CLK to Q is 589 ps against 163 ps relaxed.
- **Second simulations.** The same tests sweep the hold of a rising D (29 ps, as `make` gives) and run separate decks at each Liberty width and 30% short of it. `tests/test_resimulation.py` runs the extracted cell at the fast corner with a uniform 0.5 ps step and holds the Liberty to 5% or 2 ps at 1.5 ns and 0.5 fF, for CLK to Q and QN and RN to QN, and for the hold of a rising D and the removal of RN with 1.5 ns on both pins, which the cell must meet one tolerance above the entry and miss one below. It also runs the removal at the slow corner with 10 ps on both pins, after D rises 0.5 ns before the clock edge and after RN is asserted again 1 ns before it, at a uniform 1 ps step and watched for 6 ns. The reset must hold one tolerance above the entry and be lost one below. `signoff run signoff/jedom.toml` checks that the cell works at every sampled setup, hold, recovery and removal and is disturbed 30% short of each, at all three corners.

## Run count

`make` took 769 transient runs for this cell at three corners, against 666 that `jedom/char/plan.py` counts for it. The typical corner's first row and column took 9 to 12 runs, within their seeded brackets. At the slow and fast corners their seeds take the typical corner's steps, and they took 6 to 12 runs against the 6 planned, most at 1.5 ns. Points inside the tables took 6 to 14 runs against the 6 planned, the most at 1.5 ns data slew, where the constraint bends away from the sum of its neighbours' steps.

In `.ci/run` of 2d31476 on a clean clone under `taskset -c 0,1` the same 769 runs took 5,494.21 CPU s, 7.14 s a run, which `jedom/char/plan.py` keeps beside its count. The characteriser of d0a84dd, before the removal copies, and the present one ran side by side at the typical corner alone, on three cores each, while that CI held two others. The earlier one took 5.52 CPU s a run, against 2.94 s in the clean-clone CI of 20b441f, so the machine ran slower in these runs. The present one took 7.28 s a run, because its recovery and removal searches took 827 CPU s against 332.
