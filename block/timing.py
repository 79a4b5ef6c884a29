import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jedom import definition as definitions
from jedom import liberty
from jedom.char.cell import clock_of
from jedom.char.spice import CharError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SECTIONS = {"checks": ("setup", "hold", "recovery", "removal", "clock_gating", "check_setup"),
            "pulse_width": ("min_pulse_width",)}
ROLES = {"setup": "setup", "output_setup": "setup", "hold": "hold", "output_hold": "hold",
         "recovery": "recovery", "removal": "removal",
         "clock_gating_setup": "clock_gating", "clock_gating_hold": "clock_gating"}
OPTIONAL = ("clock_gating",)
GROUPS = {"recovery": "recovery/removal", "removal": "recovery/removal", "clock_gating": "clock gating"}
KINDS = ("setup", "hold", "recovery/removal", "flop pulse width", "domino precharge", "domino input rule")
ATTRIBUTES = {"low": "min_pulse_width_low", "high": "min_pulse_width_high"}
OPPOSITE = {"rise": "fall", "fall": "rise"}
EDGES = {"^": "rise", "v": "fall"}
SENSES = {"rise": "rising", "fall": "falling"}
INPUT_ROLES = ("input", "register_clock", "register_data", "register_async")
DIGITS = 6
TOLERANCE = 1e-9

NUMBER = r"-?\d+(?:\.\d+)?"
TIME = rf"(?:{NUMBER}|---)"
CHECK = re.compile(rf"(\w+) (\S+) (rise|fall) required ({NUMBER}) arrival ({NUMBER}) slack ({NUMBER})")
WIDTH = re.compile(rf"(\S+) \((high|low)\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((?:MET|VIOLATED)\)")
WIDTH_HEADINGS = (["Required", "Actual"], ["Pin", "Width", "Width", "Slack"])
ARRIVAL = re.compile(rf"(?:\((\S+) ([\^v])\) )?r ({TIME}):({TIME}) f ({TIME}):({TIME})")
UNCLOCKED = re.compile(r"Warning: There (?:is|are) (\d+) unclocked register/latch pins?\.")
CLOCK = re.compile(rf"clock (\S+) period ({NUMBER}) rise ({NUMBER}) fall ({NUMBER})")
DRIVER = re.compile(rf"({'|'.join(INPUT_ROLES)}) (\S+) (none|(?:pin|port) \S+(?: (?:pin|port) \S+)*)")


class TimingError(Exception):
    pass


@dataclass(frozen=True)
class Slack:
    kind: str
    pin: str
    value: float
    note: str = ""

    def text(self):
        return f"{self.pin} ({self.note})" if self.note else self.pin


@dataclass(frozen=True)
class Clock:
    name: str
    period: float
    rise: float
    fall: float

    def time(self, edge):
        return self.rise if edge == "rise" else self.fall


@dataclass(frozen=True)
class Arrival:
    """Early and late arrivals at a pin from one edge of one clock; None where that edge has none."""
    clock: str
    edge: str
    rise: tuple
    fall: tuple

    def of(self, edge):
        return self.rise if edge == "rise" else self.fall


@dataclass(frozen=True)
class Input:
    """An instance input pin's role at a register, and the (kind, name) of each driver of its net."""
    role: str
    drivers: tuple


@dataclass(frozen=True)
class Sink:
    """Early and late rise at a clock tree sink, less the time of the clock edge that launched it."""
    pin: str
    clock: str
    early: float
    late: float


@dataclass(frozen=True)
class Skew:
    value: float
    late: str
    early: str

    def text(self):
        return f"{self.late} late, {self.early} early"


@dataclass(frozen=True)
class Pair:
    """A flop data pin driven by a domino output, with its hold slack and the skew that eats into it."""
    data: str
    domino: str
    hold: float
    skew: float
    late: str
    early: str


@dataclass
class Run:
    corner: str = ""
    libraries: list = field(default_factory=list)
    clocks: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    unannotated: list = field(default_factory=list)
    netlist: str = ""
    sdc: str = ""
    spef: str = ""


@dataclass
class Result:
    folder: Path
    corner: str = ""
    slacks: list = field(default_factory=list)
    skew: Skew = None
    pairs: list = field(default_factory=list)
    parked: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def worst(self, kind):
        found = [slack for slack in self.slacks if slack.kind == kind]
        return min(found, key=lambda slack: slack.value) if found else None


# READING THE REPORTS

def lines(folder, name):
    """(line number, text) of a report without its comments, which must close with its end line."""
    path = Path(folder) / f"{name}.rpt"
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    found = [(number, text.rstrip()) for number, text in enumerate(path.read_text().splitlines(), 1)
             if text.strip() and not text.startswith("#")]
    if not found or found[-1][1] != "end":
        raise TimingError(f"{path} stops before its end line")
    return found[:-1]


def garbled(folder, name, number, text):
    return TimingError(f"{Path(folder) / name}.rpt line {number} does not parse: {text.strip()!r}")


def sections(folder, name):
    """The lines of each section of a report; a section missing or given twice stops."""
    found, current = {}, None
    for number, text in lines(folder, name):
        words = text.split()
        if words[0] == "section":
            if len(words) != 2 or words[1] not in SECTIONS[name] or words[1] in found:
                raise garbled(folder, name, number, text)
            current = found[words[1]] = []
        elif current is None:
            raise garbled(folder, name, number, text)
        else:
            current.append((number, text))
    for wanted in SECTIONS[name]:
        if wanted not in found:
            raise TimingError(f"{Path(folder) / name}.rpt has no section {wanted}")
    return found


def read_run(folder):
    run = Run()
    for number, text in lines(folder, "run"):
        key, _, value = text.partition(" ")
        words = value.split()
        if key in ("corner", "netlist", "sdc", "spef") and len(words) == 1:
            setattr(run, key, words[0])
        elif key == "liberty" and len(words) == 1:
            path = Path(words[0])
            run.libraries.append(path if path.is_absolute() else ROOT / path)
        elif key == "instance" and len(words) == 2 and words[0] not in run.instances:
            run.instances[words[0]] = words[1]
        elif key == "unannotated" and len(words) == 1:
            run.unannotated.append(words[0])
        elif key == "clock" and CLOCK.fullmatch(text):
            name, period, rise, fall = CLOCK.fullmatch(text).groups()
            if float(period) <= 0:
                raise garbled(folder, "run", number, text)
            run.clocks[name] = Clock(name, float(period), float(rise), float(fall))
        else:
            raise garbled(folder, "run", number, text)
    for key, what in (("corner", "corner"), ("libraries", "liberty"), ("clocks", "clock"), ("instances", "instance")):
        if not getattr(run, key):
            raise TimingError(f"{Path(folder) / 'run'}.rpt names no {what}")
    return run


def read_checks(folder):
    """Slacks of the check sections, and the problems that check_setup found."""
    found = sections(folder, "checks")
    slacks, problems = [], []
    for number, text in found.pop("check_setup"):
        if not text.startswith("problem "):
            raise garbled(folder, "checks", number, text)
        problems.append(text[len("problem "):])
    for section, rows in found.items():
        if not rows and section not in OPTIONAL:
            raise TimingError(f"{Path(folder) / 'checks'}.rpt has no {section} check")
        for number, text in rows:
            match = CHECK.fullmatch(text)
            if not match or ROLES.get(match.group(1)) != section:
                raise garbled(folder, "checks", number, text)
            role, pin, edge, required, arrival, slack = match.groups()
            before = role.endswith("setup") or role == "recovery"
            expected = float(required) - float(arrival) if before else float(arrival) - float(required)
            if abs(expected - float(slack)) > 2e-4:
                raise garbled(folder, "checks", number, text)
            note = role.replace("_", " ") if role != section else ""
            slacks.append(Slack(GROUPS.get(section, section), pin, float(slack), note))
    return slacks, problems


def read_pulse_widths(folder):
    rows = sections(folder, "pulse_width")["min_pulse_width"]
    slacks = []
    for number, text in rows:
        words = text.split()
        if words in WIDTH_HEADINGS or set(text.strip()) == {"-"}:
            continue
        match = WIDTH.fullmatch(text.strip())
        if not match:
            raise garbled(folder, "pulse_width", number, text)
        pin, level, required, actual, slack = match.groups()
        if abs(float(actual) - float(required) - float(slack)) > 2e-4:
            raise garbled(folder, "pulse_width", number, text)
        slacks.append(Slack("flop pulse width", pin, float(slack), level))
    if not slacks:
        raise TimingError(f"{Path(folder) / 'pulse_width'}.rpt has no pulse width check")
    return slacks


def early_late(early, late):
    """An edge's early and late arrival, None where OpenSTA prints none; one without the other stops."""
    if (early == "---") != (late == "---"):
        raise ValueError(f"{early}:{late}")
    if early == "---":
        return None
    if float(early) > float(late) + TOLERANCE:
        raise ValueError(f"{early}:{late}")
    return float(early), float(late)


def read_arrivals(folder):
    """Arrivals at each reported pin, one entry per clock edge that reaches it."""
    found, current = {}, None
    for number, text in lines(folder, "arrivals"):
        words = text.split()
        if words[0] == "pin" and len(words) == 2 and words[1] not in found:
            current = found[words[1]] = []
            continue
        match = ARRIVAL.fullmatch(text.strip())
        if current is None or not match:
            raise garbled(folder, "arrivals", number, text)
        clock, edge, *times = match.groups()
        try:
            rise, fall = early_late(*times[:2]), early_late(*times[2:])
        except ValueError:
            raise garbled(folder, "arrivals", number, text) from None
        if rise is None and fall is None:
            raise garbled(folder, "arrivals", number, text)
        current.append(Arrival(clock, EDGES.get(edge), rise, fall))
    return found


def read_drivers(folder):
    """Role and drivers of every instance input pin; a pin given twice stops."""
    found = {}
    for number, text in lines(folder, "drivers"):
        match = DRIVER.fullmatch(text)
        if not match or match.group(2) in found:
            raise garbled(folder, "drivers", number, text)
        role, pin, sources = match.groups()
        words = [] if sources == "none" else sources.split()
        found[pin] = Input(role, tuple(zip(words[::2], words[1::2])))
    if not found:
        raise TimingError(f"{Path(folder) / 'drivers'}.rpt names no input pin")
    return found


# DOMINO CELLS

class Library:
    """Cell definitions from a search path of folders and Liberty cells from the run's libraries."""

    def __init__(self, run, folders):
        self.folders = [Path(folder) for folder in folders]
        self.definitions = {}
        self.cells = {}
        for path in run.libraries:
            try:
                parsed = liberty.read(path)
            except liberty.LibertyError as error:
                raise TimingError(str(error)) from None
            for cell in parsed.get_groups("cell"):
                name = str(cell.args[0])
                if name in self.cells:
                    raise TimingError(f"cell {name} is in more than one Liberty file of the run")
                self.cells[name] = cell

    def definition(self, name):
        if name not in self.definitions:
            folder = next((folder / name for folder in self.folders if (folder / name / f"{name}.toml").is_file()),
                          None)
            if folder is None:
                raise TimingError(f"cell {name} has no definition in {', '.join(map(str, self.folders))}")
            try:
                self.definitions[name] = definitions.load(name, folder)
            except definitions.DefinitionError as error:
                raise TimingError(str(error)) from None
        return self.definitions[name]

    def constant(self, name, pin):
        """The level that an output holds whatever its inputs, from a Liberty function of 0 or 1; None otherwise."""
        if name not in self.cells:
            raise TimingError(f"cell {name} is not in the run's Liberty")
        try:
            group = liberty.only(self.cells[name], "pin", pin)
        except liberty.LibertyError as error:
            raise TimingError(f"{name}: {error}") from None
        function = (liberty.text(group, "function") or "").strip()
        return int(function) if function in ("0", "1") else None

    def widths(self, name, pin):
        """The levels of the min_pulse_width attributes that a pin carries in Liberty, with their values."""
        if name not in self.cells:
            raise TimingError(f"cell {name} is not in the run's Liberty")
        try:
            group = liberty.only(self.cells[name], "pin", pin)
        except liberty.LibertyError as error:
            raise TimingError(f"{name}: {error}") from None
        found = {}
        for level, attribute in ATTRIBUTES.items():
            value = liberty.text(group, attribute)
            if value is not None:
                try:
                    found[level] = float(value)
                except ValueError:
                    raise TimingError(f"{name}/{pin}: {attribute} {value!r} is not a number") from None
        return found


@dataclass(frozen=True)
class Phase:
    """A clock phase at a pin, from its late opening to its early close."""
    clock: Clock
    opens: float
    closes: float


def phase(pin, entries, clocks, level):
    """The shortest low (or high) phase at a pin, from the late opening edge to the early following close."""
    opening = "fall" if level == "low" else "rise"
    closing = OPPOSITE[opening]
    opens = [entry for entry in entries if entry.of(opening)]
    closes = [entry for entry in entries if entry.of(closing)]
    if any(entry.clock is None for entry in opens + closes):
        raise TimingError(f"{pin}: the clock pin has an unclocked arrival")
    if len(opens) != 1 or len(closes) != 1 or opens[0].clock != closes[0].clock:
        raise TimingError(f"{pin}: a {level} phase needs one clock edge that opens it and one that closes it, "
                          f"found {len(opens)} and {len(closes)}")
    clock = clocks.get(opens[0].clock)
    if clock is None:
        raise TimingError(f"{pin}: clock {opens[0].clock} is not in the run's clocks")
    source = clock.time(opens[0].edge)
    later = clock.time(closes[0].edge)

    # The phase closes at the first closing source edge after the opening one, a period on where the
    # waveform puts it first, as at a pin clocked through one inverter from a CLKB.
    shift = (math.floor((source - later) / clock.period + TOLERANCE) + 1) * clock.period
    return Phase(clock, opens[0].of(opening)[1], closes[0].of(closing)[0] + shift)


def rule_slacks(name, entries, window, edge, hold, setup):
    """Hold and setup of one input against the precharge window at its cell's clock pin."""
    moving = [entry for entry in entries if entry.of(edge)]
    if not moving:
        raise TimingError(f"{name}: no {SENSES[edge]} arrival to hold to the input rule")
    found = []
    period = window.clock.period
    for entry in moving:
        if entry.clock != window.clock.name:
            source = f"clock {entry.clock}" if entry.clock else "no clock"
            raise TimingError(f"{name}: a {SENSES[edge]} arrival launched by {source}, "
                              f"the clock pin by clock {window.clock.name}")

        # Inputs and windows repeat every period, so the input is held to the window that leaves it the
        # larger least slack: the one it falls in, or the next one where it falls just before it opens.
        early, late = entry.of(edge)
        first = math.floor((early - window.opens) / period + TOLERANCE)
        pairs = []
        for cycle in range(first - 1, first + 2):
            opens, closes = window.opens + cycle * period, window.closes + cycle * period
            pairs.append((round(early - opens - hold, DIGITS), round(closes - setup - late, DIGITS)))
        after_opening, before_closing = max(pairs, key=min)
        found.append(Slack("domino input rule", name, after_opening, "hold"))
        found.append(Slack("domino input rule", name, before_closing, "setup"))
    return found


def arrivals_at(arrivals, name):
    if name not in arrivals:
        raise TimingError(f"{name}: no arrivals in the report")
    return arrivals[name]


def precharge_clock(definition):
    directions = {port.name: port.direction for port in definition.signals}
    try:
        return clock_of(definition.name, definition.data["precharge"], directions)
    except CharError as error:
        raise TimingError(str(error)) from None


def instance_slacks(instance, definition, run, arrivals, library):
    name, data = definition.name, definition.data
    clock = precharge_clock(definition)
    level = "high" if clock.precharge else "low"
    found = []

    # PRECHARGE WIDTH
    if clock.pin not in [entry.get("pin") for entry in data.get("width", [])]:
        raise TimingError(f"{name}: precharge clock {clock.pin} has no [[width]] entry")
    for entry in data["width"]:
        widths = library.widths(name, entry["pin"])
        if entry.get("level") not in widths:
            carried = ", ".join(ATTRIBUTES[carried_level] for carried_level in widths) or "none"
            raise TimingError(f"{name}/{entry['pin']}: the definition gives a {entry.get('level')} width, "
                              f"Liberty carries {carried}")
        pin = f"{instance}/{entry['pin']}"
        for carried_level, required in widths.items():
            window = phase(pin, arrivals_at(arrivals, pin), run.clocks, carried_level)
            found.append(Slack("domino precharge", pin, round(window.closes - window.opens - required, DIGITS),
                               carried_level))

    # INPUT RULE
    rule = data.get("input_rule")
    if not rule or not rule.get("pins"):
        raise TimingError(f"{name}: a precharged cell without input rule pins cannot be checked")
    setup = rule.get("setup_ns", {})
    if not isinstance(setup, dict) or run.corner not in setup:
        raise TimingError(f"{name}: the input rule has no setup_ns at {run.corner}")
    pin = f"{instance}/{clock.pin}"
    window = phase(pin, arrivals_at(arrivals, pin), run.clocks, level)
    opening = "fall" if level == "low" else "rise"
    for input_pin in rule["pins"]:
        pin = f"{instance}/{input_pin}"
        found += rule_slacks(pin, arrivals_at(arrivals, pin), window, opening, float(rule.get("hold_ns", 0.0)),
                             float(setup[run.corner]))
    return found


def parked_cells(run, inputs, library):
    """Domino instances whose clock pin a constant holds at the precharge level, such as spare cells.

    Such a cell never evaluates, so it has no precharge phase and no input rule to keep. A constant
    at the evaluating level leaves the dynamic node floating on its keeper and stops the check.
    """
    found = []
    for instance, name in sorted(run.instances.items()):
        definition = library.definition(name)
        if "precharge" not in definition.data:
            continue
        clock = precharge_clock(definition)
        pin = f"{instance}/{clock.pin}"
        if pin not in inputs:
            raise TimingError(f"{pin}: not in the driver report")
        level = held_level(pin, inputs, run, library)
        if level is None:
            continue
        if level != clock.precharge:
            raise TimingError(f"{pin}: held at {level} by a constant, which keeps {instance} in evaluation")
        found.append(instance)
    return found


def held_level(pin, inputs, run, library):
    """The level at which a constant output, such as a tie cell's, holds a pin; None where a signal drives it."""
    levels = set()
    for kind, driver in inputs[pin].drivers:
        if kind != "pin" or instance_of(driver) not in run.instances:
            return None
        levels.add(library.constant(run.instances[instance_of(driver)], driver.rpartition("/")[2]))
    if len(levels) != 1 or None in levels:
        return None
    return levels.pop()


def parked_registers(run, inputs, library):
    """Register clock pins that a constant holds, such as a spare flop's, which the clock tree does not reach."""
    return [pin for pin, entry in sorted(inputs.items())
            if entry.role == "register_clock" and held_level(pin, inputs, run, library) is not None]


def domino_slacks(run, arrivals, library, parked=()):
    """Precharge widths and input rules of every instance of a cell with a precharge clock that is not parked."""
    found = []
    for instance, name in sorted(run.instances.items()):
        definition = library.definition(name)
        if "precharge" in definition.data and instance not in parked:
            found += instance_slacks(instance, definition, run, arrivals, library)
    return found


# CLOCK TREE

def instance_of(pin):
    return pin.rpartition("/")[0]


def only_driver(pin, inputs):
    if pin not in inputs:
        raise TimingError(f"{pin}: not in the driver report")
    drivers = inputs[pin].drivers
    if len(drivers) != 1:
        raise TimingError(f"{pin}: the net has {len(drivers)} drivers, not one")
    return drivers[0]


def clock_sources(run, inputs, arrivals, library, parked=()):
    """The input pin of the cell that drives each domino clock pin, by domino instance that is not parked."""
    pins_of = {}
    for pin in inputs:
        pins_of.setdefault(instance_of(pin), []).append(pin)
    found = {}
    for instance, name in sorted(run.instances.items()):
        definition = library.definition(name)
        if "precharge" not in definition.data or instance in parked:
            continue
        pin = f"{instance}/{precharge_clock(definition).pin}"
        kind, driver = only_driver(pin, inputs)
        if kind == "port":
            raise TimingError(f"{pin}: driven by port {driver}, which has no arrival")
        sources = pins_of.get(instance_of(driver), [])
        if len(sources) != 1:
            raise TimingError(f"{pin}: its driver {driver} has {len(sources)} inputs, the clock tree needs one")
        if sources[0] not in arrivals:
            raise TimingError(f"{pin}: its driver's input {sources[0]} has no arrival")
        found[instance] = sources[0]
    return found


def sink(pin, arrivals, clocks):
    rising = [entry for entry in arrivals_at(arrivals, pin) if entry.rise]
    if len(rising) != 1:
        raise TimingError(f"{pin}: a clock tree sink needs one rising arrival, found {len(rising)}")
    entry = rising[0]
    if entry.clock is None:
        raise TimingError(f"{pin}: the rising arrival at a clock tree sink has no clock")
    if entry.clock not in clocks:
        raise TimingError(f"{pin}: clock {entry.clock} is not in the run's clocks")
    early, late = entry.rise
    edge = clocks[entry.clock].time(entry.edge)
    return Sink(pin, entry.clock, round(early - edge, DIGITS), round(late - edge, DIGITS))


def tree(run, inputs, arrivals, sources, parked=()):
    """Every clock tree sink, and the skew from the earliest early rise to the latest late rise."""
    pins = {pin for pin, entry in inputs.items() if entry.role == "register_clock" and pin not in parked}
    pins |= set(sources.values())
    if not pins:
        raise TimingError("no register clock pin or domino clock driver to be a clock tree sink")
    sinks = {pin: sink(pin, arrivals, run.clocks) for pin in sorted(pins)}
    clocks = sorted({found.clock for found in sinks.values()})
    if len(clocks) != 1:
        raise TimingError(f"the clock tree sinks are on clocks {', '.join(clocks)}, and a skew needs one")
    late = max(sinks.values(), key=lambda found: found.late)
    early = min(sinks.values(), key=lambda found: found.early)
    return sinks, Skew(round(late.late - early.early, DIGITS), late.pin, early.pin)


def domino_pairs(inputs, sources, sinks, slacks):
    """Every flop data pin driven by a domino output, worst hold slack first."""
    holds, clock_pins = {}, {}
    for slack in slacks:
        if slack.kind == "hold" and not slack.note:
            holds.setdefault(slack.pin, []).append(slack.value)
    for pin, entry in inputs.items():
        if entry.role == "register_clock":
            clock_pins.setdefault(instance_of(pin), []).append(pin)

    found = []
    for pin, entry in sorted(inputs.items()):
        if entry.role != "register_data" or not any(kind == "pin" and instance_of(name) in sources
                                                     for kind, name in entry.drivers):
            continue
        _, driver = only_driver(pin, inputs)
        domino = instance_of(driver)
        if len(holds.get(pin, [])) != 1:
            raise TimingError(f"{pin}: driven by domino {domino}, it needs one hold check in checks.rpt, "
                              f"found {len(holds.get(pin, []))}")
        capture = instance_of(pin)
        if len(clock_pins.get(capture, [])) != 1:
            raise TimingError(f"{capture}: a capture flop needs one register clock pin, "
                              f"found {len(clock_pins.get(capture, []))}")
        late, early = sinks[clock_pins[capture][0]], sinks[sources[domino]]
        found.append(Pair(pin, domino, holds[pin][0], round(late.late - early.early, DIGITS), late.pin, early.pin))
    return sorted(found, key=lambda pair: (pair.hold, pair.data))


def explained(problems, held):
    """check_setup's problems less a warning of unclocked register pins that constants hold, all of them.

    OpenSTA lists each such pin on the lines after its warning. A warning that names any other pin,
    or names none, stays a problem with all its lines.
    """
    groups = []
    for problem in problems:
        if problem.startswith("Warning:") or not groups:
            groups.append([problem])
        else:
            groups[-1].append(problem)
    left = []
    for heading, *pins in groups:
        if UNCLOCKED.fullmatch(heading) and pins and all(pin in held for pin in pins):
            count = int(UNCLOCKED.fullmatch(heading).group(1))
            if count == len(pins):
                continue
        left += [heading, *pins]
    return left


# CHECKING ONE RUN

def check(folder, cells=(CELLS,)):
    """Every slack of one corner's reports, and what fails; a run that cannot be read fails whole."""
    result = Result(Path(folder))
    try:
        run = read_run(folder)
        result.corner = run.corner
        slacks, problems = read_checks(folder)
        slacks += read_pulse_widths(folder)
        arrivals = read_arrivals(folder)
        library = Library(run, cells)
        inputs = read_drivers(folder)
        parked = parked_cells(run, inputs, library)
        held = parked_registers(run, inputs, library)
        slacks += domino_slacks(run, arrivals, library, parked)
        sources = clock_sources(run, inputs, arrivals, library, parked)
        sinks, skew = tree(run, inputs, arrivals, sources, held)
        pairs = domino_pairs(inputs, sources, sinks, slacks)
    except TimingError as error:
        result.failures.append(f"{result.corner or folder}: {error}")
        return result
    result.slacks, result.skew, result.pairs = slacks, skew, pairs
    result.parked = parked + [instance_of(pin) for pin in held]
    problems = explained(problems, held)
    result.failures += [f"{run.corner}: check_setup: {problem}" for problem in problems]
    result.failures += [f"{run.corner}: {pin}: net has no parasitics from {run.spef}" for pin in run.unannotated]
    result.failures += [f"{run.corner}: {slack.text()}: {slack.kind} slack {slack.value:.4f} ns"
                        for slack in slacks if slack.value < 0]
    return result


def table(result):
    rows = [f"{result.corner or result.folder}", f"  {'check':<20}{'ns':>10}   pin"]
    gating = ("clock gating",) if result.worst("clock gating") else ()
    for kind in KINDS + gating:
        worst = result.worst(kind)
        if worst:
            rows.append(f"  {kind:<20}{worst.value:>10.4f}   {worst.text()}")
        else:
            rows.append(f"  {kind:<20}{'none':>10}")
    if result.skew:
        rows.append(f"  {'clock skew':<20}{result.skew.value:>10.4f}   {result.skew.text()}")
    else:
        rows.append(f"  {'clock skew':<20}{'none':>10}")

    # DOMINO CAPTURES
    rows.append(f"  {'capture pin':<16}{'domino':<12}{'hold slack ns':>14}{'skew ns':>10}   {'late':<16}early")
    for pair in result.pairs:
        rows.append(f"  {pair.data:<16}{pair.domino:<12}{pair.hold:>14.4f}{pair.skew:>10.4f}   "
                    f"{pair.late:<16}{pair.early}")
    if not result.pairs:
        rows.append("  none")
    if result.parked:
        rows.append(f"  held by a constant clock: {', '.join(result.parked)}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.timing")
    parser.add_argument("folders", nargs="+", type=Path, help="report folders that block/sta.tcl wrote")
    parser.add_argument("--cells", action="append", type=Path,
                        help="folder of cell definitions, searched in order; cells/ when none is given")
    args = parser.parse_args(argv)
    failed = False
    for folder in args.folders:
        result = check(folder, args.cells or [CELLS])
        print(table(result))
        for failure in result.failures:
            print(f"block timing: {failure}", file=sys.stderr)
        failed = failed or bool(result.failures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
