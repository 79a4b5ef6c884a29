import argparse
import functools
import itertools
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jedom import definition as definitions
from jedom import liberty
from jedom.cdl import CdlError, subcircuit
from jedom.char import cell as cells
from jedom.char.cell import CellSpec
from jedom.char.spice import CharError, Runner
from jedom.definition import DefinitionError
from jedom.liberty import LibertyError

KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# The clock sits at its precharge level, then moves to evaluation where a state asks for it.
# Inputs hold their levels from the start, as a legal domino input does.
PRECHARGE_NS = 2.0
EDGE_NS = 0.05
EVALUATE_NS = 2.0
STEP_NS = 0.01

# A flip-flop takes its value on the rising clock edge, the clock falls again where the state
# parks it low, and only then do the other inputs move to their parked levels.
CAPTURE_NS = 1.0
RELEASE_NS = 2.0
PARK_NS = 3.0
SETTLE_NS = 2.0

# An operating point can settle where the cell never goes, such as a dynamic node low with
# its tree off. An output further than this share of VDD from its function's level stops the run.
OUTPUT_MARGIN = 0.1

# Only nodes within this share of VDD of a rail are set for the operating point. A node between
# two off devices is still drifting when the transient ends, and setting it there can send
# Newton into the other state of a latch.
RAIL_SHARE = 0.01

# The one state of a cell without inputs, such as a tie cell, has an empty when.
NO_INPUTS = "(no inputs)"


@dataclass(frozen=True)
class State:
    levels: dict
    clock: str = ""
    precharge_level: int = 0
    stored: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    loading: dict = field(default_factory=dict)

    @property
    def when(self):
        return "&".join(pin if value else f"!{pin}" for pin, value in {**self.levels, **self.held}.items())

    @property
    def evaluates(self):
        return bool(self.clock) and self.levels[self.clock] != self.precharge_level


# STATES

def state_text(when):
    return when or NO_INPUTS


def states(spec):
    """Every input combination; a precharged cell takes the others with the clock at each level, precharge first."""
    if spec.ff:
        return flop_states(spec)
    if spec.clock is None:
        return [State(dict(zip(spec.inputs, values))) for values in itertools.product((0, 1), repeat=len(spec.inputs))]
    clock, precharge_level = spec.clock.pin, spec.clock.precharge
    others = [pin for pin in spec.inputs if pin != clock]
    found = []
    for level in (precharge_level, 1 - precharge_level):
        for values in itertools.product((0, 1), repeat=len(others)):
            chosen = {**dict(zip(others, values)), clock: level}
            found.append(State({pin: chosen[pin] for pin in spec.inputs}, clock, precharge_level))
    return found


def flop_states(spec):
    """Clock low, then high, over every level of the other inputs and each stored value that the clear or preset allows.

    A cleared or preset state first loads the other value, so that the asynchronous pin itself brings the cell there.
    """
    ff = spec.ff
    others = [pin for pin in spec.inputs if pin != ff.clock]
    found = []
    for level in (0, 1):
        for values in itertools.product((0, 1), repeat=len(others)):
            levels = {ff.clock: level, **dict(zip(others, values))}
            forced = ff.forced(levels)
            for value in (0, 1) if forced is None else (forced,):
                stored = {ff.state[0]: value, ff.state[1]: 1 - value}
                held = {pin: cells.evaluate(spec.functions[pin], {**levels, **stored}) for pin in spec.outputs}
                found.append(State(levels, stored=stored, held=held,
                                   loading=loading(spec, value if forced is None else 1 - value)))
    return found


def loading(spec, value):
    """The first levels of the inputs other than the clock that load the value on an edge, whatever the cell holds."""
    ff = spec.ff
    others = [pin for pin in spec.inputs if pin != ff.clock]
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        if ff.forced(levels) is not None:
            continue
        if all(cells.evaluate(ff.next_state, {**levels, ff.state[0]: held, ff.state[1]: 1 - held}) == value
               for held in (0, 1)):
            return levels
    raise CharError(f"{spec.name}: no levels of {', '.join(others)} load {ff.state[0]} = {value} on a {ff.clock} edge")


# NETLIST

def nets(netlist, name):
    """Ports and inner nets of a flat subcircuit; an element it cannot read stops with its line."""
    try:
        ports, body = subcircuit(netlist, name)
    except CdlError as error:
        raise CharError(f"{name}: no netlist: {error}") from None
    known = {port.lower() for port in ports}
    inner = []
    for row in body:
        words = row.split()
        if not words or words[0].startswith(("*", ".", "$")):
            continue
        letter = words[0][0].upper()
        if letter == "X":
            terminals = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))[:-1]
        elif letter == "M":
            terminals = words[1:5]
        elif letter in "CRLD":
            terminals = words[1:3]
        else:
            raise CharError(f"{name}: netlist line not read: {row.strip()}")
        if not terminals:
            raise CharError(f"{name}: netlist line not read: {row.strip()}")
        for net in terminals:
            if net.lower() not in known and net != "0":
                known.add(net.lower())
                inner.append(net)
    return ports, inner


def undriven(spec, ports):
    """Ports that no source drives; a port of the cell missing from its netlist stops the run."""
    missing = [pin for pin in spec.ports + list(cells.SUPPLIES) if pin not in ports]
    if missing:
        raise CharError(f"{spec.name}: netlist has no port {missing[0]}")
    driven = set(spec.inputs) | set(cells.SUPPLIES)
    return [port for port in ports if port not in driven]


# DECKS
# Each state has its own copy of the cell, supplies and drivers in one deck, so a cell
# costs one transient and one operating point at each corner whatever its state count.

def net(index, port):
    return f"s{index}_{port.lower()}"


def nodes(index, outer, inner):
    """Every node of one copy that no source drives, as ngspice names it."""
    return [f"v({net(index, port)})" for port in outer] + [f"v(xs{index}.{name.lower()})" for name in inner]


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{time:g}n {vdd * level:g}" for time, level in points) + ")"


def loaded(spec, state, pin):
    """A flip-flop input from loading to parked, as (ns, level) points."""
    if pin == spec.ff.clock:
        points = [(0, 0), (CAPTURE_NS, 0), (CAPTURE_NS + EDGE_NS, 1)]
        return points if state.levels[pin] else points + [(RELEASE_NS, 1), (RELEASE_NS + EDGE_NS, 0)]
    return [(0, state.loading[pin]), (PARK_NS, state.loading[pin]), (PARK_NS + EDGE_NS, state.levels[pin])]


def copy(spec, index, state, vdd, ports, stepped):
    lines = [f"Vs{index}_vdd {net(index, 'VDD')} 0 {vdd:g}", f"Vs{index}_vss {net(index, 'VSS')} 0 0"]
    for pin in spec.inputs:
        level = vdd * state.levels[pin]
        if stepped and spec.ff:
            lines.append(f"Vs{index}_{pin.lower()} {net(index, pin)} 0 {pwl(loaded(spec, state, pin), vdd)}")
        elif stepped and pin == state.clock and state.evaluates:
            start = vdd * state.precharge_level
            lines.append(f"Vs{index}_{pin.lower()} {net(index, pin)} 0 PWL(0 {start:g} {PRECHARGE_NS:g}n {start:g} "
                         f"{PRECHARGE_NS + EDGE_NS:g}n {level:g})")
        else:
            lines.append(f"Vs{index}_{pin.lower()} {net(index, pin)} 0 {level:g}")
    lines.append(f"Xs{index} {' '.join(net(index, port) for port in ports)} {spec.name}")
    return lines


def duration(spec, found):
    if spec.ff:
        return PARK_NS + EDGE_NS + SETTLE_NS
    return PRECHARGE_NS + (EDGE_NS + EVALUATE_NS if any(state.evaluates for state in found) else 0)


def transient_deck(spec, found, vdd, head, ports, outer, inner):
    """Precharge and evaluate, or load a flip-flop and park it; measures every node at the end."""
    stop = duration(spec, found)
    lines = [head(f"{spec.name} leakage, transient to every state")]
    measures = []
    for index, state in enumerate(found):
        lines += copy(spec, index, state, vdd, ports, stepped=True)
        for number, node in enumerate(nodes(index, outer, inner)):
            measures.append(f"s{index}_node{number}")
            lines.append(f".meas tran {measures[-1]} find {node} at={stop:g}n")
    lines.append(f".tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n")
    lines += [".end", ""]
    return "\n".join(lines), measures


def operating_deck(spec, found, vdd, head, ports, outer, inner, ends):
    """Operating point with every node near a rail at the transient's end started there."""
    lines = [head(f"{spec.name} leakage, operating point of every state")]
    settings, prints = [], []
    for index, state in enumerate(found):
        lines += copy(spec, index, state, vdd, ports, stepped=False)
        for number, node in enumerate(nodes(index, outer, inner)):
            level = ends[f"s{index}_node{number}"]
            if min(abs(level), abs(level - vdd)) <= RAIL_SHARE * vdd:
                settings.append(f"{node}={level:.6g}")
        inputs = " + ".join(f"(-i(vs{index}_{pin.lower()}) * {vdd:g})" for pin in spec.inputs if state.levels[pin])
        prints += [(f"s{index}_supply", f"-i(vs{index}_vdd) * {vdd:g}"), (f"s{index}_input", inputs or "0")]
        prints += [(f"s{index}_output{number}", f"v({net(index, pin)})") for number, pin in enumerate(spec.outputs)]
    if settings:
        lines.append(".nodeset " + " ".join(settings))
    lines += [".control", "op"]
    lines += [f"let {name} = {expression}" for name, expression in prints]
    lines += [f"print {name}" for name, _ in prints]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [name for name, _ in prints]


# RUNS

def measure(spec, netlist, vdd, head, runner, label):
    """Leakage of every state: supply and input-driver power in pW, by an operating point from the transient's end."""
    ports, inner = nets(netlist, spec.name)
    outer = undriven(spec, ports)
    found = states(spec)
    [ends] = runner.run([(f"{label}.leakage.tran", *transient_deck(spec, found, vdd, head, ports, outer, inner))])
    [values] = runner.run([(f"{label}.leakage.op", *operating_deck(spec, found, vdd, head, ports, outer, inner, ends))])

    results = []
    for index, state in enumerate(found):
        for number, pin in enumerate(spec.outputs):
            level = values[f"s{index}_output{number}"]
            expected = vdd * cells.evaluate(spec.functions[pin], {**state.levels, **state.stored})
            if abs(level - expected) > OUTPUT_MARGIN * vdd:
                raise CharError(f"{spec.name}: state {state_text(state.when)} settles with {pin} at {level:.3g} V "
                                f"where its function gives {expected:g} V")
        supply, driven = values[f"s{index}_supply"] * 1e12, values[f"s{index}_input"] * 1e12
        results.append({"when": state.when, "state": {**state.levels, **state.stored}, "supply_pw": supply,
                        "input_pw": driven, "power_pw": supply + driven})
    return results


def worst(name, expected, powers):
    """The leakiest state as (when, pW); each expected state must have a positive power."""
    missing = [when for when in expected if when not in powers]
    if missing:
        raise CharError(f"{name}: no leakage for state {state_text(missing[0])}")
    for when in expected:
        if not powers[when] > 0:
            raise CharError(f"{name}: leakage of state {state_text(when)} is {powers[when]:g} pW, not positive")
    chosen = max(expected, key=lambda when: powers[when])
    return chosen, powers[chosen]


def ratio(ours, *kits):
    """Our worst state over the kit's, or over the sum of the worst states of several kit cells, each as (when, pW)."""
    if not kits:
        raise CharError("no kit cell to compare with")
    total = sum(power for _, power in kits)
    if not total > 0:
        raise CharError(f"kit leakage of {total:g} pW gives no ratio")
    return ours[1] / total


def compared(ours, kits, printer=print):
    """Prints the worst states and the figures of one pair and returns its ratio.

    ours and each of kits is (name, expected whens, {when: pW}); the kit side is the sum of
    each kit cell's own worst state.
    """
    picked = [worst(*cell) for cell in [ours, *kits]]
    names = [cell[0] for cell in [ours, *kits]]
    printer(", ".join(f"{name} worst state {state_text(when)}" for name, (when, _) in zip(names, picked)))
    for name, (_, power) in zip(names, picked):
        printer(figure(f"{name}_worst_pw", power))
    value = ratio(*picked)
    printer(figure(f"{ours[0]}_ratio", value))
    return value


# THE LEAKAGE BENCH

@functools.cache
def kit_liberty(root):
    try:
        return liberty.read(Path(root) / KIT_LIBERTY)
    except LibertyError as error:
        raise CharError(str(error)) from None


def kit_spec(name, root):
    """A kit cell's signal ports and directions from the kit's CDL, its functions and ff group from the kit's Liberty."""
    try:
        ports, directions = definitions.pininfo(Path(root) / KIT_CDL, name)
    except DefinitionError as error:
        raise CharError(str(error)) from None
    try:
        found = liberty.find_cell(kit_liberty(root), name)
        group = liberty.only(found, "ff") if found.get_groups("ff") else None
    except LibertyError as error:
        raise CharError(f"{name}: {error}") from None
    signals = [port for port in ports if port not in cells.SUPPLIES]
    directions = {port: directions[port] for port in signals}

    written = {str(pin.args[0]): liberty.text(pin, "function") for pin in found.get_groups("pin")}
    functions = {pin: written.get(pin) for pin in signals if directions[pin] == "output"}
    missing = [pin for pin, function in functions.items() if not function]
    if missing:
        raise CharError(f"{name}: the kit's Liberty gives output {missing[0]} no function")
    ff = None
    if group is not None:
        table = {"state": [str(arg) for arg in group.args],
                 **{attribute.name: liberty.text(group, attribute.name) for attribute in group.attributes}}
        ff = cells.flip_flop(name, table, directions, functions)
    cells.stored_in(name, functions, directions, ff)
    return CellSpec(name=name, ports=signals, directions=directions, functions=functions, arcs=[], slews=[], loads=[],
                    ff=ff)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharError(f"{name} is not set")
    return value


def figure(name, value):
    """A figure line as signoff reads it; six digits keep a ratio just past 1.0 from printing as 1."""
    return f"{name} = {value:.6g}"


def bench(pairs, printer=print):
    """Our worst state over the kit neighbour's for each pair, at signoff's corner and on its netlists.

    A pair is (ours, kit cells); where it names several kit cells, ours is set against their sum.
    """
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise CharError(f"{path} is missing")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise CharError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number") from None
    corner = environment("SIGNOFF_CORNER")
    root = environment("PDK_ROOT")

    # every netlist before any run
    specs = [(cells.load(ours), [kit_spec(kit, root) for kit in kits]) for ours, kits in pairs]
    for ours, kits in specs:
        for spec in [ours, *kits]:
            nets(netlist, spec.name)

    def head(title):
        return f"* {title}, {corner}\n.include {header}\n.include {netlist}\n"

    runner = Runner(Path(environment("SIGNOFF_DIR")) / "leakage")
    ratios = {}
    for ours, kits in specs:
        measured = []
        for spec in [ours, *kits]:
            results = measure(spec, netlist, vdd, head, runner, f"{spec.name}.{corner}")
            for item in results:
                printer(f"{spec.name} state {state_text(item['when'])}: {item['power_pw']:.6g} pW")
            powers = {item["when"]: item["power_pw"] for item in results}
            measured.append((spec.name, [state.when for state in states(spec)], powers))
        ratios[ours.name] = compared(measured[0], measured[1:], printer)
    return ratios


def pair(text):
    """OURS=KIT, or OURS=KIT+KIT for a cell that stands in for several kit cells, as (ours, kit cells)."""
    ours, _, kits = text.partition("=")
    names = kits.split("+")
    if not ours or not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not OURS=KIT or OURS=KIT+KIT")
    return ours, tuple(names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jedom.char.leakage")
    parser.add_argument("pairs", nargs="+", type=pair, metavar="OURS=KIT[+KIT]")
    args = parser.parse_args(argv)
    bench(args.pairs)


if __name__ == "__main__":
    try:
        main()
    except CharError as error:
        sys.exit(f"leakage stopped: {error}")
