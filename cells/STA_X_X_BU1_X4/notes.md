# STA_X_X_BU1_X4

An X4 buffer, Y = A, eight sites wide, the same width as `sg13g2_buf_4`. It drives the block's clock tree and its outputs. The first stage has one NMOS finger under two PMOS fingers, and the output stage has four fingers of each kind on a shared strip, two drains on Y between three source columns.

| device | W (total) | L | fingers | stage |
|---|---|---|---|---|
| MN0 | 0.9 um | 0.13 um | 1 | first |
| MP0 | 2.8 um | 0.17 um | 2 | first |
| MN1 | 3.2 um | 0.13 um | 4 | output |
| MP1 | 6.64 um | 0.17 um | 4 | output |

## Layout

The inner node `mid` leaves the first stage on Metal1 track 2 and reaches a gate contact that sits between the two stages, where the strap of the four output gates begins. The input strap ends at the second PMOS finger on the same track, and the contact keeps Gat.b from both. The VDD column between the stages is shared, and it is as tall as the wider output fingers, so it keeps Gat.d from the end cap of the narrower first-stage finger beside it. Y joins its two drain columns on track 3.

## Sizing for standby leakage

We follow the inverter. Both PMOS devices are 0.17 um long and the NMOS devices stay at the minimum length, because a longer `sg13_lv_pmos` cuts its off current faster than its drive, and a longer `sg13_lv_nmos` leaks more.

The output stage matches the kit's drive. Its PMOS is 6.64 um at 0.17 um against the kit's 4.48 um at 0.13 um, and its NMOS 3.2 um against 2.96 um. From 12 fF to 60 fF in the table below our delay grows by 0.75 ps per fF rising and 0.61 ps per fF falling, against the kit's 0.76 and 0.64. The longer, wider output gates load `mid` about 1.6 times as much as in the kit's buffer, so the first stage is wider than the kit's too. Even so the buffer is 7.6 ps slower rising and 11.9 ps slower falling at light load, and its input loads the driver 1.7 times as much. A first stage of the kit's width (0.74 um, and 2.34 um at 0.17 um) gave 113.7 ps rising and 106.8 ps falling at 80 ps and 12 fF, with 5.9 fF on A, in the same bench on an earlier extraction.

The worst state of both buffers is A = 0, where the output PMOS is off, and that is where the longer channel pays.

## Figures beside the kit

`python -m jedom.char.neighbour STA_X_X_BU1_X4 sg13g2_buf_4`, which `make neighbours` runs, puts both cells through the same characterisation code on the netlists that `signoff extract` wrote, at the typical corner with an input slew of 80 ps and a load of 12 fF. The 60 fF rows come from the same command with `--load 0.06`. Areas are the LEF size and the kit's Liberty area.

| figure | STA_X_X_BU1_X4 | sg13g2_buf_4 |
|---|---|---|
| area | 17.74 um2 | 14.52 um2 |
| A to Y rise, 12 fF | 106.2 ps | 98.7 ps |
| A to Y fall, 12 fF | 101.1 ps | 89.2 ps |
| A to Y rise, 60 fF | 142.2 ps | 135.1 ps |
| A to Y fall, 60 fF | 130.5 ps | 119.9 ps |
| capacitance of A | 6.87 fF | 4.13 fF |
| leakage, A = 0 | 310.6 pW | 359.8 pW |
| leakage, A = 1 | 305.3 pW | 260.7 pW |

The leakage bench gives the binding ratio, `leakage.STA_X_X_BU1_X4_ratio`, on the same netlists and by the same operating points. `signoff run signoff/jedom.toml` measured 0.863, with A = 0 the worst state of both cells.
