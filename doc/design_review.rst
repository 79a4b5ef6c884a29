Design review findings
======================

The plan has had two reviews. This table keeps each finding with the case that showed it, its fix, and the test or run that now covers it. A row whose part is not built yet says so, and its case stands in ``signoff/pending`` until the part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 28 16

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - A PMOS gate at the band top had 0.18 um of pSD enclosure (pSD.i asks 0.30), and an NMOS gate at 0.36 um sat 0.18 um from a staggered tap's pSD (pSD.j asks 0.30, Gat.d missed by 0.04).
     - high
     - pSD top edge at 4.41 um, NMOS band from 0.48 um, every template number derived or checked against the rule table.
     - ``tests/test_template.py`` (each binding rule nudged 5 nm past and 5 nm inside), ``jedom.template.checks`` at every generation, and signoff's drc and abutment on both cells in ``make test``.
     - covered
   * - 2
     - Without the inner precharge device the dynamic node drooped only 0.9% to 7.3%, so the 10% droop row could not fail.
     - high
     - A binding row on the inner node, ``nand.x_precharge_pct`` at least 90.
     - The nand bench and the fault ``inner_precharge_deleted``. On the schematic at all three corners the figure reads 99.94% to 99.98% with PX and -35.0% to -9.0% without it.
     - schematic only, until the cell is drawn and the fault patch covers its generator
   * - 3
     - signoff probes inner nets of a layout fault only where they are labelled, so ``yb`` and ``x`` could not be read in a fault copy.
     - high
     - Every domino and study cell labels its dynamic and inner nodes with Metal1 text, not LEF pins.
     - ``Cell.inner_label`` in the drawing code; the label test comes with the first domino cell.
     - not built yet
   * - 4
     - With A at the output the manual's pattern never shares charge at 5.5 ns.
     - high
     - NB at the dynamic node and NA below it in every NAND.
     - The nand bench, whose stimulus ``tests/test_nand_bench.py`` holds to the manual, section 1, Table 5, with A low, B high and CLK high at 5.5 ns. Without PX the schematic's ``yb`` droops by 0.6% to 2.2% in that window.
     - schematic only, until the cell is drawn
   * - 5
     - The two-equation estimate gave C_X between 0.03 and 0.37 of a direct measurement.
     - high
     - Drop taken as a difference of two evaluations, solved twice, reported beside a direct current-step measurement.
     - The share bench and the solver's tests on ideal capacitors.
     - not built yet
   * - 6
     - P0's own off current held the dynamic node up when P0 was wide, so deleting the keeper was missed.
     - medium
     - ``hold.restore_ns`` at most 5 after a noise pulse, bound to the fault ``keeper_deleted``.
     - The hold bench and the fault.
     - not built yet
   * - 7
     - Keeper contention was judged at ss and 125 C, where the keeper-to-tree ratio was lowest.
     - medium
     - ``signoff/domino.toml`` at tt, sf (1.08 V, -40 C) and fs (1.32 V, 125 C).
     - The domino configuration.
     - not built yet
   * - 8
     - The loader would stop on Act.d, an area of 0.122 um2, for being off the 5 nm grid.
     - medium
     - Each rule carries its unit, and only lengths are held to the grid.
     - ``tests/test_rules.py`` (an area passes, a length 2 nm off the grid fails, one on it passes) and the transcription cases against the kit's deck.
     - covered
   * - 9
     - 7 by 7 constraint tables at 1 ps needed about 56,000 runs, 260 CPU minutes against a 60-minute CI.
     - high
     - 3 by 3 constraint tables searched to 2 ps from seeded brackets, and a budget of 8,000 runs held by a test.
     - ``jedom/char/plan.py`` and ``tests/test_plan.py``. The plan counts 7,182 runs for the whole library at three corners. One transient run of the extracted inverter cost 0.27 to 0.31 CPU seconds in ``build/char/cost.json`` of two ``.ci/run`` runs on a clean clone under ``taskset -c 0,1``, and the plan takes the higher.
     - covered for the count; the constraint search comes with the first flip-flop
   * - 10
     - The leakage ratio was 0/0 for cells without devices.
     - low
     - No ratio for the tap and fill cells, and no logic check where there is no output.
     - The tap cell has no leakage row, and signoff's logic check reports it as having no output.
     - covered for the tap; fill cells not built yet

Second review
-------------

The second review read the plan and the specification and simulated nothing. None of its parts is built yet, so no case could be run. Each case holds for the plan as written. The rule that answers it is given here, and its row in ``signoff/pending`` stays until the part and its check land.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 20 10

   * - #
     - case
     - rule for the part
     - pending row
     - status
   * - 1
     - NP stages have bare dynamic nodes. Parked with CLK low, DCLK is high and every NP stage evaluates indefinitely, with only off currents holding its node, and no row tests it.
     - Every N and P dynamic node gets a keeper of its polarity with its feedback inverter. Each NP cell gets hold and restore rows at the skewed corner that is worst for each polarity.
     - ``todo:cell:DYN_NP_U_AN4_X1`` and the other DYN cells
     - not built yet
   * - 2
     - A setup or hold search that passes on the final value alone settles beside the metastable point, where CLK to Q is well beyond its table.
     - A search point passes only if the output is correct and CLK to Q lies within 10% of its delay with relaxed data, at the same slews and load.
     - ``todo:cell:STA_X_X_DFR_X1``
     - not built yet
   * - 3
     - The block parks CLK low, so DCLK is high and every domino cell rests in evaluation, while leakage is measured only with the cell's clock low.
     - Domino cells are characterised with their clock pin low and high over every legal input state. ``leak_AN2`` takes the worst, and Liberty carries both sets. ``jedom/char/leakage.py`` reaches each state by an operating point from the end of a transient, for the characteriser and the ``leakage`` bench, and ``tests/test_leakage.py`` compares one evaluated state with a 2 ms parked transient.
     - ``jedom:spec:leak_AN2``
     - built, run on the schematic until the layout lands
   * - 4
     - A small noise pulse gives a small droop that recovers within 5 ns even with a keeper six times too weak, and at sf a fixed pulse may not droop the node at all.
     - At each corner and input, the hold bench searches the pulse amplitude that droops ``yb`` by 20% of VDD with Y still low, and fails where that droop is not reached.
     - ``jedom:spec:hold_restore``
     - not built yet
   * - 5
     - Liberty gives domino cells no minimum precharge time, so a short clock-low phase leaves the dynamic node partly charged and STA reports nothing.
     - Each domino clock pin gets the minimum CLK low width that fully precharges ``yb`` and ``x`` at every corner as ``min_pulse_width_low`` (high for CLKB), checked in the block's STA.
     - ``todo:cell:DOM_N_F_AN2_X1``
     - not built yet
