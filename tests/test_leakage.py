import argparse
import dataclasses
import json
import os
import re
from pathlib import Path

import pytest

from jedom import liberty
from jedom.cdl import subcircuit
from jedom.char import cell as cells
from jedom.char import combinational, leakage
from jedom.char.spice import CharError, Runner, corners, header, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
DOMINO = "DOM_N_F_AN2_X1"
INVERTER = "STA_X_X_IN1_X2"
FLOP = "STA_X_X_DFR_X1"
KIT_FLOP = "sg13g2_dfrbp_1"
TIE = "STA_X_X_TIE_X1"
KIT_TIES = ("sg13g2_tiehi", "sg13g2_tielo")
TYPICAL = corners()[0]

DOMINO_STATES = ["!A&!B&!CLK", "!A&B&!CLK", "A&!B&!CLK", "A&B&!CLK",
                 "!A&!B&CLK", "!A&B&CLK", "A&!B&CLK", "A&B&CLK"]

FLOP_STATES = ["!CLK&!D&!RN&!Q&QN", "!CLK&!D&RN&!Q&QN", "!CLK&!D&RN&Q&!QN",
               "!CLK&D&!RN&!Q&QN", "!CLK&D&RN&!Q&QN", "!CLK&D&RN&Q&!QN",
               "CLK&!D&!RN&!Q&QN", "CLK&!D&RN&!Q&QN", "CLK&!D&RN&Q&!QN",
               "CLK&D&!RN&!Q&QN", "CLK&D&RN&!Q&QN", "CLK&D&RN&Q&!QN"]


def case(name):
    return (CASES / name).read_text()


class Canned:
    """Runs that answer with stored ngspice logs, read as the runner reads them."""

    def __init__(self, *logs, edit=lambda text: text):
        self.logs = list(logs)
        self.edit = edit

    def run(self, jobs):
        return [parse(self.edit(case(self.logs.pop(0))), measures, name) for name, _, measures in jobs]


def canned_head(title):
    return f"* {title}\n"


# STATES

def test_inverter_has_two_states():
    assert [state.when for state in leakage.states(cells.load(INVERTER))] == ["!A", "A"]


def test_tie_cell_has_one_state_without_a_when():
    [state] = leakage.states(cells.load(TIE))
    assert state.when == "" and leakage.state_text(state.when) == leakage.NO_INPUTS


def test_domino_has_every_input_state_at_both_clock_levels():
    found = leakage.states(cells.load(DOMINO))
    assert [state.when for state in found] == DOMINO_STATES
    assert [state.evaluates for state in found] == [False] * 4 + [True] * 4


def test_clock_that_precharges_high_takes_its_high_states_first():
    spec = dataclasses.replace(cells.load(DOMINO), clock=cells.Clock("CLK", 1))
    found = leakage.states(spec)
    assert [state.levels["CLK"] for state in found] == [1] * 4 + [0] * 4
    assert not found[0].evaluates and found[4].evaluates


@pytest.mark.parametrize("precharge, message", [
    ("!CLK|A", r"precharge '!CLK\|A' is not an input pin or its negation"),
    ("!CK", "precharge '!CK' is not an input pin or its negation"),
    ("!Y", "precharge '!Y' is not an input pin or its negation"),
])
def test_unusable_precharge_key_fails(precharge, message):
    with pytest.raises(CharError, match=message):
        cells.clock_of(DOMINO, precharge, {"A": "input", "B": "input", "CLK": "input", "Y": "output"})


def test_flip_flop_has_twelve_states_at_both_clock_levels():
    found = leakage.states(cells.load(FLOP))
    assert [state.when for state in found] == FLOP_STATES
    assert [state.stored["IQ"] for state in found] == [0, 0, 1] * 4


def test_flip_flop_loads_its_value_with_the_reset_released():
    found = {state.when: state for state in leakage.states(cells.load(FLOP))}
    assert found["!CLK&!D&RN&Q&!QN"].loading == {"D": 1, "RN": 1}
    assert found["CLK&D&RN&!Q&QN"].loading == {"D": 0, "RN": 1}


def test_cleared_state_loads_the_other_value_first():
    found = {state.when: state for state in leakage.states(cells.load(FLOP))}
    assert found["CLK&!D&!RN&!Q&QN"].loading == {"D": 1, "RN": 1}


def test_kit_flip_flop_states_are_those_of_its_liberty():
    root = os.environ["PDK_ROOT"]
    listed = liberty.find_cell(liberty.read(Path(root) / leakage.KIT_LIBERTY), KIT_FLOP).get_groups("leakage_power")

    # The kit writes some of its AND operators as *
    kit = {liberty.text(group, "when").replace("*", "&") for group in listed}
    found = [state.when for state in leakage.states(leakage.kit_spec(KIT_FLOP, root))]
    assert len(found) == len(set(found)) == 12
    assert set(found) == kit


def ff_case(name):
    return cells.load(name, CASES / "leakage_ff")


@pytest.mark.parametrize("name, message", [
    ("FF_NO_NEXT_STATE", r"FF_NO_NEXT_STATE: \[ff\] has no next_state"),
    ("FF_NO_TABLE", "function 'IQ' of Q names IQ, which is neither an input nor the state of an \\[ff\\] table"),
    ("FF_NOT_A_TABLE", r"\[ff\] is not a table"),
    ("FF_PRESET", r"\[ff\] with both clear and preset is not characterised yet"),
    ("FF_GARBLED_NEXT_STATE", "function 'D&' cannot be evaluated"),
    ("FF_NEGATED_CLOCK", r"\[ff\] clocked_on '!CLK' is not an input pin"),
    ("FF_ONE_STATE", r"\[ff\] state must name two state variables"),
    ("FF_CLEAR_ON_CLOCK", r"\[ff\] clear '!RN&CLK' is not an input pin or its negation"),
])
def test_unreadable_ff_table_fails(name, message):
    with pytest.raises(CharError, match=message):
        ff_case(name)


def test_preset_state_stores_one_and_first_loads_zero():
    found = {state.when: state for state in leakage.states(ff_case("FF_PRESET_ONLY"))}
    assert len(found) == 12
    preset = found["!CLK&!D&!RN&Q&!QN"]
    assert preset.stored["IQ"] == 1 and preset.loading == {"D": 0, "RN": 1}


def test_flip_flop_that_no_input_loads_fails():
    with pytest.raises(CharError, match="FF_NEVER_LOADS: no levels of D, RN load IQ = 1 on a CLK edge"):
        leakage.states(ff_case("FF_NEVER_LOADS"))


# NETLIST

def test_inner_nets_come_from_the_netlist():
    ports, inner = leakage.nets(CASES / "leakage_extracted.spice", "leakage_nand2")
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    assert inner == ["mid"]


def test_inner_nets_of_the_domino_schematic():
    _, inner = leakage.nets(ROOT / "cells" / DOMINO / f"{DOMINO}.cdl", DOMINO)
    assert inner == ["yb", "x", "z"]


def test_netlist_line_that_cannot_be_read_fails():
    with pytest.raises(CharError, match="leakage_unread: netlist line not read: Vprobe Y sense 0"):
        leakage.nets(CASES / "leakage_unread.spice", "leakage_unread")


def test_netlist_without_a_port_of_the_cell_fails():
    ports, _ = leakage.nets(CASES / "leakage_inverter_only.spice", INVERTER)
    spec = dataclasses.replace(cells.load(INVERTER), ports=["A", "Z"])
    with pytest.raises(CharError, match=f"{INVERTER}: netlist has no port Z"):
        leakage.undriven(spec, ports)


# WORST STATE AND RATIO

@pytest.mark.parametrize("powers, expected", [
    ({"!A": 80.0, "A": 106.0}, ("A", 106.0)),
    ({"!A": 106.0, "A": 80.0}, ("!A", 106.0)),
])
def test_worst_state_is_the_leakiest_in_either_order(powers, expected):
    assert leakage.worst(INVERTER, ["!A", "A"], powers) == expected


def test_missing_state_fails_with_its_name():
    with pytest.raises(CharError, match=f"{INVERTER}: no leakage for state A$"):
        leakage.worst(INVERTER, ["!A", "A"], {"!A": 80.0})


@pytest.mark.parametrize("power", [0.0, -12.0])
def test_state_without_positive_leakage_fails(power):
    with pytest.raises(CharError, match="leakage of state !A is .* pW, not positive"):
        leakage.worst(INVERTER, ["!A", "A"], {"!A": power, "A": 80.0})


def printed(line):
    found = re.fullmatch(r"(\w+) = (\S+)", line)
    assert found, line
    return float(found.group(2))


def test_ratio_just_past_one_prints_above_one():
    value = leakage.ratio(("A", 100.05), ("A", 100.0))
    assert printed(leakage.figure("STA_X_X_IN1_X2_ratio", value)) > 1.0


def test_ratio_just_under_one_prints_below_one():
    value = leakage.ratio(("A", 99.95), ("A", 100.0))
    assert printed(leakage.figure("STA_X_X_IN1_X2_ratio", value)) < 1.0


def test_ratio_over_a_kit_cell_without_leakage_fails():
    with pytest.raises(CharError, match="gives no ratio"):
        leakage.ratio(("A", 100.0), ("A", 0.0))


def test_ratio_without_a_kit_cell_fails():
    with pytest.raises(CharError, match="no kit cell to compare with"):
        leakage.ratio(("A", 100.0))


# SUMS OF KIT CELLS

@pytest.mark.parametrize("text, expected", [
    ("STA_X_X_IN1_X2=sg13g2_inv_2", ("STA_X_X_IN1_X2", ("sg13g2_inv_2",))),
    ("STA_X_X_TIE_X1=sg13g2_tiehi+sg13g2_tielo", ("STA_X_X_TIE_X1", ("sg13g2_tiehi", "sg13g2_tielo"))),
])
def test_pair_names_every_kit_cell(text, expected):
    assert leakage.pair(text) == expected


@pytest.mark.parametrize("text", ["OURS=KIT+", "OURS=+KIT", "OURS=KIT++KIT", "OURS=", "=KIT", "OURS"])
def test_garbled_pair_fails(text):
    with pytest.raises(argparse.ArgumentTypeError, match="is not OURS=KIT or OURS=KIT\\+KIT"):
        leakage.pair(text)


def test_garbled_pair_stops_the_command():
    with pytest.raises(SystemExit) as stopped:
        leakage.main([f"{TIE}=sg13g2_tiehi+"])
    assert stopped.value.code == 2


# Each kit cell's worst state is a different input state, so a sum taken state by state
# (30 + 20 or 10 + 60) would read low.
KIT_ONE = ("KIT_ONE", ["!A", "A"], {"!A": 30.0, "A": 10.0})
KIT_TWO = ("KIT_TWO", ["!A", "A"], {"!A": 20.0, "A": 60.0})
OURS = (TIE, [""], {"": 2.0})


def test_two_kit_cells_add_their_worst_states():
    lines = []
    value = leakage.compared(OURS, [KIT_ONE, KIT_TWO], lines.append)
    assert value == pytest.approx(2.0 / 90.0)
    assert lines == [f"{TIE} worst state (no inputs), KIT_ONE worst state !A, KIT_TWO worst state A",
                     f"{TIE}_worst_pw = 2", "KIT_ONE_worst_pw = 30", "KIT_TWO_worst_pw = 60",
                     f"{TIE}_ratio = 0.0222222"]


def test_kit_cells_in_either_order_give_one_ratio():
    forward, backward = [], []
    assert leakage.compared(OURS, [KIT_ONE, KIT_TWO], forward.append) == leakage.compared(
        OURS, [KIT_TWO, KIT_ONE], backward.append)
    assert forward[-1] == backward[-1] == f"{TIE}_ratio = 0.0222222"
    assert backward[0] == f"{TIE} worst state (no inputs), KIT_TWO worst state A, KIT_ONE worst state !A"


def test_sum_just_under_our_worst_state_prints_above_one():
    value = leakage.compared((TIE, [""], {"": 90.05}), [KIT_ONE, KIT_TWO], lambda line: None)
    assert printed(leakage.figure(f"{TIE}_ratio", value)) > 1.0


def test_sum_just_over_our_worst_state_prints_below_one():
    value = leakage.compared((TIE, [""], {"": 89.95}), [KIT_ONE, KIT_TWO], lambda line: None)
    assert printed(leakage.figure(f"{TIE}_ratio", value)) < 1.0


def test_kit_cell_of_a_sum_without_its_state_fails():
    with pytest.raises(CharError, match="KIT_TWO: no leakage for state A$"):
        leakage.compared(OURS, [KIT_ONE, ("KIT_TWO", ["!A", "A"], {"!A": 20.0})], lambda line: None)


# RUNS READ BACK

def test_canned_runs_give_supply_and_driver_power():
    runner = Canned("leakage_transient.log", "leakage_operating.log")
    found = leakage.measure(cells.load(INVERTER), CASES / "leakage_inverter_only.spice", 1.2,
                            canned_head, runner, "canned")
    assert [item["when"] for item in found] == ["!A", "A"]
    assert found[1]["power_pw"] == pytest.approx(57.02768 + 49.57075)


def test_garbled_ngspice_value_fails():
    runner = Canned("leakage_transient.log", "leakage_garbled.log")
    with pytest.raises(CharError, match="canned.leakage.op: no value for s1_supply"):
        leakage.measure(cells.load(INVERTER), CASES / "leakage_inverter_only.spice", 1.2,
                        canned_head, runner, "canned")


def test_state_settled_against_its_function_fails():
    runner = Canned("leakage_transient.log", "leakage_wrong_output.log")
    with pytest.raises(CharError, match="state !A settles with Y at 0.103 V where its function gives 1.2 V"):
        leakage.measure(cells.load(INVERTER), CASES / "leakage_inverter_only.spice", 1.2,
                        canned_head, runner, "canned")


def with_output(level):
    return lambda text: text.replace("s0_output0 = 1.200000e+00", f"s0_output0 = {level:e}")


def test_output_just_inside_the_margin_passes():
    runner = Canned("leakage_transient.log", "leakage_operating.log", edit=with_output(1.0805))
    found = leakage.measure(cells.load(INVERTER), CASES / "leakage_inverter_only.spice", 1.2,
                            canned_head, runner, "canned")
    assert len(found) == 2


def test_output_just_past_the_margin_fails():
    runner = Canned("leakage_transient.log", "leakage_operating.log", edit=with_output(1.0795))
    with pytest.raises(CharError, match="state !A settles with Y at 1.08 V where its function gives 1.2 V"):
        leakage.measure(cells.load(INVERTER), CASES / "leakage_inverter_only.spice", 1.2,
                        canned_head, runner, "canned")


# THE BENCH'S INPUTS

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench, with a header of our own."""
    head = tmp_path / "header.spice"
    head.write_text(case("leakage_header.spice").replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(head))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "leakage_inverter_only.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", TYPICAL.name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_missing_kit_netlist_fails_before_any_run(signoff_run):
    with pytest.raises(CharError, match="sg13g2_inv_2: no netlist: .*no subcircuit sg13g2_inv_2"):
        leakage.bench([(INVERTER, ("sg13g2_inv_2",))])
    assert not (signoff_run / "leakage").exists()


def kit_schematic(name):
    """A kit cell's schematic from the kit's CDL, with its devices as subcircuit calls."""
    ports, body = subcircuit(Path(os.environ["PDK_ROOT"]) / leakage.KIT_CDL, name)
    rows = [f".SUBCKT {name} {' '.join(ports)}"] + [re.sub(r"^M", "XM", row) for row in body] + [".ENDS", ""]
    return "\n".join(rows)


def test_kit_cell_of_a_sum_missing_from_the_netlist_fails_before_any_run(signoff_run, monkeypatch):
    combined = signoff_run / "cells.spice"
    combined.write_text(netlist_of(TIE, signoff_run).read_text() + kit_schematic("sg13g2_tiehi"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(combined))
    with pytest.raises(CharError, match="sg13g2_tielo: no netlist: .*no subcircuit sg13g2_tielo"):
        leakage.bench([(TIE, KIT_TIES)])
    assert not (signoff_run / "leakage").exists()


def test_bench_outside_signoff_fails(signoff_run, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(CharError, match="SIGNOFF_NETLIST is not set"):
        leakage.bench([(INVERTER, ("sg13g2_inv_2",))])


def test_garbled_supply_voltage_fails(signoff_run, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(CharError, match="SIGNOFF_VDD is '1.2V', not a number"):
        leakage.bench([(INVERTER, ("sg13g2_inv_2",))])


def test_kit_cell_not_in_the_kit_fails():
    with pytest.raises(CharError, match="no subcircuit sg13g2_nokit_1"):
        leakage.kit_spec("sg13g2_nokit_1", os.environ["PDK_ROOT"])


def test_kit_cell_ports_come_from_the_kit():
    spec = leakage.kit_spec("sg13g2_and2_1", os.environ["PDK_ROOT"])
    assert spec.inputs == ["A", "B"] and spec.outputs == ["X"]
    assert cells.evaluate(spec.functions["X"], {"A": 1, "B": 1}) == 1 and spec.ff is None


@pytest.mark.parametrize("name, message", [
    ("case_dfsr", r"case_dfsr: \[ff\] has an unknown key clear_preset_var1"),
    ("case_dfr_bare", "case_dfr_bare: the kit's Liberty gives output Q_N no function"),
    ("case_not_in_liberty", "case_not_in_liberty: 0 groups cell case_not_in_liberty"),
])
def test_kit_cell_the_module_cannot_read_fails(name, message):
    with pytest.raises(CharError, match=message):
        leakage.kit_spec(name, CASES / "leakage_kit")


# SIMULATED

def netlist_of(name, folder):
    """The extracted netlist where it exists, else the schematic with its devices as subcircuit calls."""
    extracted = EXTRACTED / f"{name}.spice"
    if extracted.is_file():
        return extracted
    scratch = folder / f"{name}.spice"
    text = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    scratch.write_text(re.sub(r"^M", "XM", text, flags=re.M))
    return scratch


@pytest.fixture(scope="module")
def domino(tmp_path_factory):
    folder = tmp_path_factory.mktemp("domino")
    netlist = netlist_of(DOMINO, folder)
    runner = Runner(folder / "runs", workers=1)
    found = leakage.measure(cells.load(DOMINO), netlist, TYPICAL.vdd,
                            lambda title: header(title, TYPICAL, netlist), runner, DOMINO)
    return netlist, runner, {item["when"]: item for item in found}


def test_domino_measures_eight_states_in_one_transient(domino):
    _, runner, found = domino
    assert list(found) == DOMINO_STATES
    assert runner.count == 1


def test_domino_counts_its_clock_driver_in_evaluation(domino):
    _, _, found = domino
    assert found["!A&!B&CLK"]["input_pw"] > 0
    assert found["!A&!B&!CLK"]["input_pw"] == 0


def test_evaluation_with_the_tree_off_matches_a_long_parked_transient(domino, tmp_path):
    netlist, _, found = domino
    deck = case("leakage_long.sp").replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = deck.replace(f".include build/extracted/{DOMINO}.spice", f".include {netlist}")
    [values] = Runner(tmp_path, workers=1).run([("long", deck, ["supply", "clock", "x_end"])])
    parked = -(values["supply"] + values["clock"]) * TYPICAL.vdd * 1e12

    # Two nanoseconds into evaluation x is still near 1.44 V and current flows back into VDD, so only the long run compares.
    assert values["x_end"] < TYPICAL.vdd
    assert found["!A&!B&CLK"]["power_pw"] == pytest.approx(parked, rel=0.05)


def test_bench_prints_the_inverter_ratio(signoff_run, monkeypatch):
    cells = [EXTRACTED / f"{name}.spice" for name in (INVERTER, "sg13g2_inv_2")]
    combined = signoff_run / "cells.spice"
    combined.write_text("".join(path.read_text() for path in cells))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(combined))
    lines = []
    ratios = leakage.bench([(INVERTER, ("sg13g2_inv_2",))], lines.append)

    figures = {line.split(" = ")[0]: printed(line) for line in lines if " = " in line}
    assert set(figures) == {f"{INVERTER}_worst_pw", "sg13g2_inv_2_worst_pw", f"{INVERTER}_ratio"}
    assert figures[f"{INVERTER}_ratio"] == pytest.approx(ratios[INVERTER], rel=1e-5)
    assert figures[f"{INVERTER}_ratio"] == pytest.approx(
        figures[f"{INVERTER}_worst_pw"] / figures["sg13g2_inv_2_worst_pw"], rel=1e-5)
    assert any(re.fullmatch(rf"{INVERTER} worst state !?A, sg13g2_inv_2 worst state !?A", line) for line in lines)


def kit_netlist_of(name, folder):
    """The kit cell's extracted netlist where it exists, else its schematic from the kit."""
    extracted = EXTRACTED / f"{name}.spice"
    if extracted.is_file():
        return extracted
    scratch = folder / f"{name}.spice"
    scratch.write_text(kit_schematic(name))
    return scratch


def test_bench_prints_the_tie_ratio_over_both_kit_cells(signoff_run, monkeypatch, tmp_path):
    parts = [netlist_of(TIE, tmp_path)] + [kit_netlist_of(name, tmp_path) for name in KIT_TIES]
    combined = signoff_run / "cells.spice"
    combined.write_text("".join(path.read_text() for path in parts))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(combined))
    lines = []
    ratios = leakage.bench([(TIE, KIT_TIES)], lines.append)

    assert [line.split(" state ")[0] for line in lines if " state (no inputs): " in line] == [TIE, *KIT_TIES]
    assert ", ".join(f"{name} worst state (no inputs)" for name in (TIE, *KIT_TIES)) in lines
    figures = {line.split(" = ")[0]: printed(line) for line in lines if " = " in line}
    assert set(figures) == {f"{TIE}_worst_pw", "sg13g2_tiehi_worst_pw", "sg13g2_tielo_worst_pw", f"{TIE}_ratio"}
    assert figures[f"{TIE}_ratio"] == pytest.approx(ratios[TIE], rel=1e-5)
    assert figures[f"{TIE}_ratio"] == pytest.approx(
        figures[f"{TIE}_worst_pw"] / (figures["sg13g2_tiehi_worst_pw"] + figures["sg13g2_tielo_worst_pw"]), rel=1e-5)


def test_operating_point_sets_only_nodes_near_a_rail():
    spec = cells.load(FLOP)
    found = leakage.states(spec)[:1]
    outer, inner = ["Q", "QN"], ["m1", "mg", "sf", "s1"]
    levels = [1.2, 0.0, 0.6, 1.2 - 0.011, 0.013, 0.011]
    ends = {f"s0_node{number}": level for number, level in enumerate(levels)}
    deck, _ = leakage.operating_deck(spec, found, 1.2, lambda title: f"* {title}", ["D", "CLK", "RN", "Q", "QN", "VDD", "VSS"],
                                     outer, inner, ends)
    [settings] = [row for row in deck.splitlines() if row.startswith(".nodeset")]
    assert settings.split()[1:] == ["v(s0_q)=1.2", "v(s0_qn)=0", "v(xs0.mg)=1.189", "v(xs0.s1)=0.011"]


# FLIP-FLOP SIMULATED

def schematic_without(name, folder, devices):
    """The schematic as subcircuit calls without the devices that match, of which there must be some."""
    scratch = folder / f"{name}.spice"
    rows = (ROOT / "cells" / name / f"{name}.cdl").read_text().splitlines()
    kept = [row for row in rows if not re.match(devices, row)]
    assert len(kept) < len(rows)
    scratch.write_text(re.sub(r"^M", "XM", "\n".join(kept) + "\n", flags=re.M))
    return scratch


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop")
    netlist = netlist_of(FLOP, folder)
    runner = Runner(folder / "runs", workers=1)
    result = combinational.characterise(cells.load(FLOP), TYPICAL, netlist, runner)
    return netlist, runner, result


def test_flip_flop_measures_twelve_states_in_one_transient(flop):
    _, runner, result = flop
    assert [item["when"] for item in result["leakage"]] == FLOP_STATES
    assert runner.count == 1


def test_flip_flop_counts_the_driver_of_each_high_input(flop):
    found = {item["when"]: item for item in flop[2]["leakage"]}
    assert found["!CLK&D&RN&!Q&QN"]["input_pw"] > found["!CLK&!D&RN&!Q&QN"]["input_pw"] > 0
    assert found["!CLK&!D&!RN&!Q&QN"]["input_pw"] == 0


def test_flip_flop_state_reached_by_the_clear_matches_a_long_parked_transient(flop, tmp_path):
    netlist, _, result = flop
    found = {item["when"]: item for item in result["leakage"]}
    deck = case("leakage_flop_long.sp").replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = deck.replace(f".include build/extracted/{FLOP}.spice", f".include {netlist}")
    [values] = Runner(tmp_path, workers=1).run([("long", deck, ["supply", "data", "reset", "q_end", "qn_end"])])
    parked = -(values["supply"] + values["data"] + values["reset"]) * TYPICAL.vdd * 1e12

    assert values["q_end"] < 0.1 * TYPICAL.vdd < 0.9 * TYPICAL.vdd < values["qn_end"]
    assert found["!CLK&D&RN&!Q&QN"]["power_pw"] == pytest.approx(parked, rel=0.05)


def test_flip_flop_leakage_reaches_liberty_with_its_when_strings(flop, tmp_path):
    _, _, result = flop
    spec = cells.load(FLOP)

    # The timing groups come from a stored sequential result of a flip-flop with the same pins.
    timing = json.loads(case("seq_good_result.json"))
    lines = liberty.header(TYPICAL) + liberty.cell_group(spec, {**timing, "leakage": result["leakage"]}, 1.0) + ["}", ""]
    path = tmp_path / "flop.lib"
    path.write_text("\n".join(lines))

    groups = liberty.find_cell(liberty.read(path), FLOP).get_groups("leakage_power")
    assert [liberty.text(group, "when") for group in groups] == FLOP_STATES
    assert [float(group["value"]) for group in groups] == pytest.approx(
        [item["power_pw"] for item in result["leakage"]], rel=1e-5)


def test_tie_leakage_reaches_liberty_without_a_when_or_limits(tmp_path):
    spec = cells.load(TIE)
    result = {"corner": TYPICAL.name, "slews": [], "loads": [], "arcs": [], "capacitance": {},
              "leakage": [{"when": "", "state": {}, "supply_pw": 1.9, "input_pw": 0.0, "power_pw": 1.9}]}
    lines = liberty.header(TYPICAL) + liberty.cell_group(spec, result, 8.8704) + ["}", ""]
    path = tmp_path / "tie.lib"
    path.write_text("\n".join(lines))

    found = liberty.find_cell(liberty.read(path), TIE)
    [group] = found.get_groups("leakage_power")
    assert float(group["value"]) == pytest.approx(1.9) and group.get("when") is None
    assert float(found["cell_leakage_power"]) == pytest.approx(1.9)
    pins = {str(pin.args[0]): pin for pin in found.get_groups("pin")}
    assert {name: liberty.text(pin, "function") for name, pin in pins.items()} == {"HI": "1", "LO": "0"}
    for pin in pins.values():
        assert pin.get("max_capacitance") is None and pin.get("max_transition") is None
        assert not pin.get_groups("timing")


def test_stored_state_that_the_operating_point_loses_fails_with_its_name(tmp_path):
    # Without the slave's feedback, s1 holds Q = 1 through the transient's short park but
    # follows the open transmission gate in the operating point.
    netlist = schematic_without(FLOP, tmp_path, r"M[PN]G\d ")
    runner = Runner(tmp_path / "runs", workers=1)
    with pytest.raises(CharError, match=rf"{FLOP}: state !CLK&!D&RN&Q&!QN settles with Q at \S+ V "
                                        rf"where its function gives 1.2 V"):
        leakage.measure(cells.load(FLOP), netlist, TYPICAL.vdd, lambda title: header(title, TYPICAL, netlist),
                        runner, FLOP)


def test_bench_prints_the_flip_flop_ratio_over_the_kit_states(signoff_run, monkeypatch, tmp_path):
    combined = signoff_run / "cells.spice"
    combined.write_text(netlist_of(FLOP, tmp_path).read_text() + (EXTRACTED / f"{KIT_FLOP}.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(combined))
    lines = []
    ratios = leakage.bench([(FLOP, (KIT_FLOP,))], lines.append)

    kit = [line for line in lines if line.startswith(f"{KIT_FLOP} state ")]
    assert len(kit) == 12 and any(line.startswith(f"{KIT_FLOP} state !CLK&!D&RESET_B&Q&!Q_N: ") for line in kit)
    figures = {line.split(" = ")[0]: printed(line) for line in lines if " = " in line}
    assert figures[f"{FLOP}_ratio"] == pytest.approx(ratios[FLOP], rel=1e-5)
    assert figures[f"{FLOP}_ratio"] == pytest.approx(figures[f"{FLOP}_worst_pw"] / figures[f"{KIT_FLOP}_worst_pw"],
                                                      rel=1e-5)
