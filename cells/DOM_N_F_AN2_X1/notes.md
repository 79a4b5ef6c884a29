# DOM_N_F_AN2_X1

A footed domino AND2, Y = A & B while CLK is high and 0 while CLK is low. It is the manual's dynamic NAND2 with a precharge device on the inner node and a weak keeper, followed by a static inverter (manual, sections 1.1, 1.3 and 1.5). The cell is ten sites wide.

| device | type | W | L | gate | role |
|---|---|---|---|---|---|
| P0 | PMOS | 0.5 um | 0.2 um | CLK | precharges yb |
| PX | PMOS | 0.5 um | 0.26 um | CLK | precharges x |
| NB | NMOS | 0.85 um | 0.13 um | B | tree, at yb |
| NA | NMOS | 0.85 um | 0.13 um | A | tree, below NB |
| N0 | NMOS | 0.85 um | 0.13 um | CLK | foot |
| PK | PMOS | 0.15 um | 0.5 um | Y | keeper on yb |
| PI | PMOS | 1.8 um, two fingers | 0.16 um | yb | output pull-up |
| NI | NMOS | 0.3 um | 0.13 um | yb | output pull-down |

NB sits at yb and NA below it. With the manual's pattern, A alone discharges x in one evaluation and B alone then joins yb to x at 5.5 ns, which is the instant the manual asks about.

## Sizing for standby leakage

A parked block holds CLK low, so the domino clock is high and this cell waits in evaluation. Its leakiest states are therefore the evaluated ones, where the three tree devices are on and their gate current counts. So we sized the tree for leakage first and speed second. The three tree devices share one width, because for a fixed gate area that gives the least series resistance. The output stage is skewed towards a fast rising Y: PI is wide with a slightly longer channel to cut its off current, and NI is narrow. PK is a dogbone finger, 0.15 um under its gate and widened to contact height under its two contacts, so the keeper stays weak without a long gate loading Y. P0 and PX have longer channels than the minimum because their off current flows in every evaluated state with yb or x low, and the precharge phase has time to spare.

The price is speed. At the typical corner the A to Y rise is 1.20 times that of `sg13g2_and2_1`, and the cell has 2.4 times its area.

## Layout

The output inverter sits at the left, with NI under the first PI finger and a poly strap on Metal1 track 3 that carries yb to the inverter's gates. The keeper follows, then the tree under the precharge devices. yb runs straight up from the tree to the keeper, and a short jumper at the PMOS contacts joins P0. The x wire leaves its tree column sideways over NA and the foot, above the VSS contact, which is kept low in its column for that reason, and rises beyond it to PX. A, B and CLK have their pins on tracks 2, 4 and 6 between the yb and x wires, and Y on track 5 from the output drain to the keeper's gate. yb and x carry Metal1 text labels in the top cell for the benches, and the LEF carries their wires as obstructions.

## Figures beside the kit

`make neighbours` runs both cells through the same characterisation code, on the netlists that `signoff extract` wrote, at the typical corner with an input slew of 80 ps and a load of 12 fF.

| figure | DOM_N_F_AN2_X1 | sg13g2_and2_1 |
|---|---|---|
| area | 22.18 um2 | 9.07 um2 |
| A to Y rise | 141.9 ps | 118.0 ps |
| B to Y rise | 125.2 ps | 121.9 ps |
| CLK to Y rise | 144.9 ps | |
| CLK to Y fall | 231.7 ps | |
| capacitance of A | 2.21 fF | 2.84 fF |
| capacitance of CLK | 4.50 fF | |

The `leakage` bench of `signoff run signoff/jedom.toml` takes every legal state at both clock levels, each by an operating point from the end of a precharge-then-evaluate transient. Its typical-corner run gave these, in pW.

| A B | CLK low | CLK high | sg13g2_and2_1 |
|---|---|---|---|
| 0 0 | 85.0 | 90.8 | 108.9 |
| 0 1 | 83.5 | 104.3 | 127.3 |
| 1 0 | 100.0 | 140.9 | 105.9 |
| 1 1 | 98.4 | 139.9 | 163.8 |

Our worst state, CLK high with A = 1 and B = 0, is 0.860 of the kit's worst, which is A = B = 1.

## Clock and input rules

Inputs are monotonic while CLK is high. They may rise during evaluation and may fall only while CLK is low. Liberty does not carry the input rule, because OpenSTA times such checks half a period off on a pin clocked through an inverter, so the block's own timing script checks it from OpenSTA's arrivals. The hold is 0 ns after the CLK fall by rule. The setup before the CLK rise, and the shortest CLK low phase, come from `make` (`build/char/CORNER/DOM_N_F_AN2_X1.json`). The setup is kept in the cell's definition and the width is `min_pulse_width_low` on CLK in Liberty.

| corner | min_pulse_width_low | setup of a falling A or B |
|---|---|---|
| typ_1p20V_25C | 0.498 ns | -0.025 ns |
| slow_1p08V_125C | 0.796 ns | -0.035 ns |
| fast_1p32V_m40C | 0.348 ns | 0.082 ns |

A negative setup means an input may still be falling when CLK rises, because the foot needs part of the clock edge before it discharges yb.

- **Precharge width.** A low phase passes when, in one run, a copy whose A fell at the CLK fall has x and yb within 10% of VDD at the next CLK rise and its Y settled at 0, and a copy with A and B held high rises within 10% of its CLK to Y delay after a long precharge. The search runs at the tables' reference slew and load. The early side of that band binds. 30% short of the width the next evaluation is correct but 33% early at the typical corner, because a partly precharged yb discharges sooner.
- **Setup.** An evaluation after a falling input has no output edge, so a point passes when Y stays within 10% of VSS and yb within its noise budget, 10% of VDD, and both end within 1% of their levels. Each run lasts until 1 ns after the later of the CLK and data edges has ended, so a slow falling input is watched until the cell has settled. The search takes a sharp clock and the lightest load, and both ends of the data slew range, because the slow data edge binds at the fast corner and the sharp one at the other two.
- **Second simulations.** `tests/test_domino.py` runs separate decks at the typical corner. The cell works at the Liberty width and the kept setup and is disturbed 30% short of each. An input falling 50 ps after the CLK fall leaves a correct next evaluation, and one falling 100 ps before it leaves Y high where the function gives 0.

After a reset asserted with the clock parked, RN must stay low through at least one full CLK high phase, so that every domino cell precharges before the first capture. The `reset` bench runs this on a flop, domino, flop slice of extracted cells, and `signoff sim signoff/jedom.toml reset` read `reset.errors` = 0 at all three corners with RN held through one CLK high phase, and `reset.stale_captures` = 1 at each with RN released while CLK was still parked, where the first capture took the stale Y = 1.

## The manual's bench

The `nand` bench runs the manual's section 1 stimulus on the extracted cell at every corner, with 0, 1 and 2 fF on Y at -40 C and 125 C. In `signoff run signoff/jedom.toml`, Y was right in every evaluation window at all 18 points, and x read 99.97% to 99.99% of VDD at the end of every precharge. yb drooped by -0.38% to 0.005% of VDD in the window that holds 5.5 ns, so it stays at VDD. With PX removed (`signoff sim signoff/jedom.toml nand` in a copy with `tests/faults/inner_precharge_deleted.patch` applied), x read -34.7% to -8.4% and yb drooped by 0.96% to 1.50%. Y stayed right there too, so the binding row is the one on x.

## Holding through a stretched clock

The `hold` bench evaluates for 1 us with one tree device off at 125 C, then puts a 200 ps pulse on that device's input. The deck searches the pulse's height in twelve halvings until yb droops by 20% of VDD with Y still in its band, and reads the time from the end of the pulse until yb is back within 2% of VDD. A search that cannot reach the droop, or a yb that does not come back within the run, prints a word in place of the figure, so the row fails. `signoff sim signoff/jedom.toml hold` on the extracted cell gave these.

| corner | device off | Y wrong | leakage droop | pulse height | restore |
|---|---|---|---|---|---|
| typ_1p20V_25C | NB | 0 | 0.043% | 0.477 V | 0.513 ns |
| typ_1p20V_25C | NA | 0 | 0.068% | 0.527 V | 0.697 ns |
| slow_1p08V_125C | NB | 0 | 0.025% | 0.530 V | 0.652 ns |
| slow_1p08V_125C | NA | 0 | 0.055% | 0.606 V | 0.899 ns |
| fast_1p32V_m40C | NB | 0 | 0.047% | 0.431 V | 0.438 ns |
| fast_1p32V_m40C | NA | 0 | 0.041% | 0.467 V | 0.582 ns |

Without the keeper (`signoff sim signoff/jedom.toml hold` in a copy with `tests/faults/keeper_deleted.patch` applied, a fault that signoff's faults check catches through `hold_restore`), yb did not come back within the run after the searched pulse at any corner and input but one. There, at the fast corner with NB off, leakage alone drooped yb by 40.6% and set Y wrong, so no pulse height met the search. `tests/test_hold_bench.py` runs the same search on an ideal RC node, where the restore agrees with RC ln(droop / 2%) within 3% and a droop just out of reach prints no figure.

## Clock feedthrough

The `feedthrough` bench raises CLK once with a 15 ps edge and A = B = 0, and reads the peak of yb above VDD. Beside it, it predicts the overshoot as case study 4 does, dV = VDD C_gd / (C_gd + C_node), from two measurements on copies of the extracted cell: C_gd is the charge that the same edge pushes into a yb held at VDD by an ideal source, over VDD (P0's gate-drain capacitance with the 0.10 fF of CLK-to-yb wiring), and C_gd + C_node is the capacitance on yb from a 100 MHz AC current with CLK held high. `signoff sim signoff/jedom.toml feedthrough` on the extracted netlist gave these.

| corner | overshoot | predicted | C_gd | C_node |
|---|---|---|---|---|
| typ_1p20V_25C | 114.4 mV | 122.7 mV | 0.478 fF | 4.197 fF |
| slow_1p08V_125C | 103.1 mV | 103.8 mV | 0.452 fF | 4.252 fF |
| fast_1p32V_m40C | 125.5 mV | 143.5 mV | 0.508 fF | 4.165 fF |

The overshoot is 9.5% of VDD at every corner. It lifts yb, so it counts by sign and never offsets a droop. The estimate agrees within 1% at the slow corner and is 7% and 14% high at the typical and fast corners. It treats the edge as a step into a floating node of fixed capacitance, and the cell departs from that in two ways that pull against each other. While the edge rises, P0 still conducts for its first part and the keeper starts to pull yb back, so charge leaks away before the peak. The gap is least at the slow corner and greatest at the fast one, and it grows with edge time: runs of this deck at tt and 25 C with slower edges gave 87 mV at a 50 ps edge and 66 mV at 100 ps against an unchanged estimate of 122 and 121 mV. The node capacitance is read at 100 MHz, where NI holds Y low and the capacitance between Y and yb counts fully. On a fast edge Y partly follows yb, and the capacitance on yb falls from 4.68 fF at 100 MHz to 4.04 fF at 100 GHz, but stays at 4.68 fF with Y held by an ideal source. That raises the overshoot over the estimate, and it wins at a 1 ps edge, where a run of the deck gave 144 mV against 118 mV. At 15 ps the two partly cancel. `tests/test_feedthrough_bench.py` runs this deck on ideal capacitors and gets C_gd, C_node and the estimate back within 2%, in both orders.
