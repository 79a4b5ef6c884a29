import json
import os
import re
from pathlib import Path

import pytest

from jedom import rules as rule_table
from jedom.rules import RuleError

CASES = Path(__file__).parent / "cases"
TABLE = rule_table.load()


@pytest.fixture(scope="module")
def decks():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


@pytest.fixture(scope="module")
def kit_values(decks):
    return json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]


def edited_table(tmp_path, name, value):
    """The real table with the value of one entry replaced by raw TOML text."""
    table = rule_table.RULES.read_text()
    pattern = rf'(\[rule\."{re.escape(name)}"\]\nvalue = )[^\n]*'
    table, count = re.subn(pattern, lambda found: found.group(1) + value, table)
    assert count == 1
    path = tmp_path / "rules.toml"
    path.write_text(table)
    return path


# TRANSCRIPTION

@pytest.mark.parametrize("name", TABLE.names())
def test_entry_matches_the_kit(name, decks, kit_values):
    entry = TABLE.entry(name)
    key = name.replace(".", "_")
    # The kit keeps one value for Metal2 to Metal5 under Mn, and its Metal(n) deck names the rule by its layer number.
    shared = re.sub(r"^M[2-5]_", "Mn_", key)
    if key in kit_values or shared in kit_values:
        assert entry["value"] == kit_values.get(key, kit_values.get(shared))
    deck = (decks / entry["deck"]).read_text()
    if name == "grid":
        assert "ongrid" in deck
        return
    spelled = re.escape(name)
    if shared != key:
        spelled = f"(?:{spelled}|M#{{met_no}}{re.escape(name[2:])})"
    call = rf"output\(\s*[\"']{spelled}[\"']"
    assert re.search(call, deck), f"{entry['deck']} does not emit {name}"
    messages = re.findall(call + r'\s*,\s*"([^"]*)"', deck)
    printed = [re.search(r"= ([\d.]+)$", message) for message in messages]
    if entry["deck"] == "sg13g2_maximal.drc":
        assert printed and all(printed), f"{name}: no value in the deck message"
    for found in filter(None, printed):
        assert float(found.group(1)) == entry["value"]
    assert key in kit_values or shared in kit_values or any(printed), f"{name}: the kit gives no value to compare"


# LOADER

def test_missing_entry_is_named():
    with pytest.raises(RuleError, match=r"rule Gat\.z\b"):
        TABLE["Gat.z"]


@pytest.mark.parametrize("case, message", [
    ("rules_text_value.toml", "not a number"),
    ("rules_garbled.toml", "does not parse"),
    ("rules_negative.toml", "negative"),
    ("rules_off_grid.toml", "off the 5 nm grid"),
    ("rules_unknown_unit.toml", "unit 'mm'"),
    ("rules_no_unit.toml", "no unit"),
    ("rules_no_section.toml", "no section"),
    ("rules_unknown_field.toml", "unknown field owner"),
])
def test_bad_entry_fails_naming_the_rule(case, message):
    with pytest.raises(RuleError, match=rf"^rule Gat\.b: .*{message}"):
        rule_table.load(CASES / case)


def test_garble_in_the_real_table_names_its_entry(tmp_path):
    path = edited_table(tmp_path, "NW.c", "0.31x")
    with pytest.raises(RuleError, match=r"^rule NW\.c: entry does not parse"):
        rule_table.load(path)


def test_length_on_the_grid_passes():
    assert rule_table.load(CASES / "rules_on_grid.toml")["Gat.b"] == 0.185


def test_area_is_not_held_to_the_grid():
    assert rule_table.load(CASES / "rules_area.toml")["Act.d"] == 0.122


def test_count_must_be_whole():
    with pytest.raises(RuleError, match=r"^rule Cnt\.n: count 2\.5 is not whole"):
        rule_table.load(CASES / "rules_count_fraction.toml")


def test_percent_up_to_100():
    assert rule_table.load(CASES / "rules_percent_full.toml")["M1.k"] == 100
    with pytest.raises(RuleError, match=r"^rule M1\.k: 100\.5 percent is over 100"):
        rule_table.load(CASES / "rules_percent_over.toml")


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        rule_table.load(tmp_path / "rules.toml")


def test_broken_header_names_its_own_entry(tmp_path):
    table = rule_table.RULES.read_text().replace('[rule."Gat.b"]', '[rule."Gat.b"')
    path = tmp_path / "rules.toml"
    path.write_text(table)
    with pytest.raises(RuleError, match=r"^rule Gat\.b: "):
        rule_table.load(path)


def test_rule_key_that_is_not_a_table_fails():
    with pytest.raises(RuleError):
        rule_table.load(CASES / "rules_not_a_table.toml")
