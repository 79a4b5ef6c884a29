import dataclasses
import os
import re
import statistics
from pathlib import Path

import pytest

from jedom import liberty
from jedom.char import cell as cells
from jedom.char import combinational
from jedom.char.spice import CharError, Runner, parse, stopped_at_the_end

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TYPICAL = ROOT / "lib" / "jedom_typ_1p20V_25C.lib"
CELL = "STA_X_X_IN1_X2"
VDD = 1.2
RUN = "STA_X_X_IN1_X2.typ_1p20V_25C.AY.22"
MEASURES = ["delay_first", "delay_second", "slew_first", "slew_second",
            "supply_first", "supply_second", "input_first", "input_second"]


def log(name):
    return (CASES / f"char_{name}.log").read_text()


def deck(name):
    return (CASES / f"char_{name}.sp").read_text()


def load(name):
    return cells.load(name, CASES / name)


# PARSE

def test_parse_reads_every_measure():
    values = parse(log("measures"), MEASURES, RUN)
    assert list(values) == MEASURES
    assert values["delay_first"] == 5.587435e-11
    assert values["supply_second"] == -2.27078e-14


def test_parse_names_a_missing_measure_and_the_run():
    with pytest.raises(CharError, match=rf"^{re.escape(RUN)}: no value for slew_second$"):
        parse(log("missing"), MEASURES, RUN)


def test_parse_fails_on_a_measure_ngspice_failed():
    with pytest.raises(CharError, match=rf"^{re.escape(RUN)}: .*delay_second"):
        parse(log("failed"), MEASURES, RUN)


def test_parse_fails_on_a_garbled_value():
    with pytest.raises(CharError, match="no value for delay_first"):
        parse(log("garbled"), MEASURES, RUN)


def test_parse_fails_on_an_ngspice_error():
    with pytest.raises(CharError, match="ngspice stopped: Error: unknown subckt"):
        parse(log("error"), ["delay_first"], RUN)


# CELL FILES

@pytest.mark.parametrize("name, message", [
    ("char_no_file", "char_no_file: definition .* is missing"),
    ("char_foreign_pin", "port B is missing from the schematic"),
    ("char_no_function", "output Y has no function"),
    ("char_unknown_sense", "sense 'inverting'"),
    ("char_arc_from_output", "arc Y to A does not run from an input to an output"),
    ("char_falling_index", "slew index must rise"),
    ("char_zero_index", "load index must rise from above zero"),
])
def test_load_refuses(name, message):
    with pytest.raises(CharError, match=message):
        load(name)


def test_load_takes_an_index_just_above_zero():
    assert load("char_small_index").loads == [0.000001, 0.012, 0.07]


def test_load_reads_ports_on_a_continuation_line():
    assert load("char_continued_ports").ports == ["A", "Y"]


# FUNCTIONS

@pytest.fixture
def nand2():
    return load("char_nand2")


def test_nand2_truth_table(nand2):
    assert [cells.evaluate("!(A&B)", state) for state in nand2.states()] == [1, 1, 1, 0]


def test_negation_binds_tighter_than_and_or():
    assert cells.evaluate("!A&B", {"A": 0, "B": 0}) == 0
    assert cells.evaluate("!A|B", {"A": 1, "B": 1}) == 1


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(CharError, match="cannot be evaluated"):
        cells.evaluate("!(A&C)", {"A": 1, "B": 1})


def test_nand2_arc_from_a_holds_b_high(nand2):
    assert cells.sensitising(nand2, nand2.arcs[0]) == {"B": 1}


def test_nand2_arc_declared_positive_unate_fails(nand2):
    with pytest.raises(CharError, match="not positive_unate"):
        cells.sensitising(nand2, cells.Arc("A", "Y", "positive_unate"))


def test_input_that_never_moves_the_output_fails(nand2):
    spec = dataclasses.replace(nand2, functions={"Y": "!A"})
    with pytest.raises(CharError, match="B never moves Y"):
        cells.sensitising(spec, cells.Arc("B", "Y", "negative_unate"))


# RUNNER

def test_runner_raises_on_a_syntax_error(tmp_path):
    with pytest.raises(CharError, match="rc_syntax: ngspice"):
        Runner(tmp_path, workers=1).run([("rc_syntax", deck("rc_syntax"), ["settle"])])


def test_runner_raises_on_a_failed_measure(tmp_path):
    with pytest.raises(CharError, match="rc_unreached: .*settle"):
        Runner(tmp_path, workers=1).run([("rc_unreached", deck("rc_unreached"), ["settle"])])


def test_runner_counts_transient_decks_only(tmp_path):
    runner = Runner(tmp_path, workers=2)
    step, divider = runner.run([("rc", deck("rc"), ["settle"]), ("rc_op", deck("rc_op"), ["middle"])])
    assert runner.count == 1
    assert step["settle"] > 0
    assert divider["middle"] == pytest.approx(0.5)


def test_runner_counts_an_upper_case_transient(tmp_path):
    runner = Runner(tmp_path, workers=1)
    runner.run([("rc", deck("rc").replace(".tran", ".TRAN"), ["settle"])])
    assert runner.count == 1


def test_runner_raises_on_a_dropped_element(tmp_path):
    with pytest.raises(CharError):
        Runner(tmp_path, workers=1).run([("rc", deck("rc").replace("C1 b 0 1p", "C1 b 0"), ["settle"])])


def test_each_worker_has_its_own_single_thread_setup(tmp_path):
    Runner(tmp_path, workers=3)
    setups = sorted(tmp_path.glob("worker*/.spiceinit"))
    assert len({path.parent for path in setups}) == 3
    for path in setups:
        assert "set num_threads=1" in path.read_text().splitlines()


def test_workers_default_to_the_cores_this_process_may_use(tmp_path, monkeypatch):
    monkeypatch.delenv("JEDOM_WORKERS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert Runner(tmp_path, workers=None).workers == 2
    monkeypatch.setenv("JEDOM_WORKERS", "3")
    assert Runner(tmp_path / "three", workers=None).workers == 3


def test_worker_setup_sources_the_kit_setup(tmp_path):
    Runner(tmp_path, workers=1)
    kit_setup = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert (tmp_path / "worker0" / ".spiceinit").read_text().splitlines() == [f"source {kit_setup}", "set num_threads=1"]


def test_missing_kit_setup_fails(tmp_path, monkeypatch):
    (tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(CharError, match=r"ngspice/\.spiceinit is missing"):
        Runner(tmp_path / "runs", workers=1)


def test_runner_loads_the_kit_models_whatever_kit_the_environment_names(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    [values] = Runner(tmp_path, workers=1).run([("device", kit_deck("device"), ["drain"])])
    assert values["drain"] < 0



# LAST STEP OF A TRANSIENT

LAST_STEP_DECK = "* last step\nV1 a 0 1\n.tran 0.002n 18.9012n 0 0.002n\n.end\n"


def last_step_log(time_s):
    return f"doAnalyses: TRAN:  Timestep too small; time = {time_s}, timestep = 2.5e-24: trouble with node \"a\"\n"


@pytest.mark.parametrize("time_s", ["1.89012e-08", "1.89003e-08"])
def test_a_run_stopped_at_its_last_step_is_run_again_a_little_longer(time_s):
    moved = stopped_at_the_end(LAST_STEP_DECK, last_step_log(time_s))
    assert moved == LAST_STEP_DECK.replace("18.9012n 0", "18.9022n 0")


@pytest.mark.parametrize("time_s", ["1.89001e-08", "1.2e-08"])
def test_a_run_stopped_before_its_last_step_is_not_run_again(time_s):
    assert stopped_at_the_end(LAST_STEP_DECK, last_step_log(time_s)) is None


@pytest.mark.parametrize("deck_text, log", [(LAST_STEP_DECK, "Timestep too small; time = 1.8x9e-08"),
                                            (LAST_STEP_DECK.replace(".tran", "*"), last_step_log("1.89012e-08")),
                                            (LAST_STEP_DECK, "")])
def test_a_garbled_last_step_failure_is_not_run_again(deck_text, log):
    assert stopped_at_the_end(deck_text, log) is None


def test_runner_repeats_a_run_stopped_at_its_last_step_once_and_counts_it(tmp_path, monkeypatch):
    decks = []

    def simulate(self, folder, deck_text, log):
        decks.append(deck_text)
        log.write_text(last_step_log("1.89012e-08") if len(decks) == 1 else "settle = 1.0e-09\n")
        return 1 if len(decks) == 1 else 0

    monkeypatch.setattr(Runner, "_simulate", simulate)
    runner = Runner(tmp_path, workers=1)
    [values] = runner.run([("last", LAST_STEP_DECK, ["settle"])])
    assert values["settle"] == 1e-9 and runner.count == 2
    assert decks == [LAST_STEP_DECK, LAST_STEP_DECK.replace("18.9012n", "18.9022n")]


def test_runner_keeps_the_deck_of_a_run_that_fails_twice(tmp_path, monkeypatch):
    def simulate(self, folder, deck_text, log):
        log.write_text(last_step_log("1.89012e-08" if "18.9012n" in deck_text else "1.89022e-08"))
        return 1

    monkeypatch.setattr(Runner, "_simulate", simulate)
    with pytest.raises(CharError, match="last: ngspice exited with 1, deck kept in"):
        Runner(tmp_path, workers=1).run([("last", LAST_STEP_DECK, ["settle"])])
    assert "18.9022n" in (tmp_path / "logs" / "last.sp").read_text()

# SECOND SIMULATION

def kit_deck(name):
    return deck(name).replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace(" build/", f" {ROOT}/build/")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    jobs = {
        "delay": ["a_rise", "a_fall", "y_fall", "y_rise", "y_fall_high", "y_fall_low", "y_rise_low", "y_rise_high"],
        "capacitance": ["input_charge"],
        "leakage": ["power_low", "power_high"],
        "energy": ["supply_charge"],
    }
    runner = Runner(tmp_path_factory.mktemp("second"), workers=len(jobs))
    results = runner.run((name, kit_deck(name), measures) for name, measures in jobs.items())
    return dict(zip(jobs, results))


@pytest.fixture(scope="module")
def inverter():
    return liberty.find_cell(liberty.read(TYPICAL), CELL)


def pin(cell, name):
    return liberty.only(cell, "pin", name)


def lookup(group, kind, slew, load):
    """Table entry at an index point, found by its slew and load rather than its position."""
    slews, loads, values = liberty.read_table(group, kind)
    return values[slews.index(slew)][loads.index(load)]


def timing_of(cell):
    return liberty.only(pin(cell, "Y"), "timing")


def test_delay_and_slew_match_a_second_simulation(measured, inverter):
    tolerance = 0.02
    times = measured["delay"]
    simulated = {
        "cell_rise": times["y_rise"] - times["a_fall"],
        "cell_fall": times["y_fall"] - times["a_rise"],
        "rise_transition": times["y_rise_high"] - times["y_rise_low"],
        "fall_transition": times["y_fall_low"] - times["y_fall_high"],
    }
    tables = {kind: lookup(timing_of(inverter), kind, 0.08, 0.012) for kind in simulated}

    # A swap of rise and fall must land outside the band.
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert abs(tables[rise] / tables[fall] - 1) > 2 * tolerance
    for kind, value in simulated.items():
        assert value * 1e9 == pytest.approx(tables[kind], rel=tolerance), kind


def test_input_capacitance_matches_a_small_signal_integral(measured, inverter):
    simulated = measured["capacitance"]["input_charge"] / VDD * 1e12
    # Same rail-to-rail charge by another route; 3% covers quadrature and gate leakage, a factor of 2 is 50%.
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert float(pin(inverter, "A")[name]) == pytest.approx(simulated, rel=0.03), name


def test_leakage_matches_one_operating_point_per_state(measured, inverter):
    states = {liberty.text(group, "when"): float(group["value"]) for group in inverter.get_groups("leakage_power")}
    simulated = {"!A": measured["leakage"]["power_low"] * 1e12, "A": measured["leakage"]["power_high"] * 1e12}
    assert states == pytest.approx(simulated, rel=0.01)
    mean = statistics.fmean(states.values())
    assert float(inverter["cell_leakage_power"]) == pytest.approx(mean, rel=1e-5)


def test_cycle_energy_matches_rise_and_fall_power(measured, inverter):
    slew, load = 0.4, 0.03
    supply = -measured["energy"]["supply_charge"] * VDD
    internal = (supply - load * 1e-12 * VDD ** 2) * 1e12
    power = liberty.only(pin(inverter, "Y"), "internal_power")
    tables = lookup(power, "rise_power", slew, load) + lookup(power, "fall_power", slew, load)
    assert internal == pytest.approx(tables, rel=0.05)


# TIME STEP FROM THE OUTPUT EDGES

class Recorded:
    """A runner that answers each job from a table of edges by its step, and keeps the jobs."""

    def __init__(self, edges_by_step):
        self.edges_by_step, self.jobs = edges_by_step, []

    def run(self, jobs):
        jobs = list(jobs)
        self.jobs += jobs
        return [{"edge": self.edges_by_step(job)} for job in jobs]


def test_edge_step_is_a_tenth_of_the_sharpest_edge_in_either_order():
    assert combinational.edge_step([0.030, 0.017]) == pytest.approx(0.0017)
    assert combinational.edge_step([0.017, 0.030]) == pytest.approx(0.0017)


def test_edge_step_stays_between_its_bounds():
    assert combinational.edge_step([0.001]) == combinational.FINEST_STEP_NS
    assert combinational.edge_step([5.0]) == combinational.COARSEST_STEP_NS


def test_step_before_any_measurement_takes_the_output_rc_not_a_slow_ramp():
    spec = cells.load("STA_X_X_DFR_X1")
    # The old gain of twenty would have allowed a 12.5 ps step on a 2.5 ns ramp.
    assert combinational.step(spec, 2.5, 0.0005) == pytest.approx(spec.drive_kohm * 0.0025 / 10)
    assert combinational.step(spec, 0.01, 0.3) == pytest.approx(0.001)


def test_resolved_edge_just_past_the_guard():
    assert combinational.resolved([0.0160], 0.002)
    assert not combinational.resolved([0.0159, 0.030], 0.002)
    assert not combinational.resolved([0.030, 0.0159], 0.002)


def test_run_whose_edge_the_step_missed_is_repeated_at_a_tenth_of_it():
    runner = Recorded(lambda job: 0.0174)
    results, steps = combinational.run_resolved(runner, lambda index, step: (index, step),
                                                [0.0125, 0.001], lambda values: [values["edge"]], "case")
    assert steps == [pytest.approx(0.00174), 0.001]
    assert [job[0] for job in runner.jobs] == [0, 1, 0]


def test_run_still_unresolved_after_its_repeat_fails():
    runner = Recorded(lambda job: 0.0174 if job[1] > 0.005 else 0.0100)
    with pytest.raises(CharError, match="case: an output edge of 10 ps is still under 8 steps"):
        combinational.run_resolved(runner, lambda index, step: (index, step), [0.0125],
                                   lambda values: [values["edge"]], "case")
