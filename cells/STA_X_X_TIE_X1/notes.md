# STA_X_X_TIE_X1

A tie cell with both constants, HI = 1 and LO = 0, four sites wide. It stands in for the kit's `sg13g2_tiehi` and `sg13g2_tielo` together. Each output is held through the channel of a device that is on, so no gate of the design is wired to a rail and no output diffusion is tied straight to one.

| device | type | W | L | gate | drain | role |
|---|---|---|---|---|---|---|
| MPH | PMOS | 0.15 um | 0.13 um | LO | HI | holds HI at VDD |
| MNL | NMOS | 0.15 um | 0.13 um | HI | LO | holds LO at VSS |
| MND | NMOS | 0.15 um | 0.13 um | LO | LO | diode that starts the pair |

MPH and MNL are the cross-coupled pair. Once HI is high and LO low, each holds the other's gate, and every device sits with no voltage across its channel.

## Why the diode

The pair alone has one operating point, with HI high and LO low. It can still start wrong, because nothing but leakage moves a pair that powers up with LO high and HI low. `pytest tests/test_tie.py` loads HI with 5 fF to VSS and LO with 5 fF to VDD, the loads of an NMOS gate on HI and a PMOS gate on LO, and ramps VDD from 0 V at 1 ns to its full value at 11 ns, on the extracted netlist and on a copy of the schematic without MND.

| corner | cell, HI over 90% and LO under 10% | pair alone, at 60 ns |
|---|---|---|
| tt, 1.2 V, 25 C | 10.5 ns | HI 0.047 V, LO 1.153 V |
| ss, 1.08 V, -40 C | 22.0 ns | HI 0.043 V, LO 1.037 V |

The test holds the cell to a start within 30 ns and fails where the pair alone starts within it. With HI held at 0 V at ss, 1.08 V and -40 C, the pair alone pushes 43 nA into HI with LO floating at 0.57 V, and the cell with MND pushes 16 uA.

MND pulls LO down to about a threshold above VSS, so MPH turns on whatever the start. In the held state MND has all four terminals at VSS and adds no leakage. A schematic probe that was not kept as a test also ran the pair alone for 2 us and found it still wrong at the end, and tried a PMOS diode on HI instead, which started the pair but let LO rise to 1.05 V on the way at ss, 1.08 V and -40 C.

## Sizing for standby leakage

The cell has one state. No device has a voltage across its channel in it, so off current plays no part and the leakage grows with the gate area of the two devices that are on. Every device is therefore at the minimum width and length. An operating-point probe of the schematic at tt and 25 C gave these.

| MPH W, L | MNL W, L | leakage |
|---|---|---|
| 0.15 um, 0.13 um | 0.15 um, 0.13 um | 2.36 pW |
| 0.15 um, 0.26 um | 0.15 um, 0.13 um | 3.56 pW |
| 0.15 um, 0.5 um | 0.15 um, 0.13 um | 6.14 pW |
| 0.3 um, 0.13 um | 0.15 um, 0.13 um | 5.44 pW |
| 0.15 um, 0.13 um | 0.3 um, 0.13 um | 7.41 pW |

A longer PMOS pays in our other cells because it cuts the current of a PMOS that is off. Here MPH is always on, so a longer channel only adds gate current. The outputs drive gates alone, and the narrow devices carry far more than their gate current.

## Layout

The NMOS strip holds VSS, MNL, LO, MND and VSS, with the LO drain shared in the middle. MPH stands over MND, so one poly column carries LO to both gates. The LO pin runs on Metal1 track 1 from the LO drain to that column's gate contact and reaches the vertical track at x = 1.20 um. The HI pin runs on track 2 from MNL's gate contact to the HI drain, which comes down from the PMOS band, and reaches the vertical track at x = 0.72 um.

Three contacted columns of narrow fingers need 1.44 um of Activ, and with half of Act.b to each side that does not fit in three sites, where the generator stops.

## Figures beside the kit

The `leakage` bench ran through `signoff sim` on the netlists that signoff extracted, at the typical corner. Areas are the LEF sizes for our cell and the Liberty areas for the kit's.

| figure | STA_X_X_TIE_X1 | sg13g2_tiehi | sg13g2_tielo |
|---|---|---|---|
| area | 8.87 um2 | 7.26 um2 | 7.26 um2 |
| devices | 3 | 4 | 4 |
| leakage | 1.92 pW | 53.2 pW | 54.3 pW |

`leakage.STA_X_X_TIE_X1_ratio` sets our cell against the two kit cells together and measured 0.0178. The cell takes 0.61 of their combined area.

`python -m jedom.char STA_X_X_TIE_X1` gave 1.92 pW at the typical corner, 0.527 pW at the slow corner and 5.52 pW at the fast corner. The cell has no arcs, so its Liberty group carries area, footprint, leakage and the two pins with their functions. signoff's `arcs` check finds no arc to simulate in it and leaves its leakage to our bench.
