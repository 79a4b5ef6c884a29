import re
from pathlib import Path

import pytest

from jedom.cdl import subcircuit
from jedom.char.spice import NUMBER, CharError, Corner, Runner, corners, header, parse

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "STA_X_X_TIE_X1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"
PLANTED = f"{CELL}_NO_MND"
VERSIONS = {"cell": CELL, "planted": PLANTED}

LIBRARY = corners()
TYPICAL = next(corner for corner in LIBRARY if corner.name == "typ_1p20V_25C")
# The limits file has no ss corner at -40 C, so the slowest start of the cell notes is built here.
SLOWEST = Corner("slow_1p08V_m40C", "ss", 1.08, -40.0)

# Power-up stimulus and bands
LOAD_FF = 5
RAMP_FROM_NS, RAMP_TO_NS = 1, 11
STEP_PS = 10
HIGH, LOW = 0.9, 0.1

# The slowest start measured 22.0 ns, at ss, 1.08 V and -40 C. The bound gives it a third
# more and rounds up. The run goes on to twice the bound so that a late start is measured.
BOUND_NS = 30
STOP_NS = 2 * BOUND_NS

# Operating-point limits
GAIN = 100
DC_SHARE = 0.01


# DECKS

def planted_schematic(folder):
    ports, body = subcircuit(SCHEMATIC, CELL)
    # MND is deleted on purpose. The copy is the bare pair, which the test must see fail to start.
    kept = [row for row in body if row.split()[:1] != ["MND"]]
    assert len(kept) == len(body) - 1, f"{SCHEMATIC} has no MND to delete"
    rows = [f".SUBCKT {PLANTED} {' '.join(ports)}"] + [re.sub(r"^M", "XM", row) for row in kept] + [".ENDS", ""]
    path = folder / f"{PLANTED}.spice"
    path.write_text("\n".join(rows))
    return path


def power_up_deck(corner, planted):
    rows = [header(f"{CELL} and the copy without MND, power-up, {corner.name}", corner, EXTRACTED),
            f".include {planted}",
            f"Vvdd vdd 0 PWL(0 0 {RAMP_FROM_NS}n 0 {RAMP_TO_NS}n {{vdd}})",
            "Vvss vss 0 0"]
    for version, name in VERSIONS.items():
        rows += [f"X{version} {version}_hi {version}_lo vdd vss {name}",
                 f"C{version}_hi {version}_hi vss {LOAD_FF}f",
                 f"C{version}_lo {version}_lo vdd {LOAD_FF}f"]
    rows += ["", f".tran {STEP_PS}p {STOP_NS}n", f".meas tran supply find v(vdd) at={STOP_NS}n"]
    for version in VERSIONS:
        rows += [f".meas tran {version}_hi_high when v({version}_hi)={{{HIGH}*vdd}} rise=last",
                 f".meas tran {version}_lo_low when v({version}_lo)={{{LOW}*vdd}} fall=last",
                 f".meas tran {version}_hi_end find v({version}_hi) at={STOP_NS}n",
                 f".meas tran {version}_lo_end find v({version}_lo) at={STOP_NS}n"]
    return "\n".join(rows + [".end", ""])


def operating_deck(corner, planted):
    rows = [header(f"{CELL} and the copy without MND, operating point, {corner.name}", corner, EXTRACTED),
            f".include {planted}",
            "Vvdd vdd 0 {vdd}",
            "Vvss vss 0 0",
            f"Xcell hi lo vdd vss {CELL}"]
    prints = {"supply": "v(vdd)", "hi_dc": "v(hi)", "lo_dc": "v(lo)"}
    for version, name in VERSIONS.items():
        rows += [f"X{version}_held {version}_held_hi {version}_held_lo vdd vss {name}",
                 f"V{version}_held {version}_held_hi vss 0"]
        prints |= {f"{version}_held_current": f"i(v{version}_held)", f"{version}_held_lo_dc": f"v({version}_held_lo)"}
    rows += ["", ".control", "op"]
    rows += [f"let {name} = {expression}" for name, expression in prints.items()]
    rows += [f"print {name}" for name in prints]
    return "\n".join(rows + [".endc", ".end", ""])


OPERATING = ["supply", "hi_dc", "lo_dc", "cell_held_current", "planted_held_current",
             "cell_held_lo_dc", "planted_held_lo_dc"]


def crossings(version):
    return [f"{version}_hi_high", f"{version}_lo_low"]


# JUDGES

def start(text, version, run="power-up"):
    """When HI last passed 90% of VDD and LO last fell under 10%, whichever came later, in
    seconds, or None where either is outside its band at the end of the run."""
    ends = [f"{version}_hi_end", f"{version}_lo_end"]
    every = [name for other in VERSIONS for name in crossings(other)]
    values = parse(text, ["supply"] + crossings(version) + ends, run, optional=every)
    # A crossing reads as None only where ngspice reported that measure as failed.
    for name in crossings(version):
        if values[name] is None and not re.search(rf"^\s*Error: measure\s+{name}\s", text, re.M | re.I):
            raise CharError(f"{run}: no value for {name}")
    supply = values["supply"]
    if values[ends[0]] < HIGH * supply or values[ends[1]] > LOW * supply:
        return None
    if None in (values[name] for name in crossings(version)):
        raise CharError(f"{run}: {version} ends in its bands without crossing into them")
    return max(values[name] for name in crossings(version))


def starts_in_time(text, version, run="power-up"):
    found = start(text, version, run)
    return found is not None and found <= BOUND_NS * 1e-9


def settled(values):
    """Whether the free cell's DC solution has HI and LO each within 1% of VDD of its rail."""
    limit = DC_SHARE * values["supply"]
    return abs(values["hi_dc"] - values["supply"]) <= limit and abs(values["lo_dc"]) <= limit


def diode_gain(values):
    """The current the cell pushes into a held HI over the current the pair alone pushes."""
    pair = values["planted_held_current"]
    if pair <= 0:
        raise CharError(f"the pair alone pushes {pair:g} A into a held HI, not a positive current")
    return values["cell_held_current"] / pair


# RUNS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run signoff extract signoff/jedom.toml {CELL}"
    folder = tmp_path_factory.mktemp("tie")
    planted = planted_schematic(folder)
    power_up = [(f"power_up.{corner.name}", power_up_deck(corner, planted), [], crossings("planted"))
                for corner in (TYPICAL, SLOWEST)]
    operating = [(f"operating.{corner.name}", operating_deck(corner, planted), OPERATING)
                 for corner in LIBRARY + [SLOWEST]]
    values = Runner(folder / "runs").run(power_up + operating)
    logs = {corner.name: (folder / "runs" / "logs" / f"power_up.{corner.name}.log").read_text()
            for corner in (TYPICAL, SLOWEST)}
    points = {corner.name: found for corner, found in zip(LIBRARY + [SLOWEST], values[len(power_up):])}
    return {"power_up": logs, "operating": points}


@pytest.mark.parametrize("corner", [TYPICAL, SLOWEST], ids=lambda corner: corner.name)
def test_cell_starts_within_the_bound(runs, corner):
    text = runs["power_up"][corner.name]
    assert starts_in_time(text, "cell", corner.name), start(text, "cell", corner.name)


@pytest.mark.parametrize("corner", [TYPICAL, SLOWEST], ids=lambda corner: corner.name)
def test_copy_without_mnd_does_not_start_within_the_bound(runs, corner):
    text = runs["power_up"][corner.name]
    assert not starts_in_time(text, "planted", corner.name), start(text, "planted", corner.name)


@pytest.mark.parametrize("corner", LIBRARY, ids=lambda corner: corner.name)
def test_dc_solution_has_hi_at_vdd_and_lo_at_vss(runs, corner):
    values = runs["operating"][corner.name]
    assert settled(values), values


# At the warmer corners the off MNL drains a floating LO and the pair alone pushes as hard as
# the cell, so the gain is held to the cold slow corner, where LO floats halfway up.
def test_mnd_pushes_a_held_hi_far_harder_than_the_pair_alone(runs):
    values = runs["operating"][SLOWEST.name]
    assert diode_gain(values) >= GAIN, values


# JUDGES ON CANNED LOGS
# Both logs come from the decks above at slow_1p08V_m40C.

POWER_UP_LOG = CASES / "tie_power_up.log"
OPERATING_LOG = CASES / "tie_operating.log"


def canned(**changed):
    """The power-up log with the given measures' values replaced."""
    text = POWER_UP_LOG.read_text()
    for name, value in changed.items():
        text, count = re.subn(rf"^({name}\s*=\s*){NUMBER}", rf"\g<1>{value:.6e}", text, flags=re.M)
        assert count == 1, name
    return text


def canned_value(name):
    return float(re.search(rf"^{name}\s*=\s*({NUMBER})", POWER_UP_LOG.read_text(), re.M).group(1))


def canned_operating(**changed):
    values = parse(OPERATING_LOG.read_text(), OPERATING, "canned")
    return {**values, **changed}


def test_canned_runs_read_as_measured():
    assert start(canned(), "cell") == max(canned_value("cell_hi_high"), canned_value("cell_lo_low"))
    assert start(canned(), "planted") is None
    assert settled(canned_operating()) and diode_gain(canned_operating()) >= GAIN


@pytest.mark.parametrize("later", ["cell_hi_high", "cell_lo_low"])
def test_start_is_the_later_crossing_in_either_order(later):
    earlier = next(name for name in crossings("cell") if name != later)
    assert start(canned(**{later: 25e-9, earlier: 24e-9}), "cell") == 25e-9


@pytest.mark.parametrize("share, passes", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_start_just_either_side_of_the_bound(share, passes):
    assert starts_in_time(canned(cell_hi_high=share * BOUND_NS * 1e-9), "cell") == passes


@pytest.mark.parametrize("name, share, passes", [
    ("cell_hi_end", HIGH * (1 + 1e-4), True),
    ("cell_hi_end", HIGH * (1 - 1e-4), False),
    ("cell_lo_end", LOW * (1 - 1e-4), True),
    ("cell_lo_end", LOW * (1 + 1e-4), False),
])
def test_end_level_just_either_side_of_its_band(name, share, passes):
    text = canned(**{name: share * SLOWEST.vdd})
    assert (start(text, "cell") is not None) == passes


@pytest.mark.parametrize("version, name", [
    ("cell", "supply"),
    ("cell", "cell_hi_high"),
    ("cell", "cell_lo_low"),
    ("cell", "cell_hi_end"),
    ("planted", "planted_lo_end"),
])
def test_missing_measure_fails(version, name):
    text = re.sub(rf"^{name}\s*=.*\n", "", POWER_UP_LOG.read_text(), flags=re.M)
    with pytest.raises(CharError, match=f"no value for {name}"):
        start(text, version)


@pytest.mark.parametrize("name", ["supply", "cell_hi_high", "cell_lo_end"])
def test_garbled_measure_fails(name):
    text = re.sub(rf"^({name}\s*=\s*\S)\S", r"\g<1>O", POWER_UP_LOG.read_text(), flags=re.M)
    with pytest.raises(CharError, match=f"no value for {name}"):
        start(text, "cell")


@pytest.mark.parametrize("name", crossings("planted"))
def test_crossing_without_its_failure_report_fails(name):
    text = re.sub(rf"^.*\b{name}\b.*failed!\n|^Error: measure\s+{name}\s.*\n", "", POWER_UP_LOG.read_text(), flags=re.M)
    with pytest.raises(CharError, match=f"no value for {name}"):
        start(text, "planted")


def test_crossing_reported_failed_while_its_level_ends_in_band_fails():
    text = re.sub(r"^cell_lo_low\s*=.*$", "Error: measure  cell_lo_low  when(WHEN) : out of interval",
                  POWER_UP_LOG.read_text(), flags=re.M)
    with pytest.raises(CharError, match="without crossing"):
        start(text, "cell")


def test_empty_output_fails():
    with pytest.raises(CharError, match="no value for supply"):
        start("", "cell")


def test_ngspice_error_fails():
    text = POWER_UP_LOG.read_text() + "\nError: unknown subckt: xcell cell_hi cell_lo vdd vss sta_x_x_tie_x1\n"
    with pytest.raises(CharError, match="ngspice stopped"):
        start(text, "cell")


@pytest.mark.parametrize("changed, passes", [
    ({"hi_dc": SLOWEST.vdd * (1 - DC_SHARE * (1 - 1e-3))}, True),
    ({"hi_dc": SLOWEST.vdd * (1 - DC_SHARE * (1 + 1e-3))}, False),
    ({"hi_dc": SLOWEST.vdd * (1 + DC_SHARE * (1 + 1e-3))}, False),
    ({"lo_dc": SLOWEST.vdd * DC_SHARE * (1 - 1e-3)}, True),
    ({"lo_dc": SLOWEST.vdd * DC_SHARE * (1 + 1e-3)}, False),
    ({"lo_dc": -SLOWEST.vdd * DC_SHARE * (1 + 1e-3)}, False),
])
def test_dc_level_just_either_side_of_one_percent(changed, passes):
    assert settled(canned_operating(**changed)) == passes


@pytest.mark.parametrize("share, passes", [(1 + 1e-3, True), (1 - 1e-3, False)])
def test_gain_just_either_side_of_its_limit(share, passes):
    values = canned_operating()
    values["cell_held_current"] = share * GAIN * values["planted_held_current"]
    assert (diode_gain(values) >= GAIN) == passes


def test_pair_current_of_the_wrong_sign_fails():
    with pytest.raises(CharError, match="not a positive current"):
        diode_gain(canned_operating(planted_held_current=-4.3e-8))


@pytest.mark.parametrize("name", ["hi_dc", "planted_held_current"])
def test_missing_or_garbled_operating_value_fails(name):
    text = OPERATING_LOG.read_text()
    for broken in (re.sub(rf"^{name} = .*\n", "", text, flags=re.M),
                   re.sub(rf"^({name} = \S)\S", r"\g<1>O", text, flags=re.M)):
        with pytest.raises(CharError, match=f"no value for {name}"):
            parse(broken, OPERATING, "canned")
