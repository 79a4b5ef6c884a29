from pathlib import Path

import pytest

from jedom import liberty
from jedom.char.spice import CharError, Runner, corners, header, parse

ROOT = Path(__file__).resolve().parent.parent
CELL = "STA_X_X_DFR_X1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNER = next(corner for corner in corners() if corner.name == "fast_1p32V_m40C")
LIBERTY = ROOT / "lib" / f"jedom_{CORNER.name}.lib"

# The slow corner of every table, where the flip-flop regenerates its edges fastest
# against the input ramp
SLEW_NS = 1.5
LOAD_PF = 0.0005

# Liberty tolerance
SHARE = 0.05
FLOOR_NS = 0.002

# A uniform 0.5 ps step, a thirtieth of the sharpest output edge at this point
STEP_NS = 0.0005
SHARP_NS = 0.02
TAIL_NS = 0.01

# Trip points and the capture criterion of the characterisation
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8
RAIL_BAND = 0.1
DELAY_BAND = 0.1

# Removal at the slow corner, where the slave resolves late near the boundary
SLOW = next(corner for corner in corners() if corner.name == "slow_1p08V_125C")
SLOW_LIBERTY = ROOT / "lib" / f"jedom_{SLOW.name}.lib"
SHARP_SLEW_NS = 0.01
SLOW_STEP_NS = 0.001
WATCH_NS = 6.0
SETTLE_NS = 0.5
SETTLE_BAND = 0.01
DATA_AHEAD_NS = 0.5
RESET_AHEAD_NS = 1.0
HISTORIES = ("data", "reset")


def ramp(slew):
    return slew / (HIGH - LOW)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points) + ")"


# JUDGING

def tolerance(reference):
    return max(SHARE * abs(reference), FLOOR_NS)


def within_tolerance(table, reference):
    return abs(table - reference) <= tolerance(reference)


def slowest(delays):
    """The side state with the largest delay, as the Liberty of an asynchronous arc takes it."""
    if not delays or any(value is None for value in delays.values()):
        raise CharError(f"no delay for every side state: {delays}")
    return max(delays, key=delays.get)


def captures(case, relaxed, vdd, levels):
    """Each output ends within the rail band of its level and crosses within the delay band of
    the relaxed capture's crossing."""
    for pin, level in levels.items():
        if abs(case[f"{pin}_end"] - level * vdd) > RAIL_BAND * vdd:
            return False
        delay, reference = case[f"{pin}_delay"], relaxed[f"{pin}_delay"]
        if delay is None or abs(delay - reference) > DELAY_BAND * abs(reference):
            return False
    return True


# LIBERTY

def timing(cell, pin, related, kind):
    found = [group for group in liberty.only(cell, "pin", pin).get_groups("timing")
             if liberty.text(group, "related_pin") == related and liberty.text(group, "timing_type") == kind]
    if len(found) != 1:
        raise liberty.LibertyError(f"{len(found)} {kind} timing groups from {related} to {pin}")
    return found[0]


def entry(group, table, first, second):
    """The table entry at the given indices, which must be grid points."""
    rows, columns, values = liberty.read_table(group, table)
    for value, index in ((first, rows), (second, columns)):
        if not any(abs(value - point) < 1e-9 for point in index):
            raise liberty.LibertyError(f"{table}: {value} is no grid point of {index}")
    i = min(range(len(rows)), key=lambda k: abs(rows[k] - first))
    j = min(range(len(columns)), key=lambda k: abs(columns[k] - second))
    return values[i][j]


@pytest.fixture(scope="module")
def cell():
    return liberty.find_cell(liberty.read(LIBERTY), CELL)


# DECKS

def instance(name, load):
    nets = " ".join(f"{port}_{name}" for port in ("d", "clk", "rn", "q", "qn"))
    return [f"X{name} {nets} vdd vss {CELL}", f"Cq_{name} q_{name} 0 {load:g}p", f"Cqn_{name} qn_{name} 0 {load:g}p"]


def sources(name, waves):
    return [f"V{pin}_{name} {pin}_{name} 0 {pwl(points)}" for pin, points in waves.items()]


def deck(title, copies, stop, measures, corner=CORNER, step=STEP_NS):
    vdd = corner.vdd
    lines = [header(title, corner, EXTRACTED), f"Vvdd vdd 0 {vdd:g}", "Vvss vss 0 0"]
    for name, waves in copies.items():
        lines += sources(name, waves) + instance(name, LOAD_PF)
    # The run goes a little past stop, where the last levels are read.
    lines.append(f".tran {step:g}n {stop + TAIL_NS:g}n 0 {step:g}n")
    return "\n".join(lines + [f".meas tran {text}" for text in measures] + [".end", ""])


def edge_measures(name, trigger, direction, pin, sense, after):
    vdd = CORNER.vdd
    start, end = (LOW, HIGH) if sense == "rise" else (HIGH, LOW)
    return [f"{name}_delay trig v({trigger}) val={MIDDLE * vdd:g} {direction}=1 td={after:g}n "
            f"targ v({pin}) val={MIDDLE * vdd:g} {sense}=1 td={after:g}n",
            f"{name}_slew trig v({pin}) val={start * vdd:g} {sense}=1 td={after:g}n "
            f"targ v({pin}) val={end * vdd:g} {sense}=1 td={after:g}n"]


def simulate(folder, name, text, measures, optional=()):
    runner = Runner(folder, workers=1)
    (values,) = runner.run([(name, text, measures, list(optional))])
    return values


def reset(vdd):
    return [(0, 0), (0.1, 0), (0.1 + SHARP_NS, vdd)]


@pytest.fixture(scope="module")
def clock_run(tmp_path_factory):
    """D = 1 is captured by a CLK rise of the slew, then D = 0 by the next."""
    if not EXTRACTED.is_file():
        raise CharError(f"{EXTRACTED} is missing; make builds it")
    vdd, duration = CORNER.vdd, ramp(SLEW_NS)
    first, fall, change, second = 0.3, 4.0, 4.5, 5.5
    stop = second + duration + 0.5
    waves = {"rn": reset(vdd),
             "d": [(0, vdd), (change, vdd), (change + SHARP_NS, 0)],
             "clk": [(0, 0), (first, 0), (first + duration, vdd), (fall, vdd), (fall + SHARP_NS, 0),
                     (second, 0), (second + duration, vdd)]}
    measures = []
    for which, after, q_sense, qn_sense in (("first", 0, "rise", "fall"), ("second", change, "fall", "rise")):
        measures += edge_measures(f"{which}_q", "clk_arc", "rise", "q_arc", q_sense, after)
        measures += edge_measures(f"{which}_qn", "clk_arc", "rise", "qn_arc", qn_sense, after)
    text = deck(f"{CELL} CLK to Q and QN, {SLEW_NS} ns, {LOAD_PF} pF, {CORNER.name}", {"arc": waves}, stop, measures)
    return simulate(tmp_path_factory.mktemp("clock"), "clock", text, [m.split()[0] for m in measures])


SIDES = {f"c{clock}d{data}": (clock, data) for clock in (0, 1) for data in (0, 1)}


@pytest.fixture(scope="module")
def reset_run(tmp_path_factory):
    """Q = 1 is captured, CLK and D go to each side state, and RN falls with the slew."""
    if not EXTRACTED.is_file():
        raise CharError(f"{EXTRACTED} is missing; make builds it")
    vdd, duration = CORNER.vdd, ramp(SLEW_NS)
    capture, change, asserted = 0.3, 1.0, 2.0
    stop = asserted + duration + 1.0
    copies, measures = {}, []
    for name, (clock, data) in SIDES.items():
        # A high clock rises once, so data changes while the master holds; a low clock pulses first.
        clock_wave = [(0, 0), (capture, 0), (capture + SHARP_NS, vdd)]
        if not clock:
            clock_wave += [(0.6, vdd), (0.6 + SHARP_NS, 0)]
        data_wave = [(0, vdd)] if data else [(0, vdd), (change, vdd), (change + SHARP_NS, 0)]
        copies[name] = {"rn": reset(vdd) + [(asserted, vdd), (asserted + duration, 0)], "d": data_wave, "clk": clock_wave}
        measures += edge_measures(name, f"rn_{name}", "fall", f"qn_{name}", "rise", asserted)
    text = deck(f"{CELL} RN to QN, {SLEW_NS} ns, {LOAD_PF} pF, {CORNER.name}", copies, stop, measures)
    return simulate(tmp_path_factory.mktemp("reset"), "reset", text, [m.split()[0] for m in measures])


def hold_run(folder, holds):
    """D = 0 is captured by a CLK rise of the slew. In each hold copy D rises again with the
    slew, its 50% point the hold after the clock's; in the relaxed copy it stays low."""
    vdd, duration = CORNER.vdd, ramp(SLEW_NS)
    capture, quiet, second = 0.3, 1.0, 4.5
    middle = second + duration / 2
    stop = middle + max(holds.values()) + duration + 1.0
    clock_wave = [(0, 0), (capture, 0), (capture + SHARP_NS, vdd), (0.6, vdd), (0.6 + SHARP_NS, 0),
                  (second, 0), (second + duration, vdd)]
    relaxed = [(0, vdd), (quiet, vdd), (quiet + duration, 0)]
    copies = {"relaxed": {"rn": reset(vdd), "d": relaxed, "clk": clock_wave}}
    for name, hold in holds.items():
        rise = middle + hold - duration / 2
        copies[name] = {"rn": reset(vdd), "d": relaxed + [(rise, 0), (rise + duration, vdd)], "clk": clock_wave}
    measures, optional = [], []
    for name in copies:
        for pin, sense in (("q", "fall"), ("qn", "rise")):
            measures.append(f"{name}_{pin}_at when v({pin}_{name})={MIDDLE * vdd:g} {sense}=last "
                            f"from={second:g}n to={stop:g}n")
            measures.append(f"{name}_{pin}_end find v({pin}_{name}) at={stop:g}n")
            optional.append(f"{name}_{pin}_at")
    text = deck(f"{CELL} hold of a rising D, {SLEW_NS} ns on D and CLK, {CORNER.name}", copies, stop, measures)
    values = simulate(folder, "hold", text, [m.split()[0] for m in measures], optional)
    found = {}
    for name in copies:
        found[name] = {}
        for pin in ("q", "qn"):
            at = values[f"{name}_{pin}_at"]
            found[name][f"{pin}_delay"] = None if at is None else at - middle * 1e-9
            found[name][f"{pin}_end"] = values[f"{name}_{pin}_end"]
    return found


def removal_run(folder, removals):
    """RN holds Q at 0 from the start, D is 1, and CLK rises once with the slew. In each copy RN
    releases with the slew, its 50% point the removal after the clock's."""
    vdd, duration = CORNER.vdd, ramp(SLEW_NS)
    second = 1.0
    middle = second + duration / 2
    stop = middle + max(removals.values()) + duration + 1.0
    copies, measures = {}, []
    for name, removal in removals.items():
        release = middle + removal - duration / 2
        copies[name] = {"rn": [(0, 0), (release, 0), (release + duration, vdd)], "d": [(0, vdd)],
                        "clk": [(0, 0), (second, 0), (second + duration, vdd)]}
        measures += [f"{name}_q_peak max v(q_{name}) from={second:g}n to={stop:g}n",
                     f"{name}_qn_peak min v(qn_{name}) from={second:g}n to={stop:g}n"]
    text = deck(f"{CELL} removal of RN, {SLEW_NS} ns on RN and CLK, {CORNER.name}", copies, stop, measures)
    return simulate(folder, "removal", text, [m.split()[0] for m in measures])


def held(peaks, name, vdd):
    """Q stays within the rail band of 0 and QN of VDD."""
    return peaks[f"{name}_q_peak"] <= RAIL_BAND * vdd and peaks[f"{name}_qn_peak"] >= (1 - RAIL_BAND) * vdd


def settled(levels, name, vdd):
    """Q and QN each move less than the settle band over the last stretch of the watch."""
    for pin in ("q", "qn"):
        before, end = levels.get(f"{name}_{pin}_before"), levels.get(f"{name}_{pin}_end")
        if before is None or end is None:
            raise CharError(f"{name}: no level of {pin} at the end of the watch")
        if abs(end - before) > SETTLE_BAND * vdd:
            return False
    return True


def slow_removal_run(folder, removals):
    """RN holds Q at 0 and CLK rises once with the slew, RN releasing the removal after the
    clock's 50% point. Before the edge, D rises in one history, and in the other D = 1 is
    captured first and RN then asserted again. Q and QN are watched until they settle."""
    vdd, duration = SLOW.vdd, ramp(SHARP_SLEW_NS)
    capture, capture_end, second = 0.3, 0.6, 2.0
    middle = second + duration / 2
    stop = middle + WATCH_NS
    clock = [(0, 0), (second, 0), (second + duration, vdd)]
    captured_clock = [(0, 0), (capture, 0), (capture + SHARP_NS, vdd), (capture_end, vdd),
                      (capture_end + SHARP_NS, 0)] + clock[1:]
    rise, asserted = middle - DATA_AHEAD_NS - duration / 2, middle - RESET_AHEAD_NS - duration / 2
    copies, measures = {}, []
    for (history, case), removal in removals.items():
        name = f"{history}_{case}"
        release = [(middle + removal - duration / 2, 0), (middle + removal + duration / 2, vdd)]
        if history == "data":
            waves = {"rn": [(0, 0)] + release, "d": [(0, 0), (rise, 0), (rise + duration, vdd)], "clk": clock}
        else:
            waves = {"rn": reset(vdd) + [(asserted, vdd), (asserted + duration, 0)] + release,
                     "d": [(0, vdd)], "clk": captured_clock}
        copies[name] = waves
        measures += [f"{name}_q_peak max v(q_{name}) from={second:g}n to={stop:g}n",
                     f"{name}_qn_peak min v(qn_{name}) from={second:g}n to={stop:g}n"]
        for pin in ("q", "qn"):
            measures += [f"{name}_{pin}_before find v({pin}_{name}) at={stop - SETTLE_NS:g}n",
                         f"{name}_{pin}_end find v({pin}_{name}) at={stop:g}n"]
    text = deck(f"{CELL} removal of RN after a history, {SHARP_SLEW_NS} ns on RN and CLK, {SLOW.name}",
                copies, stop, measures, SLOW, SLOW_STEP_NS)
    return simulate(folder, "slow_removal", text, [m.split()[0] for m in measures])


# THE CHECK ITSELF

def test_tolerance_is_five_percent_or_two_picoseconds():
    assert tolerance(0.020) == pytest.approx(0.002)
    assert tolerance(0.080) == pytest.approx(0.004)
    assert tolerance(-0.080) == pytest.approx(0.004)


def test_an_entry_just_past_the_tolerance_fails_in_either_direction():
    reference = 0.080
    for sign in (1, -1):
        assert within_tolerance(reference + sign * 0.00399, reference)
        assert not within_tolerance(reference + sign * 0.00401, reference)
    assert within_tolerance(0.0219, 0.020) and not within_tolerance(0.0221, 0.020)


def test_slowest_side_is_the_largest_delay_in_either_order():
    assert slowest({"c0d0": 2e-10, "c1d1": 3e-10}) == "c1d1"
    assert slowest({"c0d0": 3e-10, "c1d1": 2e-10}) == "c0d0"


def test_a_side_without_a_delay_fails():
    with pytest.raises(CharError, match="no delay"):
        slowest({"c0d0": 2e-10, "c1d1": None})
    with pytest.raises(CharError, match="no delay"):
        slowest({})


def test_capture_criterion_just_past_each_band():
    vdd = 1.0
    relaxed = {"q_delay": 100e-12, "q_end": 0.0}
    assert captures({"q_delay": 109.9e-12, "q_end": 0.09}, relaxed, vdd, {"q": 0})
    assert not captures({"q_delay": 110.1e-12, "q_end": 0.0}, relaxed, vdd, {"q": 0})
    assert not captures({"q_delay": 89.9e-12, "q_end": 0.0}, relaxed, vdd, {"q": 0})
    assert not captures({"q_delay": 100e-12, "q_end": 0.11}, relaxed, vdd, {"q": 0})
    assert not captures({"q_delay": None, "q_end": 0.0}, relaxed, vdd, {"q": 0})


def test_held_reset_just_past_each_band():
    assert held({"c_q_peak": 0.119, "c_qn_peak": 1.081}, "c", 1.2)
    assert not held({"c_q_peak": 0.121, "c_qn_peak": 1.2}, "c", 1.2)
    assert not held({"c_q_peak": 0.0, "c_qn_peak": 1.079}, "c", 1.2)


def test_settled_just_past_the_band_and_a_missing_level_fails():
    vdd = 1.0
    assert settled({"c_q_before": 0.0, "c_q_end": 0.0099, "c_qn_before": 1.0, "c_qn_end": 0.9901}, "c", vdd)
    assert not settled({"c_q_before": 0.0, "c_q_end": 0.0101, "c_qn_before": 1.0, "c_qn_end": 1.0}, "c", vdd)
    assert not settled({"c_q_before": 0.0101, "c_q_end": 0.0, "c_qn_before": 1.0, "c_qn_end": 1.0}, "c", vdd)
    assert not settled({"c_q_before": 0.0, "c_q_end": 0.0, "c_qn_before": 0.9899, "c_qn_end": 1.0}, "c", vdd)
    with pytest.raises(CharError, match="no level of qn"):
        settled({"c_q_before": 0.0, "c_q_end": 0.0, "c_qn_before": 1.0}, "c", vdd)


def test_garbled_measurement_fails():
    with pytest.raises(CharError, match="no value for first_q_slew"):
        parse("first_q_slew = garbled\n", ["first_q_slew"], "clock")


def test_missing_table_entry_fails(cell):
    group = timing(cell, "Q", "CLK", "rising_edge")
    with pytest.raises(liberty.LibertyError, match="no grid point"):
        entry(group, "rise_transition", 1.0, LOAD_PF)
    with pytest.raises(liberty.LibertyError, match="0 hold_falling timing groups"):
        timing(cell, "D", "CLK", "hold_falling")


# THE CELL AGAINST ITS LIBERTY

CLOCK_EDGES = [("first", "Q", "rise"), ("first", "QN", "fall"), ("second", "Q", "fall"), ("second", "QN", "rise")]


@pytest.mark.parametrize("which,pin,sense", CLOCK_EDGES, ids=[f"{pin}_{sense}" for _, pin, sense in CLOCK_EDGES])
def test_clock_to_output_transition_resimulates(cell, clock_run, which, pin, sense):
    table = entry(timing(cell, pin, "CLK", "rising_edge"), f"{sense}_transition", SLEW_NS, LOAD_PF)
    measured = clock_run[f"{which}_{pin.lower()}_slew"] * 1e9
    assert within_tolerance(table, measured), f"Liberty {table * 1e3:.2f} ps, ngspice {measured * 1e3:.2f} ps"


@pytest.mark.parametrize("which,pin,sense", CLOCK_EDGES, ids=[f"{pin}_{sense}" for _, pin, sense in CLOCK_EDGES])
def test_clock_to_output_delay_resimulates(cell, clock_run, which, pin, sense):
    table = entry(timing(cell, pin, "CLK", "rising_edge"), f"cell_{sense}", SLEW_NS, LOAD_PF)
    measured = clock_run[f"{which}_{pin.lower()}_delay"] * 1e9
    assert within_tolerance(table, measured), f"Liberty {table * 1e3:.2f} ps, ngspice {measured * 1e3:.2f} ps"


def test_reset_to_qn_transition_resimulates(cell, reset_run):
    side = slowest({name: reset_run[f"{name}_delay"] for name in SIDES})
    group = timing(cell, "QN", "RN", "preset")
    for table_name, measure in (("rise_transition", "slew"), ("cell_rise", "delay")):
        table = entry(group, table_name, SLEW_NS, LOAD_PF)
        measured = reset_run[f"{side}_{measure}"] * 1e9
        assert within_tolerance(table, measured), \
            f"{table_name}: Liberty {table * 1e3:.2f} ps, ngspice {measured * 1e3:.2f} ps at {side}"


@pytest.fixture(scope="module")
def hold(cell, tmp_path_factory):
    table = entry(timing(cell, "D", "CLK", "hold_rising"), "rise_constraint", SLEW_NS, SLEW_NS)
    margin = tolerance(table)
    found = hold_run(tmp_path_factory.mktemp("hold"), {"above": table + margin, "below": table - margin})
    return table, margin, found


def test_rising_d_hold_is_met_one_tolerance_above_the_table(hold):
    table, margin, found = hold
    assert captures(found["above"], found["relaxed"], CORNER.vdd, {"q": 0, "qn": 1}), \
        f"the cell fails at {(table + margin) * 1e3:.2f} ps, the table's {table * 1e3:.2f} ps plus its tolerance"


def test_rising_d_hold_is_missed_one_tolerance_below_the_table(hold):
    table, margin, found = hold
    assert not captures(found["below"], found["relaxed"], CORNER.vdd, {"q": 0, "qn": 1}), \
        f"the cell works at {(table - margin) * 1e3:.2f} ps, the table's {table * 1e3:.2f} ps less its tolerance"


@pytest.fixture(scope="module")
def removal(cell, tmp_path_factory):
    table = entry(timing(cell, "RN", "CLK", "removal_rising"), "rise_constraint", SLEW_NS, SLEW_NS)
    margin = tolerance(table)
    return table, margin, removal_run(tmp_path_factory.mktemp("removal"),
                                      {"above": table + margin, "below": table - margin})


def test_removal_holds_the_reset_one_tolerance_above_the_table(removal):
    table, margin, peaks = removal
    assert held(peaks, "above", CORNER.vdd), \
        f"the reset is lost at {(table + margin) * 1e3:.2f} ps, the table's {table * 1e3:.2f} ps plus its tolerance"


def test_removal_loses_the_reset_one_tolerance_below_the_table(removal):
    table, margin, peaks = removal
    assert not held(peaks, "below", CORNER.vdd), \
        f"the reset holds at {(table - margin) * 1e3:.2f} ps, the table's {table * 1e3:.2f} ps less its tolerance"


@pytest.fixture(scope="module")
def slow_removal(tmp_path_factory):
    cell = liberty.find_cell(liberty.read(SLOW_LIBERTY), CELL)
    table = entry(timing(cell, "RN", "CLK", "removal_rising"), "rise_constraint", SHARP_SLEW_NS, SHARP_SLEW_NS)
    margin = tolerance(table)
    if not EXTRACTED.is_file():
        raise CharError(f"{EXTRACTED} is missing; make builds it")
    cases = {(history, case): table + sign * margin
             for history in HISTORIES for case, sign in (("above", 1), ("below", -1))}
    return table, margin, slow_removal_run(tmp_path_factory.mktemp("slow_removal"), cases)


@pytest.mark.parametrize("history", HISTORIES)
def test_slow_removal_after_a_history_holds_the_reset_one_tolerance_above_the_table(slow_removal, history):
    table, margin, levels = slow_removal
    name = f"{history}_above"
    assert settled(levels, name, SLOW.vdd), f"{name}: Q or QN still moves {WATCH_NS} ns after the clock edge"
    assert held(levels, name, SLOW.vdd), \
        f"the reset is lost at {(table + margin) * 1e3:.2f} ps, the table's {table * 1e3:.2f} ps plus its tolerance"


@pytest.mark.parametrize("history", HISTORIES)
def test_slow_removal_after_a_history_loses_the_reset_one_tolerance_below_the_table(slow_removal, history):
    table, margin, levels = slow_removal
    name = f"{history}_below"
    assert settled(levels, name, SLOW.vdd), f"{name}: Q or QN still moves {WATCH_NS} ns after the clock edge"
    assert not held(levels, name, SLOW.vdd), \
        f"the reset holds at {(table - margin) * 1e3:.2f} ps, the table's {table * 1e3:.2f} ps less its tolerance"
