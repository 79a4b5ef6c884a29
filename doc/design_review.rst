Design review findings
======================

The plan has had four reviews. These tables keep each finding, numbered as the review numbers it, with the case that showed it, its fix, and the test or run that now covers it. A row whose part is not built yet says so, and its case stands in ``signoff/pending`` until the part lands.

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
     - The nand bench on the extracted cell and the fault ``inner_precharge_deleted``, whose patch removes PX from the schematic and the generator. In ``signoff run signoff/jedom.toml`` the row reads 99.97% to 99.99% at all 18 points, and the fault is caught at -34.7% to -8.4%.
     - covered
   * - 3
     - signoff probes inner nets of a layout fault only where they are labelled, so ``yb`` and ``x`` could not be read in a fault copy.
     - high
     - Every domino and study cell labels its dynamic and inner nodes with Metal1 text, not LEF pins.
     - ``Cell.inner_label`` in the drawing code, and ``tests/test_layout.py`` (``yb`` and ``x`` of every cell with named nodes are Metal1 text on Metal1, and not pins). The fault copy of ``inner_precharge_deleted`` is probed through these labels.
     - covered
   * - 4
     - With A at the output the manual's pattern never shares charge at 5.5 ns.
     - high
     - NB at the dynamic node and NA below it in every NAND.
     - The generator and schematic put NB at ``yb``. The nand bench's stimulus is held by ``tests/test_nand_bench.py`` to the manual, section 1, Table 5, with A low, B high and CLK high at 5.5 ns. Without PX, the extracted cell's ``yb`` droops by 0.96% to 1.50% in that window (``signoff sim signoff/jedom.toml nand`` in a copy with the fault's patch), so the pattern does share charge there.
     - covered
   * - 5
     - The two-equation estimate gave C_X between 0.03 and 0.37 of a direct measurement.
     - high
     - Drop taken as a difference of two evaluations, solved twice, reported beside a direct current-step measurement.
     - ``benches/share.sp`` on the study cell DYN_N_F_ND2_X1 with ``jedom/share.py`` as its post script, in ``signoff run signoff/domino.toml``, and ``tests/test_share.py``, which runs the deck and the solver on ideal capacitors and switches and gets C_X and C_Y back within 2% in either order. On the extracted cell the direct measurement gives C_X of 1.30 fF and C_Y of 1.64 fF at all five corners, and neither solution comes near it: at three corners the drop is larger at 2 fF than at 1 fF, so no positive pair exists, and at the two cold corners the solutions are 0.73 to 10 times the direct figures. The charged copy's y rises above VDD by more than P0's threshold, so P0 returns charge that the difference of the two evaluations does not cancel. ``doc/study.md`` sets out the figures.
     - built; the case study's solution does not hold on the extracted cell
   * - 6
     - P0's own off current held the dynamic node up when P0 was wide, so deleting the keeper was missed.
     - medium
     - ``hold.restore_ns`` at most 5 after a noise pulse, bound to the fault ``keeper_deleted``.
     - ``benches/hold.sp`` in ``signoff run signoff/jedom.toml`` at 125 C, where yb came back within 0.438 to 0.899 ns over the three corners and both inputs. The fault ``keeper_deleted`` removes PK from the schematic and the generator, and signoff's faults check catches it through ``hold_restore``, since yb then does not come back within the run.
     - covered in the library configuration; the skewed corners come with ``signoff/domino.toml``
   * - 7
     - Keeper contention was judged at ss and 125 C, where the keeper-to-tree ratio was lowest.
     - medium
     - ``signoff/domino.toml`` at tt, sf (1.08 V, -40 C) and fs (1.32 V, 125 C).
     - ``signoff run signoff/domino.toml`` runs the ``nand`` and ``hold`` benches on the extracted DOM_N_F_AN2_X1 at tt and the four skewed corners. Y was right in every evaluation window, x ended every precharge above 99.97% of VDD, and yb came back within 0.446 to 0.856 ns after the searched pulse at every corner, at 125 C as the hold rows set. Both the hold rows at fs 1.32 V and the evaluation rows at sf 1.08 V pass with the keeper as drawn, so its size is unchanged.
     - covered
   * - 8
     - The loader would stop on Act.d, an area of 0.122 um2, for being off the 5 nm grid.
     - medium
     - Each rule carries its unit, and only lengths are held to the grid.
     - ``tests/test_rules.py`` (an area passes, a length 2 nm off the grid fails, one on it passes) and the transcription cases against the kit's deck.
     - covered
   * - 9
     - 7 by 7 constraint tables at 1 ps needed about 56,000 runs, 260 CPU minutes against a 60-minute CI.
     - high
     - 3 by 3 constraint tables searched to 1 ps from seeded brackets, and a budget of 8,000 runs held by a test.
     - ``jedom/char/plan.py`` and ``tests/test_plan.py``. A seeded search runs its seed and steps out from it. At the first corner the first row and column of a table get brackets as wide as the slew step. At the others their seeds take the first corner's steps and the plan counts narrow brackets. The plan counts 7,896 runs for the whole library at three corners, every seeded bracket holding its answer. ``make`` took 769 runs for STA_X_X_DFR_X1 against its planned 666, because points at 1.5 ns slew miss their narrow brackets. At that overrun the four flip-flops bring the library to about 8,440 runs. In ``build/char/cost.json`` of ``.ci/run`` on a clean clone of 2d31476 under ``taskset -c 0,1``, one run of the extracted inverter cost 0.48 CPU seconds and one of the extracted flip-flop 7.14, 5,494 CPU seconds over its 769 runs, and the whole run took 4,432 s on a machine that ran the earlier characteriser about 1.9 times slower than before. STA_X_X_BU1_X4 and STA_X_X_TIE_X1 took 150 and 3 runs in ``make``, as the plan counts them.
     - open: the measured count runs over the plan, and the locked pending list has no row for a budget
   * - 10
     - The leakage ratio was 0/0 for cells without devices.
     - low
     - No ratio for the tap and fill cells, and no logic check where there is no output.
     - The tap cell and PHY_X_X_FILL_X1 and PHY_X_X_FILL_X2 have no leakage row and no place in the ``leakage`` bench, whose pairs name only cells with devices, and signoff's logic check reports them as having no output. The bench forms ``leakage.STA_X_X_IN1_X2_ratio`` (0.679) and ``leakage.DOM_N_F_AN2_X1_ratio`` (0.860) in ``signoff run signoff/jedom.toml``.
     - covered

Second review
-------------

The second review read the plan and the specification and simulated nothing. Each case held for the plan as written, and the rule that answers it is given here. A row's pending entry stays in ``signoff/pending`` until the part and its check land.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 20 10

   * - #
     - case
     - rule for the part, and what covers it
     - pending row
     - status
   * - 11
     - NP stages have bare dynamic nodes. Parked with CLK low, DCLK is high and every NP stage evaluates indefinitely, with only off currents holding its node, and no row tests it.
     - Every N and P dynamic node gets a keeper of its polarity with its feedback inverter. Each NP cell gets hold and restore rows at the skewed corner that is worst for each polarity.
     - ``todo:cell:DYN_NP_U_AN4_X1`` and the other DYN cells
     - not built yet
   * - 12
     - A setup or hold search that passes on the final value alone settles beside the metastable point, where CLK to Q is well beyond its table.
     - A search point passes only if Q and QN end at their levels and each crosses within 10% of its delay with relaxed data, at the same slews and load. ``jedom/char/sequential.py`` applies this to setup, hold and recovery of STA_X_X_DFR_X1, and ``tests/test_sequential.py`` holds the criterion (11% over fails, 9% passes), a bracket that misses, a garbled measurement, and the setup and hold of a rising D at the first table point against sweep decks that print CLK to Q at every step (51 and 29 ps in ``make``, swept 52 and 29 ps). On the same setup sweep a bare final-value window passes down to 0 ps, where CLK to Q is 589 ps against 163 ps relaxed. In ``signoff run signoff/jedom.toml`` the cell works at every sampled constraint and is disturbed 30% short of it, at all three corners.
     - none
     - covered
   * - 13
     - The block parks CLK low, so DCLK is high and every domino cell rests in evaluation, while leakage is measured only with the cell's clock low.
     - Domino cells are characterised with their clock pin low and high over every legal input state, and Liberty carries both sets with ``when``. ``jedom/char/leakage.py`` reaches each state by an operating point from the end of a transient, for the characteriser and the ``leakage`` bench, and ``tests/test_leakage.py`` compares one evaluated state with a 2 ms parked transient. In ``signoff run signoff/jedom.toml`` the worst state of DOM_N_F_AN2_X1 is an evaluated one, CLK high with A = 1 and B = 0, at 140.9 pW, and ``leak_AN2`` reads 0.860.
     - none
     - covered
   * - 14
     - A small noise pulse gives a small droop that recovers within 5 ns even with a keeper six times too weak, and at sf a fixed pulse may not droop the node at all.
     - At each corner and input, the hold bench searches the pulse amplitude that droops ``yb`` by 20% of VDD with Y still low, in twelve halvings, and prints a word in place of the figure where that droop is not reached, so the row fails. ``tests/test_hold_bench.py`` runs the same search on an ideal RC node: the restore agrees with RC ln(droop / 2%) within 3%, and a pull 2% short of the droop prints no figure.
     - none in the library configuration
     - covered
   * - 15
     - Liberty gives domino cells no minimum precharge time, so a short clock-low phase leaves the dynamic node partly charged and STA reports nothing.
     - ``min_pulse_width_low`` on CLK at every corner, searched to 1 ps by ``jedom/char/domino.py`` (0.498, 0.796 and 0.348 ns at the typical, slow and fast corners in ``make``). signoff notes the width as not simulated, so ``tests/test_domino.py`` runs a second deck at the typical corner: the cell works at the Liberty value and is disturbed 30% short of it. In the routed block, ``block/timing.py`` holds every domino clock pin's low phase to that value, as in finding 16.
     - none
     - covered

Review of the second-review fixes
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 20 10

   * - #
     - case
     - rule for the part, and what covers it
     - pending row
     - status
   * - 16
     - OpenSTA checks pulse width only where a clock network ends, so it never checks the precharge width at a domino clock pin.
     - ``block/timing.py`` forms the low phase at every domino clock pin from OpenSTA's early rise and late fall and compares it with ``min_pulse_width_low`` of that corner's Liberty. ``test_short_dclk_low_phase_fails_only_the_precharge_width`` in ``tests/test_block_timing.py`` runs OpenSTA on a slice whose DCLK low phase is shorter than the Liberty value and must fail, and ``test_hand_case_slacks_follow_the_arrivals_and_the_corner_values`` holds the slacks to a hand calculation. In ``make test`` the routed block's worst precharge slack is 0.761, 0.462 and 0.907 ns at the typical, slow and fast corners.
     - none
     - covered
   * - 17
     - The data check on monotonic inputs was timed against the wrong DCLK edges.
     - Replaced by the fix of finding 19. The case itself, extra delay on the wire to one domino clock pin, is ``test_skewed_domino_clock_lets_an_input_fall_in_evaluation`` in ``tests/test_block_timing.py``: an inverter pair and a load on ``second_0/CLK`` let its inputs fall in evaluation, and the check fails on exactly those two inputs at all three corners.
     - none
     - replaced, and its case covered
   * - 18
     - A reset with the clock parked left domino outputs stale.
     - RN stays low through at least one full CLK high phase, written in the cell's notes and the block's notes. ``benches/reset.sp`` runs a flop, domino, flop slice of extracted cells and reads ``reset.errors`` = 0 at all three corners with the reset cycle, and ``reset.stale_captures`` = 1 without it (``signoff sim signoff/jedom.toml reset``). ``tests/test_reset_bench.py`` holds the stimulus to the rule and checks one capture of each kind in a second simulation.
     - none
     - covered

Review of the newest fixes
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 20 10

   * - #
     - case
     - rule for the part, and what covers it
     - pending row
     - status
   * - 19
     - OpenSTA 3.1.0 times ``non_seq`` groups half a period off on a pin clocked through an inverter, and its edge choice for ``set_data_check`` is not stable.
     - The input rule stays out of Liberty and the SDC. Its setup is characterised at every corner and kept in the cell's definition. ``block/timing.py`` takes the arrivals of each falling domino input and of both DCLK edges at its cell from OpenSTA, and requires the fall after the latest DCLK fall and before the earliest following DCLK rise less the setup. ``tests/test_block_timing.py`` holds a legal case to hand-calculated slacks, shifts the clock waveform without moving them, and fails the skewed case of finding 17. In ``make test`` the routed block's worst input-rule slack is 0.095, 0.158 and 0.055 ns at the typical, slow and fast corners, after a build with one DCLK inverter for all 24 domino cells failed it by 7 to 18 ps.
     - none
     - covered
   * - 20
     - A hold of the input rule cannot be disturbed 30% short, because a fall after yb has discharged moves nothing.
     - The hold is the rule value, 0 ns after the CLK fall, kept in the cell's definition and checked by edge and sense in ``tests/test_domino.py``: at the typical corner a fall 50 ps after the CLK fall gives a correct next evaluation, and one 100 ps before it leaves Y high where the function gives 0. The setup keeps the 30% test, in the same file.
     - none
     - covered
   * - 21
     - Long-channel NMOS feedback devices leak four to ten times more.
     - Longer channels only on PMOS feedback devices, and NMOS feedback made weak by two minimum devices in series.
     - STA_X_X_DFR_X1 has 0.26 um PMOS feedback devices and pairs of 0.15 by 0.13 um NMOS, held in its schematic by ``tests/test_schematic.py``, which fails a copy with one long NMOS or a minimum-length PMOS. ``leakage.STA_X_X_DFR_X1_ratio`` reads 0.759 in ``signoff run signoff/jedom.toml``.
     - none
     - covered
   * - 22
     - The precharge-width script checked the wrong phase at CLKB pins.
     - The phase follows the attribute that the pin carries. ``test_clkb_pin_is_held_to_its_high_phase`` in ``tests/test_block_timing.py`` runs OpenSTA on a case cell with a CLKB pin carrying ``min_pulse_width_high``, which passes when legal and fails on its high phase when short. No shipped cell has a CLKB pin yet.
     - none
     - covered
   * - 23
     - At 1.5 ns, STA_X_X_DFR_X1 transitions ran up to 3.4 ps long and a fast hold 3.9 ps optimistic.
     - Each run's step follows its measured output edges and each search resolves 1 ps. ``tests/test_resimulation.py`` re-simulates the entries.
     - none
     - covered
   * - 24
     - STA_X_X_DFR_X1's slow removal entry lost the reset, because the slave resolved after the run ended.
     - Removal copies carry recent histories and are watched until Q and QN settle. ``tests/test_resimulation.py`` re-simulates the point.
     - none
     - covered
