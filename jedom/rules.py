import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "tech" / "rules.toml"

UNITS = ("um", "um2", "count", "percent")
FIELDS = ("value", "unit", "section", "deck", "about")
GRID_NM = 5


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, entries, source):
        self._entries = entries
        self.source = source

    def __getitem__(self, name):
        return self.entry(name)["value"]

    def __contains__(self, name):
        return name in self._entries

    def entry(self, name):
        if name not in self._entries:
            raise RuleError(f"rule {name}: no entry in {self.source}")
        return self._entries[name]

    def names(self):
        return list(self._entries)


def _rule_at_line(text, line):
    name = None
    for number, row in enumerate(text.splitlines(), start=1):
        if number > line:
            break
        found = re.match(r'\s*\[rule\."([^"]+)"', row)
        if found:
            name = found.group(1)
    return name


def _check(name, entry):
    if not isinstance(entry, dict):
        raise RuleError(f"rule {name}: entry is not a table")
    for field in FIELDS:
        if field not in entry:
            raise RuleError(f"rule {name}: no {field}")
    unknown = sorted(set(entry) - set(FIELDS))
    if unknown:
        raise RuleError(f"rule {name}: unknown field {unknown[0]}")

    value, unit = entry["value"], entry["unit"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"rule {name}: value {value!r} is not a number")
    if value < 0:
        raise RuleError(f"rule {name}: value {value} is negative")
    if unit not in UNITS:
        raise RuleError(f"rule {name}: unit {unit!r} is not one of {', '.join(UNITS)}")

    if unit == "um":
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
            raise RuleError(f"rule {name}: length {value} um is off the {GRID_NM} nm grid")
    elif unit == "count":
        if value != int(value):
            raise RuleError(f"rule {name}: count {value} is not whole")
    elif unit == "percent":
        if value > 100:
            raise RuleError(f"rule {name}: {value} percent is over 100")
    for field in ("section", "deck", "about"):
        if not isinstance(entry[field], str) or not entry[field].strip():
            raise RuleError(f"rule {name}: {field} is empty")


def load(path=RULES):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        name = _rule_at_line(text, int(line.group(1))) if line else None
        where = f"rule {name}" if name else str(path)
        raise RuleError(f"{where}: entry does not parse ({error})") from None

    unknown = sorted(set(data) - {"rule"})
    if unknown:
        raise RuleError(f"{path}: unknown table {unknown[0]}")
    entries = data.get("rule")
    if not isinstance(entries, dict) or not entries:
        raise RuleError(f"{path}: no table of rules")
    for name, entry in entries.items():
        _check(name, entry)
    return Rules(entries, path.name)
