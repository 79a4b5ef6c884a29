# jedom

jedom is a cell library for IHP SG13G2 with keeper-protected domino logic and fully static flip-flops, on a row template of its own (`JedomSite`, 0.48 by 4.62 um). Every cell is drawn by its own Python generator from the rule table in `tech/rules.toml` and the template in `tech/template.toml`, characterised with ngspice on the netlist that `signoff extract` writes, and judged by `signoff run`.

## Building and testing

On a fresh machine, from the repository root:

    make          # Python environment, GDS, LEF, extraction, characterisation, Liberty, Verilog, routed block
    make test     # kit neighbours' netlists, pytest, the block's timing check, signoff run on both configurations, then the pending list

`make views` copies the rebuilt LEF, Verilog and Liberty over the committed ones after a change that moves them. `make neighbours` runs each cell and its kit neighbour (`sg13g2_inv_2`, `sg13g2_and2_1`, `sg13g2_dfrbp_1`, `sg13g2_buf_4`) through the same characterisation for comparison. The kit's flip-flop is described for our characteriser in `kit/`. Each cell's `notes.md` has the figures.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with the kit's OSDI models | characterisation and the tests' second simulations |
| Magic and Netgen | extraction and LVS inside signoff |
| KLayout | the kit's DRC deck inside signoff, and streaming the block's GDS |
| OpenROAD 26Q2 | placing and routing the block, antenna check and parasitic extraction |
| OpenSTA 3.1.0 | the block's timing at three corners |
| Python 3.11 with venv | generators and characterisation; `make` installs gdstk, liberty-parser and pytest from PyPI |
| GNU make, patch | the build and signoff's fault copies |

`PDK_ROOT` must hold `ihp-sg13g2`. No package has been replaced by another. We read Liberty back with liberty-parser 0.0.29, which reads every file we write.

## Adding a cell

A cell is a folder `cells/CELL/` with its definition, generator and hand-written CDL, and one entry in the `[library]` list of `signoff/jedom.toml`. A study cell, whose definition sets `study = true`, is drawn and signed off in `signoff/domino.toml` but is not characterised or shipped. The Makefile, the tests and the run plan find it from the folder. `tests/test_definition.py` holds the CDL's port order and `*.PININFO` and the signoff configuration to the definition, and names the cell where they disagree.

## Where things are

| path | content |
|---|---|
| `tech/` | rule table, layer map, row template, site LEF |
| `jedom/` | rule loader, template checks, drawing code, LEF, Liberty and Verilog writers |
| `jedom/char/` | characterisation, the run plan, kit-neighbour comparison and the `leakage` bench |
| `cells/CELL/` | definition (`CELL.toml`: class, ports in schematic order, functions, characterisation settings), generator, schematic, LEF, Verilog, notes |
| `lib/` | Liberty at the three corners |
| `block/` | the routed block: netlist generator, OpenROAD flow, SDC, GDS streaming, OpenSTA script and our timing check |
| `signoff/` | the library's configuration, the domino configuration at skewed corners, the locked limits and the pending list |
| `benches/` | ngspice decks that signoff runs at every corner, each printing the figures that the spec rows bind |
| `kit/` | definitions of kit cells that `make neighbours` characterises as flip-flops |
| `tests/` | pytest cases, their inputs in `tests/cases/`, files copied from elsewhere in `tests/fixtures/`, fault patches in `tests/faults/` |
| `doc/` | design review table and the charge-sharing study |
