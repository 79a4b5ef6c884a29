import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from jedom import definition as definitions
from jedom import liberty, verilog
from jedom.char import cell as cells
from jedom.char import neighbour, plan, sequential
from jedom.char.plan import Plan
from jedom.char.spice import CharError, Runner, corners, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "STA_X_X_DFR_X1"
TYPICAL = corners()[0]
VDD = TYPICAL.vdd
RESOLUTION = sequential.RESOLUTION_NS


def load(name):
    return cells.load(name, CASES / name)


# SEARCH

def run_search(search, passes):
    calls = []

    def step(values):
        calls.append(values["only"])
        return {"only": passes(values["only"])}

    return sequential.together({"only": search}, step), calls


def test_wide_bracket_lands_within_the_resolution_above_the_limit():
    found, calls = run_search(sequential.least_passing(-0.4, 0.624), lambda value: value >= 0.0371)
    assert 0.0371 <= found["only"] <= 0.0371 + RESOLUTION
    assert len(calls) == plan.steps(plan.FIRST_BRACKET_PS) - 1
    assert -0.4 not in calls and 0.624 not in calls


@pytest.mark.parametrize("limit, end", [(-0.3995, -0.4), (0.6235, 0.624)])
def test_wide_bracket_runs_the_end_it_closes_on(limit, end):
    found, calls = run_search(sequential.least_passing(-0.4, 0.624), lambda value: value >= limit)
    assert limit <= found["only"] <= limit + RESOLUTION
    assert len(calls) == plan.steps(plan.FIRST_BRACKET_PS) and calls[-1] == end


@pytest.mark.parametrize("limit", [0.0305, 0.0371, 0.0455, 0.0465, 0.0615])
def test_seeded_bracket_that_holds_the_answer_takes_the_planned_runs(limit):
    found, calls = run_search(sequential.least_passing(0.030, 0.062, seeded=True), lambda value: value >= limit)
    assert limit <= found["only"] <= limit + RESOLUTION
    assert len(calls) == plan.steps(plan.SEEDED_BRACKET_PS)
    assert calls[0] == pytest.approx(0.046)


def test_result_lies_one_resolution_above_a_failing_run():
    for limit in (0.0305, 0.0371, 0.0615, 0.150, -0.100):
        found, calls = run_search(sequential.least_passing(0.030, 0.062, seeded=True), lambda value: value >= limit)
        failing = [value for value in calls if value < limit]
        assert found["only"] in calls and max(failing) >= found["only"] - RESOLUTION - 1e-12


@pytest.mark.parametrize("limit", [0.150, -0.100])
def test_seeded_bracket_that_misses_the_answer_widens_and_finds_it(limit):
    found, calls = run_search(sequential.least_passing(0.030, 0.062, seeded=True), lambda value: value >= limit)
    assert limit <= found["only"] <= limit + RESOLUTION
    assert found["only"] not in (0.030, 0.062)
    assert len(calls) > plan.steps(plan.SEEDED_BRACKET_PS)


def test_seeded_bracket_wider_than_the_wide_one_steps_up_to_twice_its_span():
    found, _ = run_search(sequential.least_passing(0.0, 1.32, seeded=True), lambda value: value >= 4.5)
    assert 4.5 <= found["only"] <= 4.5 + RESOLUTION
    with pytest.raises(CharError, match="still fails at"):
        run_search(sequential.least_passing(0.0, 1.32, seeded=True), lambda value: value >= 9.0)


@pytest.mark.parametrize("limit, message", [(3.0, "still fails at"), (-3.0, "still passes at")])
def test_seeded_bracket_that_cannot_reach_the_answer_fails_rather_than_returning_an_end(limit, message):
    with pytest.raises(CharError, match=message):
        run_search(sequential.least_passing(0.030, 0.062, seeded=True), lambda value: value >= limit)


@pytest.mark.parametrize("passes, message", [(lambda value: True, "passes at the low end"),
                                             (lambda value: False, "fails at the high end")])
def test_wide_bracket_with_an_end_on_the_wrong_side_fails(passes, message):
    with pytest.raises(CharError, match=message):
        run_search(sequential.least_passing(-0.4, 0.624), passes)


def test_searches_side_by_side_share_their_runs():
    limits = {"setup": 0.0371, "hold": 0.0005}
    runs = []

    def step(values):
        runs.append(dict(values))
        return {name: value >= limits[name] for name, value in values.items()}

    found = sequential.together({name: sequential.least_passing(0.0, 0.064) for name in limits}, step)
    for name, limit in limits.items():
        assert limit <= found[name] <= limit + RESOLUTION
    assert len(runs) == plan.steps(64)


def test_a_search_that_ends_early_drops_out_of_later_runs():
    runs = []

    def step(values):
        runs.append(set(values))
        return {name: value >= 0.01 for name, value in values.items()}

    sequential.together({"wide": sequential.least_passing(0.0, 0.064),
                         "narrow": sequential.least_passing(0.0, 0.016)}, step)
    assert runs[0] == {"wide", "narrow"} and runs[-1] == {"wide"}


# PASS CRITERION

RELAXED = {"q_delay": 200e-12, "qn_delay": 250e-12}
LEVELS = {"q": 1, "qn": 0}


def capture(**changed):
    values = {"q_delay": 200e-12, "qn_delay": 250e-12, "q_end": VDD, "qn_end": 0.0}
    return {**values, **changed}


@pytest.mark.parametrize("share, passes", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
@pytest.mark.parametrize("pin", ["q", "qn"])
def test_delay_band_of_the_relaxed_capture(pin, share, passes):
    measured = capture(**{f"{pin}_delay": RELAXED[f"{pin}_delay"] * share})
    assert sequential.capture_passes(measured, RELAXED, VDD, LEVELS) == passes


@pytest.mark.parametrize("changed", [
    {"q_end": 0.9 * VDD - 1e-4},
    {"qn_end": 0.1 * VDD + 1e-4},
    {"q_delay": None},
    {"qn_delay": None},
])
def test_capture_just_past_a_limit_fails(changed):
    assert not sequential.capture_passes(capture(**changed), RELAXED, VDD, LEVELS)


def test_capture_just_inside_the_rails_passes():
    assert sequential.capture_passes(capture(q_end=0.9 * VDD + 1e-4, qn_end=0.1 * VDD - 1e-4), RELAXED, VDD, LEVELS)


def test_a_late_output_at_the_right_level_fails():
    # The bare final-value criterion would pass this point beside the metastable one.
    assert not sequential.capture_passes(capture(q_delay=300e-12, qn_delay=380e-12), RELAXED, VDD, LEVELS)


def steady(**changed):
    values = {"q_peak": 0.1 * VDD - 1e-4, "qn_peak": 0.9 * VDD + 1e-4, "q_end": 0.01 * VDD - 1e-4,
              "qn_end": 0.99 * VDD + 1e-4}
    return {**values, **changed}


def test_steady_outputs_just_inside_both_bands_pass():
    assert sequential.steady_passes(steady(), VDD, {"q": 0, "qn": 1})


@pytest.mark.parametrize("changed", [
    {"q_peak": 0.1 * VDD + 1e-4},
    {"qn_peak": 0.9 * VDD - 1e-4},
    {"q_end": 0.01 * VDD + 1e-4},
    {"qn_end": 0.99 * VDD - 1e-4},
])
def test_steady_output_just_past_a_band_fails(changed):
    assert not sequential.steady_passes(steady(**changed), VDD, {"q": 0, "qn": 1})


def test_steady_output_that_has_not_settled_back_fails():
    # A flop that flips late is still on its way up at the end of the watch.
    assert not sequential.steady_passes(steady(q_peak=0.08 * VDD, q_end=0.08 * VDD), VDD, {"q": 0, "qn": 1})


# WORST CASE

@pytest.mark.parametrize("values, expected", [
    ({"c0d0": 4.68e-10, "c1d0": 3.44e-10}, ("c0d0", 4.68e-10)),
    ({"c1d0": 3.44e-10, "c0d0": 4.68e-10}, ("c0d0", 4.68e-10)),
    ({"capture0": 0.152, "capture1": 0.116}, ("capture0", 0.152)),
    ({"capture1": 0.116, "capture0": 0.152}, ("capture0", 0.152)),
])
def test_worst_picks_the_largest_in_either_order(values, expected):
    assert sequential.worst(values, "case") == expected


@pytest.mark.parametrize("values", [{}, {"c0d0": 4.68e-10, "c1d0": None}])
def test_worst_of_a_missing_value_fails(values):
    with pytest.raises(CharError, match="case: no value"):
        sequential.worst(values, "case")


# MEASURES

SEARCH_MEASURES = ["relaxed1_q_at", "relaxed1_q_end", "relaxed1_qn_at", "relaxed1_qn_end",
                   "setup_rise_q_at", "setup_rise_q_end", "setup_rise_qn_at", "setup_rise_qn_end"]
OPTIONAL = [name for name in SEARCH_MEASURES if name.endswith("_at")]
CAPTURES = {"relaxed1": 1, "setup_rise": 1}


@pytest.fixture
def flop():
    return load("seq_good")


def judged(flop, log):
    values = parse((CASES / log).read_text(), SEARCH_MEASURES, "search", OPTIONAL)
    relaxed = sequential.relaxed_captures(flop, values, CAPTURES, 2.5, "search")
    return sequential.judge(flop, VDD, values, ["setup_rise"], CAPTURES, 2.5, relaxed)


def test_search_measures_are_read_and_judged(flop):
    # 161.9 ps against 145.9 ps relaxed is 11% late
    assert judged(flop, "seq_search.log") == {"setup_rise": False}


def test_an_output_that_never_crossed_reads_as_a_failing_point(flop):
    assert judged(flop, "seq_search_no_crossing.log") == {"setup_rise": False}


def test_garbled_search_measure_stops(flop):
    with pytest.raises(CharError, match="search: no value for setup_rise_q_end"):
        judged(flop, "seq_search_garbled.log")


def test_relaxed_capture_that_never_moved_stops(flop):
    values = parse((CASES / "seq_search.log").read_text(), SEARCH_MEASURES, "search", OPTIONAL)
    values["relaxed1_qn_at"] = None
    with pytest.raises(CharError, match="relaxed capture never moved QN"):
        sequential.relaxed_captures(flop, values, CAPTURES, 2.5, "search")


# REMOVAL COPIES

REMOVAL_SLEWS = {"sharp": (0.01, 0.01, 0.08), "slow pin": (1.5, 0.01, -0.17), "slow clock": (0.01, 1.5, 0.32)}
STEPPING = (0.004, 1.12, 0.05)

# Times in a deck are printed to six figures
PRINTED = 1e-4


def removal_deck(pin_slew, clock_slew, removal, cases=("recovery", "removal")):
    spec = cells.load(CELL)
    values = {case: {"recovery": 0.035, "removal": removal}[case] for case in cases}
    return sequential.async_constraint_deck(spec, TYPICAL, Path("x.spice"), pin_slew, clock_slew, 0.0005,
                                            values, STEPPING)


def ramp_of(slew):
    return slew / 0.6


def source(text, name):
    """PWL points of a source as (ns, V)."""
    line = re.search(rf"^{name} \S+ 0 PWL\((.*)\)$", text, re.M).group(1).split()
    return [(float(line[k][:-1]), float(line[k + 1])) for k in range(0, len(line), 2)]


@pytest.mark.parametrize("pin_slew, clock_slew, removal", REMOVAL_SLEWS.values(), ids=REMOVAL_SLEWS)
def test_removal_copies_carry_their_histories(pin_slew, clock_slew, removal):
    text, measures, _, captures, middle, fine = removal_deck(pin_slew, clock_slew, removal)
    assert {name: level for name, level in captures.items() if name.startswith("removal")} == \
        {"removal_rest": 0, "removal_data": 0, "removal_assert": 0}
    assert re.search(rf"^Vd_removal_rest \S+ 0 {VDD:g}$", text, re.M)
    (moved,) = crossings([(time, volts / VDD) for time, volts in source(text, "Vd_removal_data")], 0.5)
    assert moved == pytest.approx(middle - sequential.DATA_AHEAD_NS, abs=PRINTED)
    reset = source(text, "Vrn_removal_assert")
    assert all(later[0] > earlier[0] for earlier, later in zip(reset, reset[1:])), reset
    start_up, asserted, released = crossings([(time, volts / VDD) for time, volts in reset], 0.5)
    assert released == pytest.approx(middle + removal, abs=PRINTED)
    second = middle - ramp_of(clock_slew) / 2
    assert asserted == pytest.approx(min(second, released - ramp_of(pin_slew) / 2) - sequential.ASSERT_AHEAD_NS,
                                     abs=PRINTED)
    captured, _, edge = crossings([(time, volts / VDD) for time, volts in source(text, "Vclk_removal_assert")], 0.5)
    assert start_up < captured < asserted and edge == pytest.approx(middle, abs=PRINTED)
    for copy in sequential.REMOVAL_COPIES:
        assert {f"{copy}_{pin}_{kind}" for pin in ("q", "qn") for kind in ("peak", "end")} <= set(measures)
    for moved in (middle - sequential.DATA_AHEAD_NS, asserted, released):
        assert sequential.inside(fine, moved, moved)


def test_removal_is_watched_four_responses_after_its_last_edge():
    text, _, _, _, middle, _ = removal_deck(0.01, 0.01, 0.08)
    stop = float(re.search(r"^\.tran \S+ (\S+)n", text, re.M).group(1)) - sequential.TAIL_NS
    assert stop == pytest.approx(middle + 0.08 + ramp_of(0.01) + sequential.WATCH_RESPONSES * STEPPING[1],
                                 abs=PRINTED)
    text, _, _, _, middle, _ = removal_deck(0.01, 0.01, 0.08, cases=("recovery",))
    stop = float(re.search(r"^\.tran \S+ (\S+)n", text, re.M).group(1)) - sequential.TAIL_NS
    assert stop < middle + 1.5 and "removal_" not in text


@pytest.mark.parametrize("lost", [None, *sequential.REMOVAL_COPIES])
def test_removal_holds_only_where_every_copy_holds(flop, lost):
    captures = {copy: 0 for copy in sequential.REMOVAL_COPIES}
    values = {f"{copy}_{pin}_{kind}": (VDD if pin == "qn" else 0.0)
              for copy in sequential.REMOVAL_COPIES for pin in ("q", "qn") for kind in ("peak", "end")}
    if lost:
        values[f"{lost}_q_peak"] = 0.2 * VDD
    assert sequential.judge(flop, VDD, values, ["removal"], captures, 2.5, {}) == {"removal": lost is None}


def test_removal_measure_missing_from_the_log_stops():
    _, measures, optional, _, _, _ = removal_deck(0.01, 0.01, 0.08, cases=("removal",))
    log = "\n".join(f"{name} = 1.0e-01" for name in measures if name != "removal_assert_qn_end")
    with pytest.raises(CharError, match="removal_assert_qn_end"):
        parse(log, measures, "removal", optional)


# WAVEFORMS

def crossings(points, level):
    """50% crossing times of a PWL given as (ns, share of VDD)."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("width", [0.3, 0.05, 0.0166])
def test_pulse_50_percent_points_lie_its_width_apart(width):
    for rest, active in ((0, 1), (1, 0)):
        first, second = crossings(sequential.pulse(1.0, 0.1, width, rest, active), 0.5)
        assert second - first == pytest.approx(width)
        assert first == pytest.approx(1.05)


def test_pulse_shorter_than_its_ramp_turns_back_below_the_rail():
    points = sequential.pulse(1.0, 0.1, 0.05, 0, 1)
    assert max(level for _, level in points) == pytest.approx(0.75)


# CELL FILES

@pytest.mark.parametrize("name, message", [
    ("seq_unknown_key", r"\[ff\] has an unknown key enable"),
    ("seq_falling_clock", "only rising-edge flip-flops"),
    ("seq_foreign_state", "names SE, which is no input or state"),
    ("seq_clear_and_preset", "both clear and preset"),
    ("seq_output_function", "function '!IQ', not IQ or IQN"),
    ("seq_two_point_index", "constraint slew index has 2 points"),
    ("seq_no_constraint_index", "constraint slew index is not a list"),
])
def test_load_refuses(name, message):
    with pytest.raises(CharError, match=message):
        load(name)


def test_flip_flop_definition_is_read(flop):
    assert flop.ff == cells.FlipFlop(("IQ", "IQN"), "CLK", "D", ("D",), ("RN", 0), None)
    assert sequential.widths_of(flop) == [("CLK", "high"), ("CLK", "low"), ("RN", "low")]
    assert sequential.levels_of(flop, 1) == {"Q": 1, "QN": 0}


def test_the_cell_definition_is_a_flip_flop():
    spec = cells.load(CELL)
    assert spec.ff.clear == ("RN", 0) and spec.outputs == ["Q", "QN"]
    assert spec.loads[-1] == 0.3 and len(spec.constraint_slews) == 3


def test_plan_counts_the_flip_flop_as_planned():
    assert plan.from_definition(definitions.load(CELL)) == plan.PLANNED[CELL]
    assert plan.from_definition(definitions.load("seq_good", CASES / "seq_good")) == \
        Plan(arcs=1, async_arcs=1, constrained=2, widths=3, leakage=1, constraint_slews_ps=(10, 80, 400))


# VIEWS FROM A STAND-IN RESULT

@pytest.fixture(scope="module")
def flop_lib(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    (folder / "char" / TYPICAL.name).mkdir(parents=True)
    for corner in corners():
        (folder / "char" / corner.name).mkdir(parents=True, exist_ok=True)
        text = (CASES / "seq_good_result.json").read_text().replace("typ_1p20V_25C", corner.name)
        (folder / "char" / corner.name / "seq_good.json").write_text(text)
    (folder / "lef").mkdir()
    (folder / "lef" / "seq_good.lef").write_text("MACRO seq_good\n  SIZE 11.52 BY 4.62 ;\nEND seq_good\n")
    text = liberty.library(TYPICAL, ["seq_good"], folder / "char", folder / "lef", CASES)
    (folder / "flop.lib").write_text(text)
    return folder / "flop.lib"


@pytest.fixture(scope="module")
def flop_cell(flop_lib):
    return liberty.find_cell(liberty.read(flop_lib), "seq_good")


def test_liberty_ff_group_comes_from_the_definition(flop_cell):
    group = liberty.only(flop_cell, "ff")
    assert [str(arg) for arg in group.args] == ["IQ", "IQN"]
    assert {key: liberty.text(group, key) for key in ("clocked_on", "next_state", "clear")} == \
        {"clocked_on": "CLK", "next_state": "D", "clear": "!RN"}


def timing_types(pin):
    return sorted((liberty.text(t, "related_pin"), liberty.text(t, "timing_type"), liberty.text(t, "timing_sense"))
                  for t in pin.get_groups("timing"))


def test_liberty_arcs_and_senses(flop_cell):
    q, qn = (liberty.only(flop_cell, "pin", name) for name in ("Q", "QN"))
    assert timing_types(q) == [("CLK", "rising_edge", "non_unate"), ("RN", "clear", "positive_unate")]
    assert timing_types(qn) == [("CLK", "rising_edge", "non_unate"), ("RN", "preset", "negative_unate")]
    assert liberty.text(q, "function") == "IQ" and liberty.text(qn, "function") == "IQN"


def test_liberty_constraints_widths_and_clock(flop_cell):
    pins = {name: liberty.only(flop_cell, "pin", name) for name in ("D", "CLK", "RN")}
    assert timing_types(pins["D"]) == [("CLK", "hold_rising", None), ("CLK", "setup_rising", None)]
    assert timing_types(pins["RN"]) == [("CLK", "recovery_rising", None), ("CLK", "removal_rising", None)]
    assert str(pins["CLK"]["clock"]) == "true"
    assert float(pins["CLK"]["min_pulse_width_high"]) == 0.152
    assert float(pins["CLK"]["min_pulse_width_low"]) == 0.086
    assert float(pins["RN"]["min_pulse_width_low"]) == 0.296
    setup = next(t for t in pins["D"].get_groups("timing") if liberty.text(t, "timing_type") == "setup_rising")
    slews, related, values = liberty.read_table(setup, "fall_constraint")
    assert slews == related == [0.01, 0.08, 0.4] and values[0][0] == 0.026


def test_reset_table_carries_its_own_indices(flop_cell):
    clear = next(t for t in liberty.only(flop_cell, "pin", "Q").get_groups("timing")
                 if liberty.text(t, "timing_type") == "clear")
    slews, loads, values = liberty.read_table(clear, "cell_fall")
    assert slews == [0.01, 0.08, 0.4] and loads == [0.0005, 0.012, 0.07] and values[0][0] == 0.3
    assert not clear.get_groups("cell_rise")


def test_liberty_of_a_flip_flop_without_leakage_states_stops(tmp_path):
    result = json.loads((CASES / "seq_good_result.json").read_text())
    result.update(leakage=[], leakage_refused="function 'IQ' cannot be evaluated")
    with pytest.raises(CharError, match="no leakage states at typ_1p20V_25C .function 'IQ' cannot be evaluated"):
        liberty.flip_flop_group(load("seq_good"), result, 1.0)


def test_verilog_model_of_a_flip_flop(flop_lib):
    model = verilog.module(definitions.load("seq_good", CASES / "seq_good"), liberty.read(flop_lib), "flop.lib")
    assert "  always @(posedge CLK or negedge RN)\n    if (!RN) IQ <= 1'b0;\n    else IQ <= D;" in model
    assert "assign Q = IQ;" in model and "assign QN = IQN;" in model and "assign IQN = ~IQ;" in model
    for line in ["(posedge CLK => (Q : D)) = (0.2000, 0.2100);",
                 "(posedge CLK => (QN : D)) = (0.2500, 0.2600);",
                 "(negedge RN => (Q : 1'b0)) = (0.3000);",
                 "(negedge RN => (QN : 1'b1)) = (0.3100);",
                 "$setup(posedge D, posedge CLK, 0.0200);",
                 "$setup(negedge D, posedge CLK, 0.0260);",
                 "$hold(posedge CLK, posedge D, 0.0300);",
                 "$hold(posedge CLK, negedge D, 0.0220);",
                 "$recovery(posedge RN, posedge CLK, 0.0040);",
                 "$removal(posedge RN, posedge CLK, 0.0340);",
                 "$width(posedge CLK, 0.1520);",
                 "$width(negedge CLK, 0.0860);",
                 "$width(negedge RN, 0.2960);"]:
        assert line in model, line


# SECOND SIMULATION
# A sweep in a separate deck prints CLK to Q at every step, so the 10% point can be read
# off and held to the characterised setup and hold at their first table point.

EDGE_S = 2.00833e-9
OFFSET_PS = 20


def characterised(corner=TYPICAL.name):
    path = ROOT / "build" / "char" / corner / f"{CELL}.json"
    assert path.is_file(), f"{path} is missing; characterise {CELL} first"
    return json.loads(path.read_text())


def netlist(tmp_path):
    """The extracted netlist where signoff has written one, else the schematic with its devices as subcircuits."""
    extracted = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if extracted.is_file():
        return extracted
    text = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    path = tmp_path / f"{CELL}.spice"
    path.write_text(re.sub(r"^M", "X", text, flags=re.M))
    return path


def sweep(tmp_path, name):
    """Each step's value in ps with Q's and QN's delays in s (None where they never crossed) and end levels."""
    path = netlist(tmp_path)
    result = characterised()
    assert Path(result["netlist"]).name == path.name and Path(result["netlist"]).parent.name == \
        ("extracted" if path.parent.name == "extracted" else "schematic"), result["netlist"]
    text = (CASES / f"{name}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$NETLIST", str(path))
    steps = [int(word) for word in re.search(r"^foreach step (.*)$", text, re.M).group(1).split()]
    measures = [f"{kind}_{step}" for step in steps for kind in ("q_at", "qn_at", "q_end", "qn_end")]
    (values,) = Runner(tmp_path, workers=1).run([(name, text, measures, ["q_at", "qn_at"])])
    found = {}
    for step in steps:
        delays = {pin: values[f"{pin}_at_{step}"] - EDGE_S if values[f"{pin}_at_{step}"] > 0 else None for pin in ("q", "qn")}
        found[step - OFFSET_PS] = {"q_delay": delays["q"], "qn_delay": delays["qn"],
                                   "q_end": values[f"q_end_{step}"], "qn_end": values[f"qn_end_{step}"]}
    return found


def least_passing_step(found, relaxed_ps, levels):
    """The least swept value above which every step passes the characteriser's criterion."""
    relaxed = found[relaxed_ps]
    steps = sorted((value for value in found if value != relaxed_ps), reverse=True)
    passing = None
    for value in steps:
        if not sequential.capture_passes(found[value], relaxed, VDD, levels):
            break
        passing = value
    assert passing is not None and passing != steps[-1], "the sweep does not straddle the limit"
    return passing / 1000


def bare_window_step(found, relaxed_ps, levels):
    """The least swept value above which Q and QN merely end at their levels."""
    passing = None
    for value in sorted((value for value in found if value != relaxed_ps), reverse=True):
        if any(abs(found[value][f"{pin}_end"] - level * VDD) > 0.1 * VDD for pin, level in levels.items()):
            break
        passing = value
    return passing / 1000


def table_entry(kind, edge):
    entry = next(e for e in characterised()["constraints"] if e["pin"] == "D" and e["type"] == kind)
    return entry[f"{edge}_constraint"][0][0]


@pytest.fixture(scope="module")
def setup_sweep(tmp_path_factory):
    return sweep(tmp_path_factory.mktemp("setup"), "dfr_setup_sweep")


@pytest.fixture(scope="module")
def hold_sweep(tmp_path_factory):
    return sweep(tmp_path_factory.mktemp("hold"), "dfr_hold_sweep")


def test_setup_of_a_rising_d_matches_the_sweep(setup_sweep):
    swept = least_passing_step(setup_sweep, 1000, {"q": 1, "qn": 0})
    assert table_entry("setup_rising", "rise") == pytest.approx(swept, abs=RESOLUTION + 0.0005)


def test_hold_of_a_rising_d_matches_the_sweep(hold_sweep):
    swept = least_passing_step(hold_sweep, 800, {"q": 0, "qn": 1})
    assert table_entry("hold_rising", "rise") == pytest.approx(swept, abs=RESOLUTION + 0.0005)


def test_bare_window_setup_lies_beside_the_metastable_point(setup_sweep):
    # Q still ends high where its delay is far past the band, so a final-value search lands
    # well short of the setup whose delay the tables assume.
    bare = bare_window_step(setup_sweep, 1000, {"q": 1, "qn": 0})
    assert bare < table_entry("setup_rising", "rise") - 0.010


def test_seeds_follow_the_row_above_inside_the_table():
    found = {(0, 0): {"s": 0.020}, (0, 1): {"s": -0.046}, (1, 0): {"s": 0.094}}
    assert sequential.seeds_of(found, 0, 1, ["s"]) == {"s": 0.020}
    assert sequential.seeds_of({(0, 0): {"s": 0.020}}, 1, 0, ["s"]) == {"s": 0.020}
    assert sequential.seeds_of(found, 1, 1, ["s"])["s"] == pytest.approx(0.028)


def test_seeds_along_the_edges_take_the_reference_corner_s_step():
    found = {(0, 0): {"s": 0.090}, (0, 1): {"s": 0.002}}
    reference = {(0, 0): {"s": 0.052}, (0, 1): {"s": -0.022}, (0, 2): {"s": -0.223}, (1, 0): {"s": 0.120}}
    assert sequential.seeds_of(found, 0, 1, ["s"], reference)["s"] == pytest.approx(0.016)
    assert sequential.seeds_of(found, 0, 2, ["s"], reference)["s"] == pytest.approx(-0.199)
    assert sequential.seeds_of(found, 1, 0, ["s"], reference)["s"] == pytest.approx(0.158)


def test_tables_by_point_and_back():
    tables = {"s": [[1, 2], [3, 4]], "h": [[5, 6], [7, 8]]}
    points = sequential.by_point(tables)
    assert points[(1, 0)] == {"s": 3, "h": 7} and points[(0, 1)] == {"s": 2, "h": 6}


# STEP WINDOWS

def test_step_corners_are_two_and_a_half_steps_apart_across_each_window():
    corners = sequential.step_corners([(1.0, 1.02)], 0.002)
    assert corners[0] == 1.0 and corners[-1] >= 1.02
    assert all(b - a == pytest.approx(0.005) for a, b in zip(corners, corners[1:]))


def test_overlapping_windows_keep_no_corner_closer_than_half_a_gap():
    corners = sequential.step_corners([(1.0, 1.02), (1.001, 1.03)], 0.002)
    assert all(b - a >= 0.0025 - 1e-12 for a, b in zip(corners, corners[1:]))
    assert corners[-1] >= 1.03


def test_step_source_is_one_element_over_continuation_lines():
    lines = sequential.step_source([(0.5, 0.6)], 0.002)
    assert lines[0].startswith("Vstep step 0 PWL(0n 0 ") and lines[-1].endswith(")")
    assert all(line.startswith("+ ") for line in lines[1:])


def test_deck_at_the_coarse_step_has_no_step_source():
    spec = cells.load(CELL)
    deck = sequential.Deck(spec, TYPICAL, Path("x.spice"), "title")
    assert "Vstep" not in deck.text(1.0, 0.02, [(0.1, 0.2)])
    fine = deck.text(1.0, 0.002, [(0.1, 0.2)])
    assert "Vstep" in fine and re.search(r"^\.tran 0\.002n 1\.01n 0 0\.02n$", fine, re.M)


def test_ngspice_steps_finely_inside_a_window_and_coarsely_outside(tmp_path):
    lines = sequential.step_source([(1.0, 1.5)], 0.002)
    deck = "\n".join(["* step windows", "V1 a 0 PWL(0 0 0.5n 0 0.6n 1)", "R1 a b 1k", "C1 b 0 10f", *lines,
                      ".tran 0.002n 2n 0 0.02n", ".control", "run", f"wrdata {tmp_path / 'time.txt'} time", ".endc",
                      ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    times = [float(row.split()[0]) * 1e9 for row in (tmp_path / "time.txt").read_text().splitlines() if row.strip()]
    steps = [(begin, end - begin) for begin, end in zip(times, times[1:])]
    inside = [length for begin, length in steps if 1.0 <= begin < 1.5]
    outside = [length for begin, length in steps if 1.6 <= begin < 2.0]
    assert max(inside) <= 1.3 * 0.002
    assert sum(inside) / len(inside) == pytest.approx(0.57 * 0.002, rel=0.05)
    assert max(outside) == pytest.approx(0.02)


def test_edge_inside_a_window_passes_and_one_past_either_end_fails():
    fine = [(1.0, 2.0)]
    sequential.check_windows(fine, 1.0, [("Q", 0.5, 0.1)], 0.002, "case")
    with pytest.raises(CharError, match="case: Q switches at 1.96 ns, outside"):
        sequential.check_windows(fine, 1.0, [("Q", 0.96, 0.05)], 0.002, "case")
    with pytest.raises(CharError, match="case: QN switches at 1.02 ns, outside"):
        sequential.check_windows(fine, 1.0, [("QN", 0.02, 0.05)], 0.002, "case")


def test_edge_of_a_run_at_the_coarse_step_is_not_held_to_windows():
    sequential.check_windows([(1.0, 2.0)], 1.0, [("Q", 5.0, 0.1)], 0.02, "case")


def test_relaxed_crossing_outside_the_windows_fails():
    relaxed = {"relaxed1": {"q_delay": 0.3e-9, "q_end": 1.2}}
    sequential.check_relaxed(relaxed, {"relaxed1": 5.0}, [(4.9, 5.5)], (0.002, 0.5, 0.02), "case")
    with pytest.raises(CharError, match="relaxed1 q crosses at 5.3 ns"):
        sequential.check_relaxed(relaxed, {"relaxed1": 5.0}, [(4.9, 5.31)], (0.002, 0.5, 0.02), "case")


# OUTPUT LOADS
# Liberty gives each output's delay from its own load, so QN must not slow down when Q is loaded.

OUTPUT_MEASURES = ["heavy_fall", "light_fall", "heavy_rise", "light_rise"]


def qn_delays(tmp_path, path):
    text = (CASES / "dfr_output_loads.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    (values,) = Runner(tmp_path, workers=1).run([("loads", text.replace("$NETLIST", str(path)), OUTPUT_MEASURES)])
    return values


def test_load_on_q_leaves_qn_delay_alone(tmp_path):
    values = qn_delays(tmp_path, netlist(tmp_path))
    assert values["heavy_fall"] == pytest.approx(values["light_fall"], rel=0.03)
    assert values["heavy_rise"] == pytest.approx(values["light_rise"], rel=0.03)


def test_qn_driven_from_q_is_caught(tmp_path):
    text = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
    text = re.sub(r"^M(P|N)QN QN s2 ", r"M\1QN QN Q ", text, flags=re.M)
    path = tmp_path / f"{CELL}.spice"
    path.write_text(re.sub(r"^M", "X", text, flags=re.M))
    values = qn_delays(tmp_path, path)
    assert values["heavy_fall"] > 2 * values["light_fall"]


# KIT COMPARISON

def test_flop_report_reads_the_reference_point_and_the_first_constraint(capsys):
    result = json.loads((CASES / "seq_good_result.json").read_text())
    neighbour.flop_report(load("seq_good"), result, 0.08, 0.012)
    lines = capsys.readouterr().out.splitlines()
    arcs = [entry for entry in result["arcs"] if entry["related"] == "CLK"]
    assert lines[0] == f"seq_good CLK to Q: rise {arcs[0]['cell_rise'][1][1] * 1e3:.1f} ps, fall {arcs[0]['cell_fall'][1][1] * 1e3:.1f} ps"
    setup = next(entry for entry in result["constraints"] if entry["type"] == "setup_rising")
    assert f"seq_good setup_rising of D rise: {setup['rise_constraint'][0][0] * 1e3:.1f} ps at slews {setup['slews'][0]} ns" in lines
    worst = max(result["leakage"], key=lambda item: item["power_pw"])
    assert lines[-1] == f"seq_good worst leakage: {worst['power_pw']:.1f} pW with {worst['when']}"


@pytest.mark.parametrize("powers", [(58.0, 61.0), (61.0, 58.0)])
def test_flop_report_names_the_leakiest_state_in_either_order(capsys, powers):
    result = json.loads((CASES / "seq_good_result.json").read_text())
    result["leakage"] = [{"when": f"state{index}", "power_pw": power} for index, power in enumerate(powers)]
    neighbour.flop_report(load("seq_good"), result, 0.08, 0.012)
    assert capsys.readouterr().out.splitlines()[-1] == f"seq_good worst leakage: 61.0 pW with state{powers.index(61.0)}"


def test_flop_report_off_the_table_fails():
    result = json.loads((CASES / "seq_good_result.json").read_text())
    with pytest.raises(CharError, match="slew 0.18 ns and load 0.012 pF are not both table points"):
        neighbour.flop_report(load("seq_good"), result, 0.18, 0.012)


def test_our_flip_flop_result_is_read_from_make(tmp_path):
    (tmp_path / "typ_1p20V_25C").mkdir()
    (tmp_path / "typ_1p20V_25C" / "CELL.json").write_text('{"cell": "CELL"}')
    assert neighbour.our_result(tmp_path, "typ_1p20V_25C", "CELL") == {"cell": "CELL"}


@pytest.mark.parametrize("text, message", [(None, "CELL result of make .* is missing"), ('{"cell": ', "does not parse")])
def test_missing_or_garbled_result_of_make_fails(tmp_path, text, message):
    (tmp_path / "typ_1p20V_25C").mkdir()
    if text is not None:
        (tmp_path / "typ_1p20V_25C" / "CELL.json").write_text(text)
    with pytest.raises(CharError, match=message):
        neighbour.our_result(tmp_path, "typ_1p20V_25C", "CELL")


# ENERGY

def test_energy_takes_the_load_and_the_leakage_out_of_the_supply_charge():
    values = {"first_supply": -40e-15}
    # 48 fJ from the supply, 14.4 fJ into 10 fF, 1e-4 fJ of 25 pW over 4 ns
    found = sequential.energy(values, "first", 1.2, 0.01, (1.0, 5.0), 25.0)
    assert found == pytest.approx(48e-15 - 14.4e-15 - 1e-19)


@pytest.mark.parametrize("states, expected", [([], 0.0), ([{"power_pw": 60.0}, {"power_pw": 80.0}], 70.0)])
def test_mean_leakage(states, expected):
    assert sequential.mean_leakage(states) == expected


@pytest.mark.parametrize("point, needed", [((0, 0), []), ((0, 2), [(0, 1)]), ((2, 0), [(1, 0)]),
                                           ((2, 2), [(2, 1), (1, 2), (1, 1)])])
def test_seed_points(point, needed):
    assert sequential.seed_points(*point) == needed


# PULSE WIDTHS
# signoff notes minimum pulse widths as not simulated, so a separate deck checks that the
# cell works at each characterised width and is disturbed 30% short of it, each in its worst case.

WIDTH_CASES = {"CLK high": ("wh", "h", "hh", 0), "CLK low": ("wl", "l", "ll", 1), "RN low": ("wr", "r", "rr", 0)}


def width_outcomes(tmp_path, share):
    widths = {f"{item['pin']} {item['level']}": item["ns"] for item in characterised()["widths"]}
    text = (CASES / "dfr_width.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text = text.replace("$NETLIST", str(netlist(tmp_path)))
    text = text.replace(".param wh=0.5n wl=0.5n wr=0.5n",
                        ".param " + " ".join(f"{WIDTH_CASES[name][0]}={share * width:.6g}n" for name, width in widths.items()))
    copies = [copy for _, short, long, _ in WIDTH_CASES.values() for copy in (short, long)]
    measures = [f"{copy}_{kind}" for copy in copies for kind in ("at", "end")]
    (values,) = Runner(tmp_path, workers=1).run([("width", text, measures, [f"{copy}_at" for copy in copies])])
    outcomes = {}
    for name, (_, short, long, level) in WIDTH_CASES.items():
        # each copy's delay runs from the 50% point of the edge that makes it capture
        start = 2.00833e-9
        ends = {short: start + (share * widths[name] * 1e-9 if name == "CLK low" else 0.0),
                long: start + (1e-9 if name == "CLK low" else 0.0)}
        found = {copy: {"q_delay": None if values[f"{copy}_at"] is None else values[f"{copy}_at"] - ends[copy],
                        "q_end": values[f"{copy}_end"]} for copy in (short, long)}
        outcomes[name] = sequential.capture_passes(found[short], found[long], VDD, {"q": level})
    return outcomes


def test_cell_works_at_each_characterised_width(tmp_path):
    assert width_outcomes(tmp_path, 1.0) == {name: True for name in WIDTH_CASES}


def test_cell_is_disturbed_30_percent_short_of_each_width(tmp_path):
    assert width_outcomes(tmp_path, 0.7) == {name: False for name in WIDTH_CASES}
