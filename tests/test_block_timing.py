import os
import shutil
import subprocess
from pathlib import Path

import pytest

from block import timing
from jedom import definition as definitions
from jedom import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TYPICAL = CORNERS[0]
DOMINO = "DOM_N_F_AN2_X1"
CASE_CELLS = (CASES / "block_cells", ROOT / "cells")


def width(corner=TYPICAL):
    cell = liberty.find_cell(liberty.read(ROOT / "lib" / f"jedom_{corner}.lib"), DOMINO)
    return float(liberty.text(liberty.only(cell, "pin", "CLK"), "min_pulse_width_low"))


def setup(corner=TYPICAL):
    return definitions.load(DOMINO).data["input_rule"]["setup_ns"][corner]


def slacks(result):
    return {(slack.kind, slack.text()): slack.value for slack in result.slacks}


def reports(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASES / "block_reports", folder)
    return folder


def edit(folder, name, old, new):
    path = folder / f"{name}.rpt"
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def failing(result, *words):
    assert any(all(word in failure for word in words) for failure in result.failures), result.failures


def drop_pin(folder, pin):
    path = folder / "arrivals.rpt"
    text = path.read_text()
    start = text.index(f"pin {pin}\n")
    end = min(index for index in (text.find("\npin ", start), text.find("\nend\n", start)) if index >= 0) + 1
    path.write_text(text[:start] + text[end:])


def run_sta(tmp_path, design, sdc, corner=TYPICAL, libraries=None, name="run", spef=None):
    folder = tmp_path / name
    env = {key: value for key, value in os.environ.items() if key not in ("SPEF", "LIBERTY")}
    env.update(CORNER=corner, NETLIST=str(CASES / f"{design}.v"), TOP=design, SDC=str(CASES / f"{sdc}.sdc"),
               REPORTS=str(folder))
    if libraries:
        env["LIBERTY"] = " ".join(str(path) for path in libraries)
    if spef:
        env["SPEF"] = str(spef)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# HAND CASE

def test_hand_case_slacks_follow_the_arrivals_and_the_corner_values():
    result = timing.check(CASES / "block_reports")
    found = slacks(result)
    precharge, rule = "domino precharge", "domino input rule"
    expected = {
        (precharge, "first_0/CLK (low)"): 1.3100 - 0.0640 - width(),
        (precharge, "second_0/CLK (low)"): 1.3050 - 0.0700 - width(),
        (rule, "first_0/A (hold)"): 0.2200 - 0.0640 - 0.0,
        (rule, "first_0/A (setup)"): 1.3100 - setup() - 0.2300,
        (rule, "first_0/B (hold)"): 0.1800 - 0.0640,
        (rule, "first_0/B (setup)"): 1.3100 - setup() - 0.1900,
        (rule, "second_0/A (hold)"): 0.2100 - 0.0700,
        (rule, "second_0/A (setup)"): 1.3050 - setup() - 0.2200,
        (rule, "second_0/B (hold)"): 0.2150 - 0.0700,
        (rule, "second_0/B (setup)"): 1.3050 - setup() - 0.2250,
    }
    assert {key: value for key, value in found.items() if key[0] in (precharge, rule)} == pytest.approx(expected)
    assert result.failures == []
    assert result.worst("setup").pin == "capture_0/D" and result.worst("setup").value == 0.9520
    assert result.worst("hold").pin == "chain_1/D"
    assert result.worst("recovery/removal").value == 0.6520
    assert result.worst("flop pulse width").text() == "capture_0/CLK (high)"
    assert result.worst(precharge).pin == "second_0/CLK"
    assert result.worst(rule).text() == "first_0/B (hold)"


@pytest.mark.parametrize("corner", CORNERS[1:])
def test_width_and_setup_are_those_of_the_run_corner(tmp_path, corner):
    folder = reports(tmp_path)
    edit(folder, "run", f"corner {TYPICAL}", f"corner {corner}")
    edit(folder, "run", f"jedom_{TYPICAL}.lib", f"jedom_{corner}.lib")
    found = slacks(timing.check(folder))
    assert found["domino precharge", "second_0/CLK (low)"] == pytest.approx(1.3050 - 0.0700 - width(corner))
    assert found["domino input rule", "first_0/A (setup)"] == pytest.approx(1.3100 - setup(corner) - 0.2300)


def test_table_names_the_worst_pin_of_each_kind():
    text = timing.table(timing.check(CASES / "block_reports"))
    rows = text.splitlines()
    assert rows[0] == TYPICAL
    assert "first_0/B (hold)" in text and "second_0/CLK (low)" in text and "capture_0/D" in text
    assert len(rows) == 2 + len(timing.KINDS) + 3
    assert rows[-3].split() == ["clock", "skew", "0.0070", "capture_0/CLK", "late,", "chain_0/CLK", "early"]
    assert rows[-1].split() == ["capture_0/D", "second_0", "0.1460", "0.0065", "capture_0/CLK", "dclk_inverter/A"]


# SLACKS AT ZERO

def just(value, below):
    return f"{value + (-0.0001 if below else 0.0001):.4f}"


OPENSTA_CHECKS = [
    ("checks", "setup capture_0/D rise required 2.4760 arrival 1.5240 slack 0.9520",
     lambda below: f"setup capture_0/D rise required {just(1.5240, below)} arrival 1.5240 slack {just(0, below)}",
     "capture_0/D"),
    ("checks", "output_setup dout rise required 2.0000 arrival 0.2290 slack 1.7710",
     lambda below: f"output_setup dout rise required 2.0000 arrival {just(2.0, not below)} slack {just(0, below)}",
     "dout"),
    ("checks", "hold chain_1/D fall required 0.0840 arrival 0.2160 slack 0.1320",
     lambda below: f"hold chain_1/D fall required 0.0840 arrival {just(0.0840, below)} slack {just(0, below)}",
     "chain_1/D"),
    ("checks", "recovery chain_0/RN rise required 2.5110 arrival 0.7290 slack 1.7820",
     lambda below: f"recovery chain_0/RN rise required {just(0.7290, below)} arrival 0.7290 slack {just(0, below)}",
     "chain_0/RN"),
    ("checks", "removal chain_1/RN rise required 0.0770 arrival 0.7290 slack 0.6520",
     lambda below: f"removal chain_1/RN rise required {just(0.7290, not below)} arrival 0.7290 slack {just(0, below)}",
     "chain_1/RN"),
    ("pulse_width", "chain_0/CLK (low)                       0.1320    1.2550    1.1230 (MET)",
     lambda below: f"chain_0/CLK (low)    0.1320    {just(0.1320, below)}    {just(0, below)} "
                   f"({'VIOLATED' if below else 'MET'})",
     "chain_0/CLK (low)"),
]


@pytest.mark.parametrize("below", [True, False], ids=["below", "above"])
@pytest.mark.parametrize("name, old, new, pin", OPENSTA_CHECKS, ids=[item[3] for item in OPENSTA_CHECKS])
def test_opensta_slack_just_below_zero_fails_and_just_above_passes(tmp_path, below, name, old, new, pin):
    folder = reports(tmp_path)
    edit(folder, name, old, new(below))
    result = timing.check(folder)
    if below:
        failing(result, TYPICAL, pin, "-0.0001")
        assert len(result.failures) == 1
    else:
        assert result.failures == []


DOMINO_LIMITS = [
    ("second_0/CLK (low)", "(clk v) r 1.3050:1.3120",
     lambda below: f"(clk v) r {just(0.0700 + width(), below)}:1.3120"),
    ("first_0/B (hold)", "f 0.1800:0.1900", lambda below: f"f {just(0.0640, below)}:0.1900"),
    ("first_0/A (setup)", "f 0.2200:0.2300", lambda below: f"f 0.2200:{just(1.3100 - setup(), not below)}"),
    ("second_0/B (setup)", "f 0.2150:0.2250", lambda below: f"f 0.2150:{just(1.3050 - setup(), not below)}"),
]


@pytest.mark.parametrize("below", [True, False], ids=["below", "above"])
@pytest.mark.parametrize("pin, old, new", DOMINO_LIMITS, ids=[item[0] for item in DOMINO_LIMITS])
def test_domino_slack_just_below_zero_fails_and_just_above_passes(tmp_path, below, pin, old, new):
    folder = reports(tmp_path)
    edit(folder, "arrivals", old, new(below))
    result = timing.check(folder)
    assert slacks(result)[next(key for key in slacks(result) if key[1] == pin)] == pytest.approx(
        -0.0001 if below else 0.0001)
    if below:
        failing(result, TYPICAL, pin, "-0.0001")
        assert len(result.failures) == 1
    else:
        assert result.failures == []


@pytest.mark.parametrize("below", [True, False], ids=["below", "above"])
def test_a_clock_gating_check_is_judged_when_opensta_infers_one(tmp_path, below):
    folder = reports(tmp_path)
    edit(folder, "checks", "section clock_gating\n", "section clock_gating\nclock_gating_setup first_0/A rise "
         f"required {just(0.2600, below)} arrival 0.2600 slack {just(0, below)}\n")
    result = timing.check(folder)
    if below:
        failing(result, TYPICAL, "first_0/A (clock gating setup)", "-0.0001")
    else:
        assert result.failures == []
        assert "clock gating" in timing.table(result)


# WORST OF UNEQUAL SLACKS

@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_setup_is_picked_in_either_order(tmp_path, first, second):
    folder = reports(tmp_path)
    edit(folder, "checks", "setup capture_0/D rise required 2.4760 arrival 1.5240 slack 0.9520",
         f"setup capture_0/D rise required {1.5240 + first:.4f} arrival 1.5240 slack {first:.4f}")
    edit(folder, "checks", "setup chain_1/D rise required 2.4640 arrival 0.2480 slack 2.2160",
         f"setup chain_1/D rise required {0.2480 + second:.4f} arrival 0.2480 slack {second:.4f}")
    worst = timing.check(folder).worst("setup")
    assert (worst.pin, worst.value) == (("chain_1/D", 0.2) if second < first else ("capture_0/D", 0.2))


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_hold_and_removal_are_picked_in_either_order(tmp_path, first, second):
    folder = reports(tmp_path)
    edit(folder, "checks", "hold chain_1/D fall required 0.0840 arrival 0.2160 slack 0.1320",
         f"hold chain_1/D fall required 0.0840 arrival {0.0840 + first:.4f} slack {first:.4f}")
    edit(folder, "checks", "hold capture_0/D fall required 0.0960 arrival 0.2420 slack 0.1460",
         f"hold capture_0/D fall required 0.0960 arrival {0.0960 + second:.4f} slack {second:.4f}")
    edit(folder, "checks", "removal chain_0/RN rise required 0.0770 arrival 0.7290 slack 0.6520",
         f"removal chain_0/RN rise required 0.0770 arrival {0.0770 + first:.4f} slack {first:.4f}")
    edit(folder, "checks", "removal chain_1/RN rise required 0.0770 arrival 0.7290 slack 0.6520",
         f"removal chain_1/RN rise required 0.0770 arrival {0.0770 + second:.4f} slack {second:.4f}")
    result = timing.check(folder)
    assert result.worst("hold").pin == ("capture_0/D" if second < first else "chain_1/D")
    assert result.worst("recovery/removal").pin == ("chain_1/RN" if second < first else "chain_0/RN")


@pytest.mark.parametrize("first, second", [("1.0990", "0.5000"), ("0.5000", "1.0990")])
def test_worst_flop_pulse_width_is_picked_in_either_order(tmp_path, first, second):
    folder = reports(tmp_path)
    for pin, slack in (("chain_0", first), ("chain_1", second)):
        edit(folder, "pulse_width", f"{pin}/CLK (high)                      0.1460    1.2450    1.0990 (MET)",
             f"{pin}/CLK (high)    0.1460    {0.1460 + float(slack):.4f}    {slack} (MET)")
    edit(folder, "pulse_width", "capture_0/CLK (high)                    0.1460    1.2450    1.0990 (MET)",
         "capture_0/CLK (high)    0.1460    1.2460    1.1000 (MET)")
    assert timing.check(folder).worst("flop pulse width").pin == ("chain_1/CLK" if second < first else "chain_0/CLK")


@pytest.mark.parametrize("first, second", [(1.2000, 1.1000), (1.1000, 1.2000)])
def test_shortest_precharge_is_picked_in_either_order(tmp_path, first, second):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "(clk v) r 1.3100:1.3150", f"(clk v) r {0.0640 + first:.4f}:1.3150")
    edit(folder, "arrivals", "(clk v) r 1.3050:1.3120", f"(clk v) r {0.0700 + second:.4f}:1.3120")
    worst = timing.check(folder).worst("domino precharge")
    assert worst.pin == ("second_0/CLK" if second < first else "first_0/CLK")
    assert worst.value == pytest.approx(min(first, second) - width())


@pytest.mark.parametrize("first, second", [(0.1000, 0.0500), (0.0500, 0.1000)])
def test_worst_input_rule_is_picked_in_either_order(tmp_path, first, second):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "f 0.1800:0.1900", f"f {0.0640 + first:.4f}:0.1900")
    edit(folder, "arrivals", "f 0.2100:0.2200", f"f {0.0700 + second:.4f}:0.2200")
    worst = timing.check(folder).worst("domino input rule")
    assert worst.text() == ("second_0/A (hold)" if second < first else "first_0/B (hold)")
    assert worst.value == pytest.approx(min(first, second))


@pytest.mark.parametrize("late", [1.2900, 1.3400])
def test_a_fall_launched_by_the_other_clock_edge_is_held_to_the_window_it_falls_in(tmp_path, late):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "(clk v) r 1.4200:1.4300 f ---:---\npin second_0/B",
         f"(clk v) r 1.4200:1.4300 f 1.2600:{late:.4f}\npin second_0/B")
    result = timing.check(folder)
    found = [slack.value for slack in result.slacks if slack.text() == "second_0/A (setup)"]
    assert sorted(found) == pytest.approx(sorted([1.3050 - setup() - 0.2200, 1.3050 - setup() - late]))
    assert min(slack.value for slack in result.slacks if slack.text() == "second_0/A (hold)") == pytest.approx(0.1400)
    if 1.3050 - setup() - late < 0:
        failing(result, "second_0/A (setup)")
    else:
        assert result.failures == []


@pytest.mark.parametrize("early, late, side", [(2.6000, 2.6500, None), (1.5000, 1.5500, "setup"),
                                               (2.5000, 2.5500, "hold")])
def test_an_input_is_held_to_the_window_that_fits_it_best(tmp_path, early, late, side):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "f 0.2150:0.2250", f"f {early:.4f}:{late:.4f}")
    result = timing.check(folder)
    found = slacks(result)
    next_opening, next_closing = 0.0700 + 2.5, 1.3050 + 2.5
    expected = {
        None: (early - next_opening, next_closing - setup() - late),
        "setup": (early - 0.0700, 1.3050 - setup() - late),
        "hold": (early - next_opening, next_closing - setup() - late),
    }[side]
    assert (found["domino input rule", "second_0/B (hold)"], found["domino input rule", "second_0/B (setup)"]) == \
        pytest.approx(expected)
    if side:
        failing(result, TYPICAL, f"second_0/B ({side})")
        assert len(result.failures) == 1
    else:
        assert result.failures == []


# MISSING AND GARBLED REPORTS

GARBLED = [
    ("run", "clock clk period 2.5000 rise 0.0000 fall 1.2500", "clock clk period 2.5000"),
    ("run", "instance first_0 DOM_N_F_AN2_X1", "instance first_0"),
    ("checks", "setup chain_0/D rise required 2.4840 arrival 0.7110 slack 1.7730",
     "setup chain_0/D rise required 2.4840 arrival 0.7110 slack 1.77x0"),
    ("checks", "hold chain_0/D fall required 0.0680 arrival 0.7090 slack 0.6410",
     "hold chain_0/D fall required 0.0680 arrival 0.7090 slack 0.9410"),
    ("checks", "recovery chain_1/RN rise", "setup chain_1/RN rise"),
    ("pulse_width", "chain_1/CLK (low)                       0.1320    1.2550    1.1230 (MET)",
     "chain_1/CLK (low)                       0.1320    1.2550"),
    ("arrivals", "(clk ^) r 0.2100:0.2150 f 0.1800:0.1900", "(clk ^) r 0.2100:0.2150 f 0.1800"),
    ("arrivals", "(clk ^) r ---:--- f 0.0620:0.0700", "(clk ^) r ---:--- f ---:0.0700"),
    ("arrivals", "(clk ^) r 0.2500:0.2600 f 0.2200:0.2300", "(clk ^) r 0.2500:0.2600 f 0.2400:0.2300"),
    ("arrivals", "pin second_0/B", "second_0/B"),
    ("drivers", "register_data capture_0/D pin second_0/Y", "register_data capture_0/D pin"),
    ("drivers", "input first_0/CLK pin dclk_inverter/Y", "input first_0/CLK net dclk"),
    ("drivers", "register_async chain_1/RN port rn", "register_reset chain_1/RN port rn"),
    ("drivers", "input second_0/B pin first_0/Y", "input second_0/A pin first_0/Y"),
]


@pytest.mark.parametrize("name, old, new", GARBLED, ids=[f"{item[0]}-{index}" for index, item in enumerate(GARBLED)])
def test_a_line_that_does_not_parse_fails(tmp_path, name, old, new):
    folder = reports(tmp_path)
    edit(folder, name, old, new)
    result = timing.check(folder)
    failing(result, f"{name}.rpt line", "does not parse")
    assert result.slacks == []


@pytest.mark.parametrize("name", ["run", "checks", "pulse_width", "arrivals", "drivers"])
def test_a_missing_report_fails(tmp_path, name):
    folder = reports(tmp_path)
    (folder / f"{name}.rpt").unlink()
    failing(timing.check(folder), f"{name}.rpt is missing")


@pytest.mark.parametrize("name", ["run", "checks", "pulse_width", "arrivals", "drivers"])
def test_a_report_cut_short_fails(tmp_path, name):
    folder = reports(tmp_path)
    path = folder / f"{name}.rpt"
    path.write_text(path.read_text().replace("\nend\n", "\n"))
    failing(timing.check(folder), f"{name}.rpt stops before its end line")


@pytest.mark.parametrize("name, section", [("checks", "setup"), ("checks", "hold"), ("checks", "recovery"),
                                           ("checks", "removal"), ("checks", "clock_gating"),
                                           ("checks", "check_setup"), ("pulse_width", "min_pulse_width")])
def test_a_missing_section_fails(tmp_path, name, section):
    folder = reports(tmp_path)
    edit(folder, name, f"section {section}\n", "")
    failing(timing.check(folder), name)


def test_an_empty_section_fails(tmp_path):
    folder = reports(tmp_path)
    path = folder / "checks.rpt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("recovery ")))
    failing(timing.check(folder), "has no recovery check")


@pytest.mark.parametrize("pin", ["second_0/CLK", "first_0/A"])
def test_a_domino_pin_missing_from_the_arrivals_fails(tmp_path, pin):
    folder = reports(tmp_path)
    drop_pin(folder, pin)
    failing(timing.check(folder), TYPICAL, pin, "no arrivals")


def test_an_unclocked_fall_at_a_domino_input_fails(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "(clk ^) r 0.2100:0.2150 f 0.1800:0.1900", "r 0.2100:0.2150 f 0.1800:0.1900")
    failing(timing.check(folder), "first_0/B", "no clock")


def test_a_domino_clock_pin_reached_by_two_opening_edges_fails(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "(clk v) r 1.3100:1.3150 f ---:---", "(clk v) r 1.3100:1.3150 f 1.3000:1.3100")
    failing(timing.check(folder), "first_0/CLK", "found 2 and 1")


def test_check_setup_problems_fail(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "checks", "section check_setup\n",
         "section check_setup\nproblem Warning: There is 1 input port missing set_input_delay.\nproblem din\n")
    failing(timing.check(folder), TYPICAL, "missing set_input_delay")


def test_a_net_without_parasitics_fails(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "run", "spef none", "spef build/block/jedom_block.spef\nunannotated chain_1/Q")
    failing(timing.check(folder), TYPICAL, "chain_1/Q", "no parasitics")


def test_a_corner_without_an_input_rule_setup_fails(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "run", f"corner {TYPICAL}", "corner typ_1p20V_85C")
    failing(timing.check(folder), "typ_1p20V_85C", "no setup_ns")


def test_an_instance_of_a_cell_without_a_definition_fails(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "run", "instance dclk_inverter STA_X_X_IN1_X2", "instance dclk_inverter nokit_inv")
    failing(timing.check(folder), "nokit_inv", "no definition")


def test_a_domino_clock_pin_without_a_width_in_liberty_fails(tmp_path):
    folder = reports(tmp_path)
    text = (ROOT / "lib" / f"jedom_{TYPICAL}.lib").read_text()
    assert text.count("min_pulse_width_low : 0") >= 2
    (tmp_path / "no_width.lib").write_text(text.replace("      min_pulse_width_low : ", "      max_fanout : ", 1))
    edit(folder, "run", f"liberty lib/jedom_{TYPICAL}.lib", f"liberty {tmp_path / 'no_width.lib'}")
    failing(timing.check(folder), "DOM_N_F_AN2_X1/CLK", "Liberty carries none")


def test_a_driver_report_without_pins_fails(tmp_path):
    folder = reports(tmp_path)
    (folder / "drivers.rpt").write_text("end\n")
    failing(timing.check(folder), "drivers.rpt names no input pin")


# CLOCK SKEW AND DOMINO CAPTURES

def test_hand_case_skew_and_capture_pair():
    result = timing.check(CASES / "block_reports")
    assert result.failures == []
    assert (result.skew.late, result.skew.early) == ("capture_0/CLK", "chain_0/CLK")
    assert result.skew.value == pytest.approx(0.0310 - 0.0240)
    [pair] = result.pairs
    assert (pair.data, pair.domino, pair.late, pair.early) == ("capture_0/D", "second_0", "capture_0/CLK",
                                                               "dclk_inverter/A")
    assert (pair.hold, pair.skew) == pytest.approx((0.1460, 0.0310 - 0.0245))


def test_a_sink_clocked_by_the_falling_edge_is_measured_from_that_edge(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "(clk ^) r 0.0290:0.0310 f ---:---\n(clk v) r ---:--- f 1.2790:1.2810",
         "(clk ^) r ---:--- f 0.0290:0.0310\n(clk v) r 1.2790:1.2810 f ---:---")
    result = timing.check(folder)
    assert result.failures == []
    assert result.skew.value == pytest.approx(1.2810 - 1.2500 - 0.0240)
    assert result.pairs[0].skew == pytest.approx(1.2810 - 1.2500 - 0.0245)


@pytest.mark.parametrize("swapped", [False, True], ids=["capture_latest", "chain_latest"])
def test_skew_takes_the_latest_and_earliest_sink_in_either_order(tmp_path, swapped):
    folder = reports(tmp_path)
    latest, earliest = "(clk ^) r 0.0290:0.0310 f ---:---", "(clk ^) r 0.0240:0.0250 f ---:---"
    if swapped:
        edit(folder, "arrivals", latest, "swap")
        edit(folder, "arrivals", earliest, latest)
        edit(folder, "arrivals", "swap", earliest)
    result = timing.check(folder)
    assert result.failures == []
    assert result.skew.value == pytest.approx(0.0310 - 0.0240)
    late, early = ("chain_0/CLK", "capture_0/CLK") if swapped else ("capture_0/CLK", "chain_0/CLK")
    assert (result.skew.late, result.skew.early) == (late, early)
    assert result.pairs[0].skew == pytest.approx((0.0250 if swapped else 0.0310) - 0.0245)


HOLD_LINE = "hold capture_0/D fall required 0.0960 arrival 0.2420 slack 0.1460\n"

TREE_FAILURES = [
    ("checks", HOLD_LINE, "", ("capture_0/D", "second_0", "one hold check", "found 0")),
    ("checks", HOLD_LINE, HOLD_LINE + HOLD_LINE.replace("0.2420", "0.2430").replace("0.1460", "0.1470"),
     ("capture_0/D", "one hold check", "found 2")),
    ("drivers", "input second_0/CLK pin dclk_inverter/Y", "input second_0/CLK port clk",
     ("second_0/CLK", "port clk", "no arrival")),
    ("drivers", "input second_0/CLK pin dclk_inverter/Y", "input second_0/CLK none", ("second_0/CLK", "0 drivers")),
    ("drivers", "input second_0/CLK pin dclk_inverter/Y", "input second_0/CLK pin dclk_inverter/Y pin chain_1/Q",
     ("second_0/CLK", "2 drivers")),
    ("drivers", "input second_0/CLK pin dclk_inverter/Y", "input second_0/CLK pin chain_1/Q",
     ("second_0/CLK", "chain_1/Q", "3 inputs")),
    ("drivers", "register_data capture_0/D pin second_0/Y", "register_data capture_0/D pin second_0/Y pin chain_1/Q",
     ("capture_0/D", "2 drivers")),
    ("drivers", "register_clock capture_0/CLK port clk", "input capture_0/CLK port clk",
     ("capture_0", "one register clock pin", "found 0")),
    ("arrivals", "(clk ^) r 0.0290:0.0310 f ---:---\n", "", ("capture_0/CLK", "one rising arrival", "found 0")),
    ("arrivals", "(clk v) r ---:--- f 1.2790:1.2810", "(clk v) r 1.2790:1.2810 f ---:---",
     ("capture_0/CLK", "one rising arrival", "found 2")),
    ("arrivals", "(clk ^) r 0.0290:0.0310 f ---:---", "r 0.0290:0.0310 f ---:---", ("capture_0/CLK", "no clock")),
    ("arrivals", "(clk ^) r 0.0240:0.0250", "(spare ^) r 0.0240:0.0250", ("chain_0/CLK", "clock spare")),
]


@pytest.mark.parametrize("name, old, new, words", TREE_FAILURES,
                         ids=[f"{item[0]}-{index}" for index, item in enumerate(TREE_FAILURES)])
def test_a_tree_sink_or_capture_that_cannot_be_timed_fails(tmp_path, name, old, new, words):
    folder = reports(tmp_path)
    edit(folder, name, old, new)
    result = timing.check(folder)
    failing(result, TYPICAL, *words)
    assert len(result.failures) == 1 and result.slacks == [] and result.skew is None


@pytest.mark.parametrize("pin, words", [("dclk_inverter/A", ("first_0/CLK", "dclk_inverter/A", "no arrival")),
                                        ("chain_1/CLK", ("chain_1/CLK", "no arrivals"))])
def test_a_tree_sink_missing_from_the_arrivals_fails(tmp_path, pin, words):
    folder = reports(tmp_path)
    drop_pin(folder, pin)
    failing(timing.check(folder), TYPICAL, *words)


def test_a_run_without_tree_sinks_fails(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "run", "instance first_0 DOM_N_F_AN2_X1\ninstance second_0 DOM_N_F_AN2_X1\n", "")
    path = folder / "drivers.rpt"
    path.write_text(path.read_text().replace("register_clock ", "input "))
    failing(timing.check(folder), TYPICAL, "no register clock pin or domino clock driver")


def test_sinks_on_two_clocks_fail(tmp_path):
    folder = reports(tmp_path)
    edit(folder, "run", "clock clk period 2.5000 rise 0.0000 fall 1.2500",
         "clock clk period 2.5000 rise 0.0000 fall 1.2500\nclock other period 2.5000 rise 0.0000 fall 1.2500")
    edit(folder, "arrivals", "(clk ^) r 0.0240:0.0250", "(other ^) r 0.0240:0.0250")
    failing(timing.check(folder), TYPICAL, "clocks clk, other")


# COMMAND LINE

def test_command_exits_non_zero_and_names_pin_and_corner(tmp_path, capsys):
    folder = reports(tmp_path)
    edit(folder, "arrivals", "f 0.1800:0.1900", "f 0.0500:0.1900")
    assert timing.main([str(CASES / "block_reports"), str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out.count(TYPICAL) == 2
    assert f"{TYPICAL}: first_0/B (hold): domino input rule slack -0.0140 ns" in captured.err


def test_command_passes_a_legal_run_and_fails_a_missing_folder(tmp_path, capsys):
    assert timing.main([str(CASES / "block_reports")]) == 0
    assert timing.main([str(tmp_path / "nothing")]) == 1
    assert "run.rpt is missing" in capsys.readouterr().err


# OPENSTA RUNS

@pytest.mark.parametrize("corner", CORNERS)
def test_legal_slice_passes_at_every_corner(tmp_path, corner):
    result = timing.check(run_sta(tmp_path, "block_slice", "block_slice", corner))
    assert result.failures == [] and result.corner == corner
    assert all(result.worst(kind) for kind in timing.KINDS)
    found = slacks(result)
    assert {key[1] for key in found if key[0] == "domino precharge"} == {"first_0/CLK (low)", "second_0/CLK (low)"}
    assert len([key for key in found if key[0] == "domino input rule"]) == 8
    assert result.skew.value == pytest.approx(0.0, abs=2e-4)
    assert [(pair.data, pair.domino, pair.early) for pair in result.pairs] == [("capture_0/D", "second_0",
                                                                               "dclk_inverter/A")]


def test_shifted_waveform_gives_the_same_domino_slacks_and_skew(tmp_path):
    plain = timing.check(run_sta(tmp_path, "block_slice", "block_slice", name="plain"))
    shifted = timing.check(run_sta(tmp_path, "block_slice", "block_slice_shifted", name="shifted"))
    assert shifted.failures == []
    domino = {key: value for key, value in slacks(plain).items() if key[0].startswith("domino")}
    assert {key: slacks(shifted)[key] for key in domino} == pytest.approx(domino, abs=2e-4)
    assert (shifted.skew.value, shifted.pairs[0].skew) == pytest.approx((plain.skew.value, plain.pairs[0].skew),
                                                                        abs=2e-4)


PLANTED = 0.1


def test_a_late_capture_clock_adds_to_the_skew_and_takes_from_the_hold(tmp_path):
    plain = timing.check(run_sta(tmp_path, "block_slice", "block_slice_ramp", name="plain"))
    late = timing.check(run_sta(tmp_path, "block_slice", "block_slice_late_capture", name="late"))
    assert plain.failures == [] and late.failures == []
    assert late.skew.late == "capture_0/CLK"
    assert late.skew.value - plain.skew.value == pytest.approx(PLANTED, abs=0.001)
    [before], [after] = plain.pairs, late.pairs
    assert (after.data, after.domino, after.late, after.early) == ("capture_0/D", "second_0", "capture_0/CLK",
                                                                   "dclk_inverter/A")
    assert after.skew - before.skew == pytest.approx(PLANTED, abs=0.001)
    assert before.hold - after.hold == pytest.approx(PLANTED, abs=0.001)


def test_short_dclk_low_phase_fails_only_the_precharge_width(tmp_path):
    result = timing.check(run_sta(tmp_path, "block_slice", "block_slice_short"))
    failing(result, TYPICAL, "first_0/CLK (low)", "domino precharge")
    failing(result, TYPICAL, "second_0/CLK (low)", "domino precharge")
    assert all("domino precharge" in failure for failure in result.failures)
    assert result.worst("domino precharge").value == pytest.approx(0.4 - width(), abs=0.02)


def test_clkb_pin_is_held_to_its_high_phase(tmp_path):
    libraries = (ROOT / "lib" / f"jedom_{TYPICAL}.lib", CASES / "block_clkb.lib")
    legal = timing.check(run_sta(tmp_path, "block_clkb", "block_clkb", libraries=libraries, name="legal"), CASE_CELLS)
    assert legal.failures == []
    assert legal.worst("domino precharge").text() == "p_0/CLKB (high)"

    short = timing.check(run_sta(tmp_path, "block_clkb", "block_clkb_short", libraries=libraries, name="short"),
                         CASE_CELLS)
    failing(short, TYPICAL, "p_0/CLKB (high)", "domino precharge")
    assert short.failures == [failure for failure in short.failures if "p_0/CLKB (high)" in failure]
    assert short.worst("domino precharge").value == pytest.approx(0.3 - 0.4, abs=0.02)


@pytest.mark.parametrize("corner", CORNERS)
def test_skewed_domino_clock_lets_an_input_fall_in_evaluation(tmp_path, corner):
    result = timing.check(run_sta(tmp_path, "block_skew", "block_skew", corner))
    failing(result, corner, "second_0/A (hold)", "domino input rule")
    failing(result, corner, "second_0/B (hold)", "domino input rule")
    assert all("domino input rule" in failure for failure in result.failures)


SLICE_NETS = {
    "clk": ["P clk I", "I dclk_inverter:A I", "I chain_0:CLK I", "I chain_1:CLK I", "I capture_0:CLK I"],
    "rn": ["P rn I", "I chain_0:RN I", "I chain_1:RN I", "I capture_0:RN I"],
    "din": ["P din I", "I chain_0:D I"],
    "dout": ["I capture_0:Q O", "P dout O"],
    "dclk": ["I dclk_inverter:Y O", "I first_0:CLK I", "I second_0:CLK I"],
    "chain_q[0]": ["I chain_0:Q O", "I chain_1:D I", "I first_0:A I"],
    "chain_q[1]": ["I chain_1:Q O", "I first_0:B I"],
    "first_y": ["I first_0:Y O", "I second_0:A I", "I second_0:B I"],
    "second_y": ["I second_0:Y O", "I capture_0:D I"],
}


def lumped_spef(path, nets):
    """Each net as one capacitance at its driver and a resistor to every load."""
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "block_slice"', '*DATE "0"', '*VENDOR "jedom"', '*PROGRAM "test"',
             '*VERSION "1"', '*DESIGN_FLOW "NAME_SCOPE LOCAL"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER []",
             "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    for net, pins in nets.items():
        nodes = [pin.split()[1] for pin in pins]
        lines += [f"*D_NET {net} 0.02", "*CONN"] + [f"*{pin}" for pin in pins]
        lines += ["*CAP", f"1 {nodes[0]} 0.02", "*RES"]
        lines += [f"{index} {nodes[0]} {node} 200" for index, node in enumerate(nodes[1:], 1)]
        lines += ["*END", ""]
    path.write_text("\n".join(lines))
    return path


def test_parasitics_slow_the_clock_and_a_net_left_out_fails(tmp_path):
    plain = timing.read_arrivals(run_sta(tmp_path, "block_slice", "block_slice", name="plain"))
    wired = run_sta(tmp_path, "block_slice", "block_slice", name="wired",
                    spef=lumped_spef(tmp_path / "wired.spef", SLICE_NETS))
    result = timing.check(wired)
    assert result.failures == []
    assert timing.read_arrivals(wired)["first_0/CLK"][0].fall[1] > plain["first_0/CLK"][0].fall[1] + 0.01

    partial = {net: pins for net, pins in SLICE_NETS.items() if net != "chain_q[1]"}
    result = timing.check(run_sta(tmp_path, "block_slice", "block_slice", name="partial",
                                  spef=lumped_spef(tmp_path / "partial.spef", partial)))
    failing(result, TYPICAL, "chain_1/Q", "no parasitics")
    assert len(result.failures) == 1


def test_sta_script_stops_without_its_settings(tmp_path):
    env = {key: value for key, value in os.environ.items() if key not in ("SDC", "SPEF", "LIBERTY")}
    env.update(CORNER=TYPICAL, NETLIST=str(CASES / "block_slice.v"), TOP="block_slice", REPORTS=str(tmp_path))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "block" / "sta.tcl")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SDC is not set" in done.stdout + done.stderr
    assert not (tmp_path / "run.rpt").exists()


# PATH DELAY BY HAND

def lookup(index_1, index_2, values, x, y):
    """Bilinear interpolation, extrapolated from the outer two points beyond the table."""
    def bracket(index, value):
        return max(0, min(len(index) - 2, sum(point <= value for point in index) - 1))

    i, j = bracket(index_1, x), bracket(index_2, y)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - tx) * (1 - ty) * values[i][j] + tx * (1 - ty) * values[i + 1][j]
            + (1 - tx) * ty * values[i][j + 1] + tx * ty * values[i + 1][j + 1])


def arc_table(library, cell, pin, related, kind):
    group = liberty.only(liberty.find_cell(library, cell), "pin", pin)
    arcs = [arc for arc in group.get_groups("timing") if liberty.text(arc, "related_pin") == related]
    assert len(arcs) == 1
    return liberty.read_table(arcs[0], kind)


def test_flop_to_capture_path_is_the_sum_of_the_liberty_tables(tmp_path):
    script = tmp_path / "path.tcl"
    script.write_text("\n".join([
        "set_cmd_units -time ns -capacitance pF",
        f"read_liberty {ROOT / 'lib' / f'jedom_{TYPICAL}.lib'}",
        f"read_verilog {CASES / 'block_slice.v'}",
        "link_design block_slice",
        f"read_sdc {CASES / 'block_slice.sdc'}",
        "report_checks -from chain_0/CLK -to capture_0/D -fields {slew cap input_pins} -digits 6",
        ""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr

    # PINS OF THE DATA PATH
    pins = {}
    for line in done.stdout.split("data arrival time")[0].splitlines():
        words = line.split()
        if len(words) >= 6 and words[-1].startswith("(") and words[-3] in ("^", "v"):
            numbers = [float(word) for word in words[:-3]]
            cap = numbers[0] if len(numbers) == 4 else None
            pins[words[-2]] = {"edge": words[-3], "cap": cap, "slew": numbers[-3], "time": numbers[-1]}
    assert [pins[pin]["edge"] for pin in ("chain_0/CLK", "chain_0/Q", "first_0/Y", "second_0/Y")] == ["^"] * 4
    second = "second_0/A" if "second_0/A" in pins else "second_0/B"

    # HAND SUM
    library = liberty.read(ROOT / "lib" / f"jedom_{TYPICAL}.lib")
    stages = [("STA_X_X_DFR_X1", "Q", "CLK", "chain_0/CLK", "chain_0/Q"),
              (DOMINO, "Y", "A", "first_0/A", "first_0/Y"),
              (DOMINO, "Y", second[-1], second, "second_0/Y")]
    total = 0.0
    for cell, pin, related, start, end in stages:
        delay = lookup(*arc_table(library, cell, pin, related, "cell_rise"), pins[start]["slew"], pins[end]["cap"])
        assert pins[end]["time"] - pins[start]["time"] == pytest.approx(delay, rel=0.01)
        total += delay
    assert pins["capture_0/D"]["time"] - pins["chain_0/CLK"]["time"] == pytest.approx(total, rel=0.01)


# CELLS HELD BY A CONSTANT

def test_spare_cells_held_by_a_tie_cell_are_listed_and_pass(tmp_path):
    plain = timing.check(run_sta(tmp_path, "block_slice", "block_slice", name="plain"), CASE_CELLS)
    result = timing.check(run_sta(tmp_path, "block_spares", "block_slice"), CASE_CELLS)
    assert not result.failures
    assert result.parked == ["spare_domino", "spare_flop"]
    assert slacks(result)[("domino input rule", "first_0/A (hold)")] == pytest.approx(
        slacks(plain)[("domino input rule", "first_0/A (hold)")], abs=0.002)
    assert "held by a constant clock: spare_domino, spare_flop" in timing.table(result)


def test_a_domino_clock_tied_to_its_evaluating_level_fails(tmp_path):
    result = timing.check(run_sta(tmp_path, "block_spares_high", "block_slice"), CASE_CELLS)
    failing(result, "spare_domino/CLK", "keeps spare_domino in evaluation")


def test_unclocked_warning_passes_only_for_held_pins():
    warning = "Warning: There is 1 unclocked register/latch pin."
    assert timing.explained([warning, "spare_flop/CLK"], ["spare_flop/CLK"]) == []
    assert timing.explained([warning, "chain_0/CLK"], ["spare_flop/CLK"]) == [warning, "chain_0/CLK"]
    assert timing.explained([warning], ["spare_flop/CLK"]) == [warning]


@pytest.mark.parametrize("pins", [["spare_flop/CLK", "chain_0/CLK"], ["chain_0/CLK", "spare_flop/CLK"]])
def test_unclocked_warning_naming_any_signal_clocked_pin_fails_in_either_order(pins):
    warning = "Warning: There are 2 unclocked register/latch pins."
    assert timing.explained([warning, *pins], ["spare_flop/CLK"]) == [warning, *pins]


def test_unclocked_warning_whose_count_differs_from_its_pins_fails():
    warning = "Warning: There are 2 unclocked register/latch pins."
    assert timing.explained([warning, "spare_flop/CLK"], ["spare_flop/CLK"]) == [warning, "spare_flop/CLK"]


def test_other_problems_stay_beside_an_explained_warning():
    problems = ["Warning: There is 1 unclocked register/latch pin.", "spare_flop/CLK",
                "Warning: There is 1 input port missing set_input_delay.", "din"]
    assert timing.explained(problems, ["spare_flop/CLK"]) == problems[2:]
