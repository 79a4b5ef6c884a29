import copy
import math
import os
from pathlib import Path

import pytest

from jedom import rules as rule_table
from jedom import template as row_template
from jedom.template import TemplateError

CASES = Path(__file__).parent / "cases"
RULES = rule_table.load()
TEMPLATE = row_template.load()


@pytest.fixture(scope="module")
def pitches():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return row_template.kit_pitches(Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef")


def nudged(group, key, value):
    template = copy.deepcopy(TEMPLATE)
    template[group][key] = value
    return template


def reported(template, *rules, pitches=None):
    return [line for line in row_template.problems(RULES, template, pitches) if line.startswith(tuple(f"{rule}:" for rule in rules))]


def with_value(rules, name, value):
    entries = {key: rules.entry(key) for key in rules.names()}
    entries[name] = dict(entries[name], value=value)
    return rule_table.Rules(entries, "copy")


def hand_pitch(nmos_limit=20.0, pmos_limit=20.0, nmos_across=1.64, pmos_across=2.06):
    tie = 2 * 0.48 - 0.21
    half_gap = min(math.sqrt(nmos_limit**2 - nmos_across**2), math.sqrt(pmos_limit**2 - pmos_across**2))
    return math.floor((tie + 2 * half_gap) / 0.48) * 0.48


# COMMITTED TEMPLATE

def test_committed_template_has_no_problems(pitches):
    assert row_template.problems(RULES, TEMPLATE, pitches) == []


def test_derived_numbers_equal_the_template(pitches):
    for (group, key), value in row_template.derive(RULES, TEMPLATE, pitches).items():
        assert TEMPLATE[group][key] == pytest.approx(value), f"{group}.{key}"


# BINDING CHECKS

LIMITS = [
    # group, key, limit, bound, rule
    ("psd", "top", 4.44, "max", "pSD.d1"),
    ("nwell", "top", 5.01, "min", "NW.e"),
    ("nmos", "bottom", 0.48, "min", "pSD.j"),
    ("nmos", "top", 1.79, "max", "NW.d"),
    ("pmos", "bottom", 2.41, "min", "NW.c"),
    ("pmos", "top", 4.11, "max", "pSD.i"),
    ("tap", "tie_height", 0.30, "min", "Cnt.c"),
]


@pytest.mark.parametrize("group, key, limit, bound, rule", LIMITS)
def test_five_nm_past_the_limit_is_reported(group, key, limit, bound, rule, pitches):
    step = 0.005 if bound == "max" else -0.005
    assert reported(nudged(group, key, round(limit + step, 3)), rule, pitches=pitches)
    assert not reported(nudged(group, key, round(limit - step, 3)), rule, pitches=pitches)


@pytest.mark.parametrize("pitch, over", [
    (40.80, True),
    # exact limit 40.537, set by LU.a
    (40.54, True),
    (40.53, False),
    (40.32, False),
])
def test_tap_pitch_over_the_latch_up_limit_is_reported(pitch, over, pitches):
    assert bool(reported(nudged("tap", "pitch", pitch), "LU.a", "LU.b", pitches=pitches)) == over


# GATE PITCH

def test_gate_pitch_matches_hand_calculation():
    # Cnt.a 0.16 plus Cnt.f 0.11 on each side of the contact
    assert row_template.gate_pitch(RULES, 0.13) == pytest.approx(0.16 + 2 * 0.11 + 0.13)
    assert row_template.gate_pitch(RULES, 0.17) == pytest.approx(0.55)
    assert TEMPLATE["gate"]["pitch"] == pytest.approx(0.51)


@pytest.mark.parametrize("pitch", [0.505, 0.515])
def test_gate_pitch_off_its_derivation_is_reported(pitch, pitches):
    found = row_template.problems(RULES, nudged("gate", "pitch", pitch), pitches)
    assert found == [f"template gate.pitch is {pitch}, derived 0.51"]


def test_gate_length_under_gat_a_is_reported(pitches):
    assert reported(nudged("gate", "length", 0.125), "Gat.a", pitches=pitches)
    assert not reported(nudged("gate", "length", 0.13), "Gat.a", pitches=pitches)


# TAP PITCH

def test_tap_pitch_matches_hand_calculation():
    assert row_template.tap_pitch(RULES, TEMPLATE) == pytest.approx(hand_pitch())
    assert row_template.tap_pitch(RULES, TEMPLATE) == pytest.approx(40.32)


def test_tap_pitch_shrinks_as_the_nmos_band_moves_away_from_its_tie():
    template = copy.deepcopy(TEMPLATE)
    template["nmos"]["bottom"] += 1.36
    template["nmos"]["top"] += 1.36
    pitch = row_template.tap_pitch(RULES, template)
    assert pitch < row_template.tap_pitch(RULES, TEMPLATE)
    assert pitch == pytest.approx(hand_pitch(nmos_across=3.0))


@pytest.mark.parametrize("name, limits, expected", [
    ("LU.b", {"nmos_limit": 3.0}, 5.76),
    ("LU.a", {"pmos_limit": 3.0}, 4.80),
])
def test_tap_pitch_takes_the_smaller_limit(name, limits, expected):
    # 3 um so that the two bands snap to different pitches
    rules = with_value(RULES, name, 3.0)
    assert row_template.tap_pitch(rules, TEMPLATE) == pytest.approx(hand_pitch(**limits))
    assert hand_pitch(**limits) == pytest.approx(expected)


# LOADER

@pytest.mark.parametrize("case, message", [
    ("template_missing_number.toml", "nmos.top: None is not a number"),
    ("template_text_number.toml", "nmos.top: 'high' is not a number"),
])
def test_bad_template_fails(case, message):
    with pytest.raises(TemplateError, match=message):
        row_template.load(CASES / case)


def test_missing_template_fails(tmp_path):
    with pytest.raises(TemplateError, match="missing"):
        row_template.load(tmp_path / "template.toml")


def test_nan_in_the_template_fails(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(row_template.TEMPLATE.read_text().replace("offset = 0.24", "offset = nan"))
    with pytest.raises(TemplateError):
        row_template.load_checked(path, RULES)


def test_metal1_tracks_closer_than_m1_b_are_reported():
    template = copy.deepcopy(TEMPLATE)
    template["metal1"].update(pitch=0.30, first_track=0.60, last_track=4.02)
    assert reported(template, "M1.b")
