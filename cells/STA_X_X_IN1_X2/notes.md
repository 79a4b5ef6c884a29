# STA_X_X_IN1_X2

An X2 inverter, Y = !A, four sites wide. Two fingers share the drain in the middle of the cell, and the input contact sits left of the fingers on Metal1 track 2. The output reaches a vertical track through a short Metal1 tab on track 3.

| device | W (total) | L | fingers |
|---|---|---|---|
| MN0 | 1.48 um | 0.13 um | 2 |
| MP0 | 3.12 um | 0.17 um | 2 |

## Sizing for standby leakage

The process has one threshold for core devices, so channel length is our leakage lever, and in this kit it pays only on the PMOS. The off current of `sg13_lv_nmos` rises with length, so the NMOS stays at the minimum length and at the width of `sg13g2_inv_2`. The off current of `sg13_lv_pmos` falls with length faster than its on current.

We lengthened the PMOS to 0.17 um and widened it to keep the kit's pull-up current. The state A = 1 then leaks less, because the PMOS is off. The state A = 0 leaks more, because gate tunnelling grows with the larger PMOS gate, which is on in that state. We chose the length where the two states come out about equal, so neither becomes the worst state by much.

The price is input capacitance and area. The pin loads its driver 1.4 times as much as the kit's inverter, and the cell has 1.22 times its area, because the row is taller and the longer PMOS needs a wider gate pitch.

## Figures beside the kit

`make neighbours` runs both cells through the same characterisation code, on the netlists that `signoff extract` wrote, at the typical corner with an input slew of 80 ps and a load of 12 fF. Areas are the LEF sizes.

| figure | STA_X_X_IN1_X2 | sg13g2_inv_2 |
|---|---|---|
| area | 8.87 um2 | 7.26 um2 |
| A to Y rise | 60.0 ps | 57.7 ps |
| A to Y fall | 55.9 ps | 54.1 ps |
| capacitance of A | 8.36 fF | 5.97 fF |
| leakage, A = 0 | 102.0 pW | 75.0 pW |
| leakage, A = 1 | 106.6 pW | 157.0 pW |

Our worst state is 0.68 of the kit's. The leakage bench gives the binding ratio, `leakage.STA_X_X_IN1_X2_ratio`, on the same netlists and by the same operating points. It measured 0.679, with A = 1 the worst state of both cells.
