# Routed block

The block proves that the core cells abut, route and time together. It is a chain of 32 STA_X_X_DFR_X1 flip-flops whose outputs feed two levels of DOM_N_F_AN2_X1, captured by eight more flip-flops whose outputs leave through STA_X_X_BU1_X4. `block/netlist.py` writes it as structural Verilog, `block/flow.tcl` places it, builds the clock tree and routes it with OpenROAD, `block/stream.py` streams the GDS with KLayout, and `block/sta.tcl` with `block/timing.py` times it at the three library corners.

## Netlist

| instances | cell | inputs | output |
|---|---|---|---|
| `chain_0` to `chain_31` | STA_X_X_DFR_X1 | D from `din` or the previous Q, CLK from `clk`, RN from `rn` | `chain_q[i]` |
| `first_0` to `first_15` | DOM_N_F_AN2_X1 | A and B from `chain_q[2i]` and `chain_q[2i+1]` | `first_y[i]` |
| `second_0` to `second_7` | DOM_N_F_AN2_X1 | A and B from `first_y[2i]` and `first_y[2i+1]` | `second_y[i]` |
| `capture_0` to `capture_7` | STA_X_X_DFR_X1 | D from `second_y[i]`, CLK, RN | `capture_q[i]` |
| `output_buffer_0` to `output_buffer_7` | STA_X_X_BU1_X4 | `capture_q[i]` | `dout[i]` |
| `dclk_inverter_0` to `dclk_inverter_3` | STA_X_X_IN1_X2 | `clk` | `dclk[i]` |
| `tie_0` | STA_X_X_TIE_X1 | none | `tie_hi`, `tie_lo` |
| `spare_flop`, `spare_domino`, `spare_inverter`, `spare_buffer` | one of each logic cell | `tie_lo`, and `tie_hi` on the flop's RN | none |

The flops launch on the rising edge of CLK, which is the falling edge of DCLK and the start of precharge, so every domino input falls while its cell precharges. The domino cells evaluate while CLK is low, and the capture flops take their outputs at the next rising CLK, before DCLK falls and the outputs precharge low.

The spare cells are left for later metal fixes, as a block normally carries them. Their inputs are the block's only constant pins, and the netlist generator refuses a constant written as a literal or an input left open, so every constant comes from the tie cell. The spare flop's clock is held low and its reset released, so it holds whatever it powered up with and never toggles.

Each DCLK inverter drives four first-level cells and the two second-level cells they feed. A build with one inverter for all 24 domino clock pins failed the input rule at every corner, by 7.2 ps at the typical corner, 8.0 ps at the slow corner and 17.7 ps at the fast corner (`python -m block.timing` on that build), because the heavily loaded DCLK fell after the Q of a lightly loaded flop.

## Flow

- The core is 120 sites by 17 rows, with its corner on the grid of the site width and the Metal1 pitch. Tracks on Metal1 to Metal5 are made at the template's vertical track offset and pitch and at the Metal1 pitch, because the kit's technology LEF puts them at offset 0.
- `tapcell` places PHY_X_X_TAP_X1 at the template's tap pitch, staggered between rows, and at both ends of every row, which keeps the cells at a row end within LU.a and LU.b.
- The power grid has Metal1 followpins under the rails and vertical Metal4 straps, which carry the VDD and VSS pins.
- Placement is at a target density of 0.85. Routing uses Metal2 to Metal5, set by `set_routing_layers`, with the detailed router's seed fixed at 1.
- PHY_X_X_FILL_X8, PHY_X_X_FILL_X4, PHY_X_X_FILL_X2 and PHY_X_X_FILL_X1 fill every gap, so the NWell and pSD bands run unbroken along each row. The two wider fills keep the instance count under the block's budget of 500, which the one- and two-site fills alone broke with the tree in place (538 instances in a trial flow on a core of 130 sites by 18 rows).
- `check_antennas` runs on the routed wires against the antenna areas in our LEF, and the flow stops on any violation.
- The database and DEF are written before OpenRCX extracts the parasitics. Extraction reorders the wires and drops the router's minimum-area patches, and a GDS streamed after it failed M2.d at 82 places and M3.d at 23 in `signoff run --only routed`.

## Clock tree

`clock_tree_synthesis` builds the tree on `clk` from STA_X_X_BU1_X4 alone, with sink clustering and repair of long clock nets, and detailed placement then legalises the buffers. The tree's sinks are the flops' CLK pins and the A pins of the four DCLK inverters, so the domino clock pins hang one inverter below the tree, and the hold margin of each domino output into its capture flop stays one inverter plus the precharge delay, less the skew the tree leaves between the two sinks.

We name `clk` as the only net for the tree. Left to itself, the tree builder traced through the inverters, built a tree of its own on each DCLK net and then inserted 12 delay buffers to balance them against the flops. DCLK then fell about 0.25 ns after the launching flops' Q at the domino inputs, and the input rule failed at every first-level pin, by 0.23 to 0.28 ns at the typical corner. That trial was a `block/flow.tcl` run in a scratch folder, timed by `block/sta.tcl` and `python -m block.timing`.

The timing netlist is written from the database after the flow by `block/final_netlist.tcl`, since the tree's buffers exist only there. It leaves out the physical cells and the supply ports, which OpenSTA would otherwise take for signal ports without constraints. The kit gives one set of OpenRCX rules, so the same typical parasitics serve all three Liberty corners.

## Timing

The SDC sets a 2.5 ns clock on `clk`, propagated through the tree and the routed nets. The clock port has an 80 ps ramp, as from a clock buffer outside the block. The data and reset ports are driven by STA_X_X_IN1_X2 with 0.5 ns of input delay, and the outputs have 0.5 ns of output delay and 12 fF of load.

OpenSTA checks setup, hold, recovery, removal and the flops' pulse widths. The hold of each domino output into its capture flop is among them, since OpenSTA carries the precharge fall from DCLK through the cell's CLK to Y arc. OpenSTA cannot check a domino clock pin, so `block/timing.py` adds two checks from OpenSTA's early and late arrivals of both clock edges.

- **Precharge width.** At a CLK pin the low phase is the early rise less the late fall, compared with `min_pulse_width_low` in that corner's Liberty. A CLKB pin would be held to `min_pulse_width_high` with the early fall less the late rise.
- **Input rule.** Every falling domino input must arrive after the latest DCLK fall at its cell, plus the rule's hold of 0 ns, and before the earliest following DCLK rise less the cell's setup at that corner, from its definition.

Beside the worst slacks, the script prints the clock skew of the corner, which is reported and does not gate. The tree's sinks are the flops' CLK pins and the input of each cell that drives a domino clock pin, and the skew is the latest late rise at a sink less the earliest early rise, each measured from the time of the clock edge that launched it. A second table lists every flop data pin that a domino output drives, with its hold slack from OpenSTA and the skew from the early rise at the input of that domino cell's DCLK driver to the late rise at the flop's CLK pin. That skew is what the tree takes from the hold margin of one inverter and the precharge delay. `block/sta.tcl` writes the role of every instance input pin at a register and the pin or port that drives its net into `drivers.rpt`, so the sinks and pairs are found without the names that the tree builder gives its buffers.

A cell whose clock pin a tie cell holds, such as a spare, is listed as held by a constant clock. A domino cell held at its precharge level never evaluates, so it has no precharge phase or input rule to keep, and a flop held so is no sink of the tree. OpenSTA's warning of unclocked register pins is accepted only where every pin it names is held so. A domino cell held at its evaluating level fails.

The script fails on a negative slack, on a missing report or section and on any line it cannot parse. It also fails on a tree sink without exactly one rising arrival, on a domino clock pin whose driver has no arrival and on a domino-driven data pin without exactly one hold check.

## Results

The figures come from `block/flow.tcl`, `block/final_netlist.tcl` and `block/sta.tcl` run as the Makefile runs them, with `python -m block.timing build/block/sta/*/` for the slacks and `signoff run signoff/jedom.toml --only routed` for DRC and LVS, which passed.

| figure | value |
|---|---|
| instances | 238: 41 STA_X_X_DFR_X1, 25 DOM_N_F_AN2_X1, 17 STA_X_X_BU1_X4, 5 STA_X_X_IN1_X2, 1 STA_X_X_TIE_X1, 43 PHY_X_X_TAP_X1, 35 PHY_X_X_FILL_X8, 21 PHY_X_X_FILL_X4, 23 PHY_X_X_FILL_X2, 27 PHY_X_X_FILL_X1 |
| clock tree | 5 STA_X_X_BU1_X4 in two levels, and 3 more as dummy loads that the tree builder adds to balance its branches |
| die, core | 67.2 by 87.78 um, 57.6 by 78.54 um |
| cell area without fill | 3,555 um2, 79% of the core (`report_design_area`) |
| flow wall time | 25.8 s for `block/flow.tcl` |

| worst slack, ns | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| setup | 0.906 | 0.710 | 1.019 |
| hold | 0.140 | 0.038 | 0.097 |
| recovery and removal | 0.700 | 0.816 | 0.614 |
| flop pulse width | 1.079 | 0.970 | 1.139 |
| domino precharge width | 0.731 | 0.415 | 0.885 |
| domino input rule | 0.096 | 0.157 | 0.059 |
| clock skew over all sinks | 0.009 | 0.013 | 0.008 |
| least hold of a domino output into its capture flop | 0.193 | 0.287 | 0.137 |

The tightest hold at the slow corner is `chain_0/D`, the first flop of the chain, from the `din` port with its 0.5 ns of input delay. Between a capture flop and the DCLK inverter of the domino cell that feeds it, the tree leaves at most 3.2 ps of skew at any corner.

## Reset

RN is asynchronous. A reset asserted with CLK parked low drops the domino inputs while the cells evaluate, and a cell that had A = B = 1 keeps Y high with its keeper off. RN must therefore stay low through at least one full CLK high phase, which precharges every domino cell before the first capture after release. OpenSTA does not time the flops' RN to Q arcs into the domino inputs, so this rule is not among the checks above. The `reset` bench (`benches/reset.sp`) holds it on a slice of the block, two launching STA_X_X_DFR_X1 into DOM_N_F_AN2_X1 clocked through STA_X_X_IN1_X2 and captured by a third flop, all extracted: `signoff sim signoff/jedom.toml reset` read `reset.errors` = 0 at all three corners with RN held low through one CLK high phase, and `reset.stale_captures` = 1 at each with RN released while CLK was still parked.
