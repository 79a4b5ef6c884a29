import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from jedom import definition as definitions
from jedom.char.spice import CharError
from jedom.definition import DefinitionError

SENSES = ("positive_unate", "negative_unate")
SUPPLIES = ("VDD", "VSS")
EDGES = ("rise", "fall")
LEVELS = ("low", "high")
FF_KEYS = {"state", "clocked_on", "next_state", "clear", "preset"}
NAME = r"[A-Za-z_]\w*"


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    edges: tuple = EDGES


@dataclass(frozen=True)
class Clock:
    """The clock pin of a dynamic cell and the level at which it precharges."""
    pin: str
    precharge: int


@dataclass(frozen=True)
class FlipFlop:
    """The [ff] table: state names, the rising-edge clock, the data pins of next_state,
    and the asynchronous pins as (pin, active level)."""
    state: tuple
    clock: str
    next_state: str
    data: tuple
    clear: tuple = None
    preset: tuple = None

    @property
    def asynchronous(self):
        return [pin for pin in (self.clear, self.preset) if pin]

    def forced(self, levels):
        """The value that an asserted clear (0) or preset (1) holds at these input levels, or None."""
        for pin, value in ((self.clear, 0), (self.preset, 1)):
            if pin and levels.get(pin[0]) == pin[1]:
                return value
        return None


@dataclass
class CellSpec:
    name: str
    ports: list
    directions: dict
    functions: dict
    arcs: list
    slews: list
    loads: list
    footprint: str = ""
    settle_ns_per_pf: float = 40.0
    drive_kohm: float = 1.5
    clock: Clock = None
    nodes: dict = field(default_factory=dict)
    widths: list = field(default_factory=list)
    input_rule: dict = field(default_factory=dict)
    ff: FlipFlop = None
    async_slews: list = field(default_factory=list)
    async_loads: list = field(default_factory=list)
    constraint_slews: list = field(default_factory=list)

    @property
    def inputs(self):
        return [port for port in self.ports if self.directions[port] == "input"]

    @property
    def outputs(self):
        return [port for port in self.ports if self.directions[port] == "output"]

    def states(self):
        """Every input combination, as dicts of 0 and 1."""
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))


def _ascending(name, values, what):
    if not values or any(not isinstance(v, (int, float)) or isinstance(v, bool) for v in values):
        raise CharError(f"{name}: {what} index is not a list of numbers")
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise CharError(f"{name}: {what} index must rise from above zero")
    return [float(v) for v in values]


def load(name, folder=None):
    folder = Path(folder or definitions.folder_of(name))
    try:
        definition = definitions.load(name, folder)
        found = definitions.schematic_problems(definition, folder / f"{name}.cdl")
    except DefinitionError as error:
        raise CharError(str(error)) from None
    if found:
        raise CharError(found[0])
    data = definition.data
    directions = {port.name: port.direction for port in definition.signals}

    clock = clock_of(name, data.get("precharge"), directions)
    ff = flip_flop(name, data.get("ff"), directions, definition.functions)
    stored_in(name, definition.functions, directions, ff)
    arcs = []
    for entry in data.get("arc", []):
        arc = Arc(entry.get("related"), entry.get("pin"), entry.get("sense"), tuple(entry.get("edges", EDGES)))
        if directions.get(arc.related) != "input" or directions.get(arc.pin) != "output":
            raise CharError(f"{name}: arc {arc.related} to {arc.pin} does not run from an input to an output")
        if arc.sense not in SENSES:
            raise CharError(f"{name}: arc {arc.related} to {arc.pin} has sense {arc.sense!r}")
        if not arc.edges or any(edge not in EDGES for edge in arc.edges) or len(set(arc.edges)) != len(arc.edges):
            raise CharError(f"{name}: arc {arc.related} to {arc.pin} has edges {list(arc.edges)}")
        arcs.append(arc)

    widths = []
    for entry in data.get("width", []):
        if entry.get("pin") not in directions or directions[entry["pin"]] != "input" or entry.get("level") not in LEVELS:
            raise CharError(f"{name}: pulse width {entry} needs an input pin and a level, low or high")
        widths.append((entry["pin"], entry["level"]))
    rule = data.get("input_rule", {})
    if rule and clock is None:
        raise CharError(f"{name}: an input rule needs a precharge clock")
    nodes = data.get("nodes", {})
    if clock and not all(isinstance(nodes.get(kind), str) for kind in ("dynamic", "inner")):
        raise CharError(f"{name}: a precharged cell names its dynamic and inner nodes")

    index = data.get("index", {})
    if ff and (arcs or clock or widths or rule):
        raise CharError(f"{name}: a flip-flop takes its arcs and widths from [ff], not from arc, width, precharge or input_rule")
    three = {}
    wanted = [("constraint_slew_ns", "constraint slew")] if ff else []
    if ff and ff.asynchronous:
        wanted += [("async_slew_ns", "asynchronous slew"), ("async_load_pf", "asynchronous load")]
    for key, what in wanted:
        three[key] = _ascending(name, index.get(key), what)
        if len(three[key]) != 3:
            raise CharError(f"{name}: {what} index has {len(three[key])} points where a 3 by 3 table needs 3")
    timed = bool(arcs or ff)
    return CellSpec(
        name=name,
        ports=[port.name for port in definition.signals],
        directions=directions,
        functions=definition.functions,
        arcs=arcs,
        slews=_ascending(name, index.get("slew_ns"), "slew") if timed else [],
        loads=_ascending(name, index.get("load_pf"), "load") if timed else [],
        footprint=definition.footprint,
        settle_ns_per_pf=float(data.get("settle_ns_per_pf", 40.0)),
        drive_kohm=float(data.get("drive_kohm", 1.5)),
        clock=clock,
        nodes=nodes,
        widths=widths,
        input_rule=rule,
        ff=ff,
        async_slews=three.get("async_slew_ns", []),
        async_loads=three.get("async_load_pf", []),
        constraint_slews=three.get("constraint_slew_ns", []),
    )


def clock_of(name, precharge, directions):
    """The clock of precharge = "!CLK" (precharging low) or "CLK" (precharging high)."""
    if precharge is None:
        return None
    found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", precharge) if isinstance(precharge, str) else None
    if not found or directions.get(found.group(2)) != "input":
        raise CharError(f"{name}: precharge {precharge!r} is not an input pin or its negation")
    return Clock(found.group(2), 0 if found.group(1) else 1)


# FLIP-FLOPS

def names(expression):
    return set(re.findall(NAME, expression))


def stored_in(name, functions, directions, ff):
    """Each output's function names only inputs and, in a flip-flop, its state."""
    known = {pin for pin, direction in directions.items() if direction == "input"} | set(ff.state if ff else ())
    for pin, function in functions.items():
        unknown = sorted(names(function) - known)
        if unknown:
            raise CharError(f"{name}: function {function!r} of {pin} names {unknown[0]}, which is neither an input "
                            f"nor the state of an [ff] table")


def _level_pin(name, key, text, directions):
    """An asynchronous pin of [ff] as (pin, active level): "!RN" is active low."""
    found = re.fullmatch(rf"\s*(!?)\s*({NAME})\s*", text) if isinstance(text, str) else None
    if not found or directions.get(found.group(2)) != "input":
        raise CharError(f"{name}: [ff] {key} {text!r} is not an input pin or its negation")
    return found.group(2), 0 if found.group(1) else 1


def flip_flop(name, entry, directions, functions):
    """The [ff] table of a definition, or None where it has none."""
    if entry is None:
        return None
    if not isinstance(entry, dict):
        raise CharError(f"{name}: [ff] is not a table")
    unknown = sorted(set(entry) - FF_KEYS)
    if unknown:
        raise CharError(f"{name}: [ff] has an unknown key {unknown[0]}")
    state = entry.get("state")
    if (not isinstance(state, list) or len(state) != 2 or len(set(state)) != 2
            or not all(isinstance(s, str) and re.fullmatch(NAME, s) for s in state)):
        raise CharError(f"{name}: [ff] state must name two state variables")
    if any(s in directions for s in state):
        raise CharError(f"{name}: [ff] state {state} reuses a pin name")
    clock = entry.get("clocked_on")
    if not isinstance(clock, str) or directions.get(clock) != "input":
        raise CharError(f"{name}: [ff] clocked_on {clock!r} is not an input pin; only rising-edge flip-flops are characterised")
    next_state = entry.get("next_state")
    if not isinstance(next_state, str) or not next_state.strip():
        raise CharError(f"{name}: [ff] has no next_state")
    used = re.findall(NAME, next_state)
    strange = [word for word in used if word not in directions and word not in state]
    if strange:
        raise CharError(f"{name}: [ff] next_state {next_state!r} names {strange[0]}, which is no input or state")
    data = tuple(dict.fromkeys(word for word in used if word in directions))
    evaluate(next_state, {word: 0 for word in used})
    if clock in data or any(directions[pin] != "input" for pin in data):
        raise CharError(f"{name}: [ff] next_state {next_state!r} must read data inputs only")
    clear = _level_pin(name, "clear", entry["clear"], directions) if "clear" in entry else None
    preset = _level_pin(name, "preset", entry["preset"], directions) if "preset" in entry else None
    if clear and preset:
        raise CharError(f"{name}: [ff] with both clear and preset is not characterised yet")
    for pin in (clear, preset):
        if pin and (pin[0] == clock or pin[0] in data):
            raise CharError(f"{name}: [ff] asynchronous pin {pin[0]} is also the clock or a data pin")
    for output in (pin for pin, direction in directions.items() if direction == "output"):
        if functions.get(output) not in state:
            raise CharError(f"{name}: output {output} of a flip-flop has function {functions.get(output)!r}, not {state[0]} or {state[1]}")
    return FlipFlop(tuple(state), clock, next_state, data, clear, preset)


# FUNCTIONS

def evaluate(function, state):
    """Boolean value of a Liberty function for a state of 0 and 1."""
    # Liberty also writes AND as * and OR as +
    expression = function.replace("*", "&").replace("+", "|")
    expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    expression = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else f"_{m.group(1)}", expression)
    names = {f"_{pin}": bool(value) for pin, value in state.items()}
    try:
        return int(bool(eval(expression, {"__builtins__": {}}, names)))
    except (NameError, SyntaxError) as error:
        raise CharError(f"function {function!r} cannot be evaluated: {error}") from None


def sensitising(spec, arc):
    """A side-input state in which the related pin alone moves the output, the first in order."""
    others = [pin for pin in spec.inputs if pin != arc.related]
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        low = evaluate(spec.functions[arc.pin], {**side, arc.related: 0})
        high = evaluate(spec.functions[arc.pin], {**side, arc.related: 1})
        if low != high:
            if (high > low) != (arc.sense == "positive_unate"):
                raise CharError(f"{spec.name}: arc {arc.related} to {arc.pin} is not {arc.sense} with {side}")
            return side
    raise CharError(f"{spec.name}: {arc.related} never moves {arc.pin}")
