import json
import os
import re
from pathlib import Path

import pytest

from jedom import definition as definitions
from jedom import liberty
from jedom.char import cell as cells
from jedom.char import domino, plan
from jedom.char.spice import CharError, Runner, corners, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "DOM_N_F_AN2_X1"
TYPICAL = corners()[0]
VDD = TYPICAL.vdd


def passing_width(**changed):
    values = {"relaxed": 200e-12, "delayed": 200e-12, "inner": VDD, "dynamic": VDD, "settled": 0.0}
    return {**values, **changed}


# PRECHARGE WIDTH CRITERION

def test_precharged_cell_passes():
    assert domino.width_passes(passing_width(), VDD)


@pytest.mark.parametrize("delayed", [200e-12 * 1.1, 200e-12 * 0.9])
def test_delay_at_the_edge_of_its_band_passes(delayed):
    assert domino.width_passes(passing_width(delayed=delayed * (1 - 1e-6) if delayed > 200e-12 else delayed * (1 + 1e-6)), VDD)


@pytest.mark.parametrize("changed", [
    {"delayed": 200e-12 * 1.1 + 1e-15},
    {"delayed": 200e-12 * 0.9 - 1e-15},
    {"delayed": None},
    {"inner": 0.9 * VDD - 1e-4},
    {"dynamic": 0.9 * VDD - 1e-4},
    {"settled": 0.1 * VDD + 1e-4},
])
def test_just_past_a_limit_fails(changed):
    assert not domino.width_passes(passing_width(**changed), VDD)


@pytest.mark.parametrize("level", [0.9 * VDD + 1e-4])
def test_nodes_just_inside_the_band_pass(level):
    assert domino.width_passes(passing_width(inner=level, dynamic=level, settled=0.1 * VDD - 1e-4), VDD)


# SETUP CRITERION

def setup_values(**changed):
    values = {"stale": 0.1 * VDD - 1e-4, "dynamic": 0.9 * VDD + 1e-4, "stale_end": 0.01 * VDD - 1e-4,
              "dynamic_end": 0.99 * VDD + 1e-4}
    return {**values, **changed}


def test_setup_just_inside_every_band_passes():
    assert domino.setup_passes(setup_values(), VDD)


@pytest.mark.parametrize("changed", [
    {"stale": 0.1 * VDD + 1e-4},
    {"dynamic": 0.9 * VDD - 1e-4},
    {"stale_end": 0.01 * VDD + 1e-4},
    {"dynamic_end": 0.99 * VDD - 1e-4},
])
def test_setup_just_past_a_band_fails(changed):
    assert not domino.setup_passes(setup_values(**changed), VDD)


def test_setup_run_lasts_until_a_slow_data_edge_has_ended():
    spec = cells.load(CELL)
    text, measures = domino.setup_deck(spec, TYPICAL, Path("x.spice"), -0.05, 1.5, 0.002)
    drop = re.search(r"^Va \S+ 0 PWL\(0n \S+ (\S+)n", text, re.M)
    stop = float(re.search(r"^\.tran \S+ (\S+)n", text, re.M).group(1)) - domino.TAIL_NS
    assert stop == pytest.approx(float(drop.group(1)) + 1.5 / 0.6 + domino.EVALUATION_NS, abs=1e-4)
    assert {"stale_end", "dynamic_end"} <= set(measures)


# MEASURES

WIDTH_MEASURES = ["relaxed", "delayed", "inner", "dynamic", "settled"]


def width_log(delayed="2.01e-10", inner="1.2"):
    lines = ["  Measurements for Transient Analysis", "", "relaxed             =  2.00000e-10 targ=  1.2e-09 trig=  1.0e-09",
             f"inner               =  {inner}", "dynamic             =  1.2", "settled             =  1.0e-03"]
    if delayed is None:
        lines.append("Error: measure  delayed  trig(TARG) : out of interval")
    else:
        lines.append(f"delayed             =  {delayed} targ=  4.2e-09 trig=  4.0e-09")
    return "\n".join(lines) + "\n"


def test_width_measures_are_read():
    values = parse(width_log(), WIDTH_MEASURES, "width", ["delayed"])
    assert values["delayed"] == pytest.approx(2.01e-10)
    assert domino.width_passes(values, VDD)


def test_output_that_never_precharged_reads_as_a_failing_point():
    values = parse(width_log(delayed=None), WIDTH_MEASURES, "width", ["delayed"])
    assert values["delayed"] is None
    assert not domino.width_passes(values, VDD)


def test_failed_measure_that_is_not_expected_stops():
    with pytest.raises(CharError, match="ngspice stopped: Error: measure  delayed"):
        parse(width_log(delayed=None), WIDTH_MEASURES, "width")


def test_garbled_measure_stops():
    with pytest.raises(CharError, match="width: no value for inner"):
        parse(width_log(inner="1.2.0x"), WIDTH_MEASURES, "width", ["delayed"])


# BISECTION

def test_bisection_lands_within_the_resolution_above_the_limit():
    calls = []

    def passes(value):
        calls.append(value)
        return value >= 0.3137

    found = domino.bisect(passes, 0.3, 0.3 + plan.WIDTH_BRACKET_PS / 1000)
    assert 0.3137 <= found <= 0.3137 + domino.RESOLUTION_NS
    assert len(calls) <= plan.steps(plan.WIDTH_BRACKET_PS)


def test_bracket_that_passes_at_its_low_end_stops():
    with pytest.raises(CharError, match="passes at the low end"):
        domino.bisect(lambda value: True, 0.0, 1.0, what="search")


def test_bracket_that_fails_at_its_high_end_stops():
    with pytest.raises(CharError, match="fails at the high end"):
        domino.bisect(lambda value: False, 0.0, 1.0, what="search")


# TIME STEP

def arc_with(rise, fall):
    return {"rise_transition": [[rise, 0.1], [rise + 0.01, 0.2]], "fall_transition": [[fall, 0.1], [fall + 0.01, 0.2]]}


def test_step_is_a_tenth_of_the_sharpest_edge_at_the_load_in_either_order():
    spec = cells.load("DOM_N_F_AN2_X1")
    assert domino.output_step(spec, [arc_with(0.030, 0.015)], spec.loads[0]) == pytest.approx(0.0015)
    assert domino.output_step(spec, [arc_with(0.015, 0.030)], spec.loads[0]) == pytest.approx(0.0015)
    assert domino.output_step(spec, [arc_with(0.030, 0.030), arc_with(0.012, 0.030)], spec.loads[0]) == \
        pytest.approx(0.0012)


def test_step_without_a_measured_edge_fails():
    spec = cells.load("DOM_N_F_AN2_X1")
    with pytest.raises(CharError, match="no output edge measured"):
        domino.output_step(spec, [{"cell_rise": [[0.1]]}], spec.loads[0])


# DEFINITION AGAINST CHARACTERISATION

def characterised(corner):
    path = ROOT / "build" / "char" / corner / f"{CELL}.json"
    assert path.is_file(), f"{path} is missing; run make first"
    return json.loads(path.read_text())


@pytest.mark.parametrize("corner", [corner.name for corner in corners()])
def test_setup_in_the_definition_is_the_characterised_one(corner):
    kept = definitions.load(CELL).data["input_rule"]["setup_ns"][corner]
    assert kept == pytest.approx(characterised(corner)["input_rule"]["setup_ns"], abs=domino.RESOLUTION_NS / 2)


def test_hold_is_the_rule_value():
    assert definitions.load(CELL).data["input_rule"]["hold_ns"] == 0.0


# SECOND SIMULATION
# Separate decks at the typical corner check what signoff does not simulate: the cell works at
# the Liberty precharge width and the kept setup, and is disturbed 30% short of each.

def run_deck(tmp_path, name, replacements, measures, optional=()):
    text = (CASES / f"{name}.sp").read_text()
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace(" build/", f" {ROOT}/build/")
    for old, new in replacements.items():
        assert old in text, old
        text = text.replace(old, new)
    (values,) = Runner(tmp_path, workers=1).run([(name, text, measures, list(optional))])
    return values


@pytest.fixture(scope="module")
def typical_cell():
    return liberty.find_cell(liberty.read(ROOT / "lib" / f"jedom_{TYPICAL.name}.lib"), CELL)


def width_outcome(tmp_path, width, early_counts):
    """Whether the next evaluation is disturbed: Y wrong, or the delay more than 10% late
    (or, where early counts, more than 10% off either way)."""
    values = run_deck(tmp_path, "domino_width", {".param w=0.5n": f".param w={width:.6g}n"},
                      ["relaxed", "delayed", "wrong"], ["delayed"])
    delayed, relaxed = values["delayed"], values["relaxed"]
    off = delayed is None or delayed > 1.1 * relaxed or (early_counts and delayed < 0.9 * relaxed)
    return values, off or values["wrong"] > 0.1 * VDD


@pytest.fixture(scope="module")
def width(typical_cell):
    return float(liberty.only(typical_cell, "pin", "CLK")["min_pulse_width_low"])


@pytest.mark.parametrize("early_counts", [False, True])
def test_cell_works_at_the_liberty_precharge_width(tmp_path, width, early_counts):
    values, disturbed = width_outcome(tmp_path, width, early_counts)
    assert not disturbed, values


def test_cell_is_disturbed_30_percent_short_of_the_precharge_width(tmp_path, width):
    values, disturbed = width_outcome(tmp_path, 0.7 * width, early_counts=True)
    assert disturbed, values


@pytest.mark.xfail(strict=True, reason="30% short of 0.498 ns the next evaluation is correct and 33% early "
                   "(146 ps against 218 ps), not late: a partly precharged yb discharges sooner")
def test_cell_is_late_or_wrong_30_percent_short_of_the_precharge_width(tmp_path, width):
    values, disturbed = width_outcome(tmp_path, 0.7 * width, early_counts=False)
    assert disturbed, values


def setup_outcome(tmp_path, setup, data_slew):
    ramp = data_slew / 0.6
    values = run_deck(tmp_path, "domino_setup", {".param s=0 ramp=0.01667n": f".param s={setup:.6g}n ramp={ramp:.6g}n"},
                      ["wrong", "droop"])
    return values, values["wrong"] > 0.1 * VDD or values["droop"] < 0.9 * VDD


def worst_setup():
    found = characterised(TYPICAL.name)["input_rule"]["setup_by_data_slew_ns"]
    slew = max(found, key=found.get)
    return definitions.load(CELL).data["input_rule"]["setup_ns"][TYPICAL.name], float(slew)


def test_cell_works_at_the_kept_setup(tmp_path):
    setup, slew = worst_setup()
    values, disturbed = setup_outcome(tmp_path, setup, slew)
    assert not disturbed, values


def test_cell_is_disturbed_30_percent_short_of_the_kept_setup(tmp_path):
    # Short of a setup means nearer the clock rise, which for a negative setup lies after it.
    setup, slew = worst_setup()
    values, disturbed = setup_outcome(tmp_path, setup - 0.3 * abs(setup), slew)
    assert disturbed, values


def test_input_falling_50_ps_after_the_clock_fall_leaves_a_correct_next_evaluation(tmp_path):
    values = run_deck(tmp_path, "domino_hold", {".param h=0": ".param h=0.05n"}, ["before", "next"])
    assert values["before"] > 0.9 * VDD
    assert values["next"] < 0.1 * VDD


def test_input_falling_100_ps_before_the_clock_fall_leaves_y_high_where_the_function_gives_0(tmp_path):
    values = run_deck(tmp_path, "domino_hold", {".param h=0": ".param h=-0.1n"}, ["before", "next"])
    assert cells.evaluate("A&B&CLK", {"A": 0, "B": 1, "CLK": 1}) == 0
    assert values["before"] > 0.9 * VDD
