from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from jedom.char import leakage as leakages
from jedom.char import plan
from jedom.char.combinational import (COARSEST_STEP_NS, REFERENCE, edge_step, node, pwl, ramp, run_resolved,
                                      step)
from jedom.char.spice import TRIP_HIGH, TRIP_LOW, TRIP_MIDDLE, CharError, header

# Shares of VDD and of the relaxed delay within which an output counts as correct
RAIL_BAND = 0.1
DELAY_BAND = 0.1
SETTLED_SHARE = 0.1

RESOLUTION_NS = plan.RESOLUTION_PS / 1000
FIRST_BRACKET_NS = plan.FIRST_BRACKET_PS / 1000
WIDTH_BRACKET_NS = plan.WIDTH_BRACKET_PS / 1000

# A constraint's first bracket starts 0.4 ns on its failing side of the clock edge, where
# every constraint of these flip-flops fails, and spans the wide bracket from there.
FIRST_LOW_NS = -0.4

# Every copy starts with a sharp reset pulse, so its stored state is known.
RESET_END_NS = 0.1
RESET_EDGE_NS = 0.02
START_NS = 0.3

# Relaxed data settles this long before the clock edge starts to move.
RELAXED_NS = 1.0
SETTLE_NS = 0.5
GAP_NS = 0.1
CHARGE_NS = 0.5

# Runs end a little after their last measurement, which a rounded stop time would miss.
TAIL_NS = 0.01


# SEARCH

def least_passing(low, high, seeded=False, resolution=RESOLUTION_NS, what="search"):
    """Least passing value between low and high, to the resolution, as a generator: it
    yields each value to run and is sent whether that value passed. The result always lies
    one resolution above a failing run.

    A wide bracket bisects first and runs an end only where the bisection closes on it.
    An end on the wrong side stops the search.

    A seeded bracket runs its middle, the seed, and then steps away from it towards the
    answer, half the bracket first and twice as far each time, until the answer is
    enclosed, and bisects that last step. A step past the wide bracket's span, or past
    twice the seeded bracket where that is larger, stops the search.
    """
    if seeded:
        step = (high - low) / 2
        widest = max(FIRST_BRACKET_NS, 4 * step) + 1e-12
        seed = low + step
        if (yield seed):
            high = seed
            while (yield high - step):
                high -= step
                step *= 2
                if step > widest:
                    raise CharError(f"{what} still passes at {high:.4g} ns, below its seeded bracket")
            low = high - step
        else:
            low = seed
            while not (yield low + step):
                low += step
                step *= 2
                if step > widest:
                    raise CharError(f"{what} still fails at {low:.4g} ns, above its seeded bracket")
            high = low + step
        low_run = high_run = True
    else:
        low_run = high_run = False

    while high - low > resolution + 1e-12:
        middle = (low + high) / 2
        if (yield middle):
            high, high_run = middle, True
        else:
            low, low_run = middle, True
    if not high_run and not (yield high):
        raise CharError(f"{what} fails at the high end of its bracket, {high:.4g} ns")
    if not low_run and (yield low):
        raise CharError(f"{what} passes at the low end of its bracket, {low:.4g} ns")
    return high


def together(searches, run):
    """Steps every search at once: run takes {name: value} and returns {name: passed}.
    Returns {name: result}; a search that finishes early drops out of later runs."""
    pending, results = {}, {}
    for name, search in searches.items():
        pending[name] = next(search)
    while pending:
        passed = run(dict(pending))
        for name in list(pending):
            try:
                pending[name] = searches[name].send(passed[name])
            except StopIteration as done:
                results[name] = done.value
                del pending[name]
    return results


def worst(values, what):
    """The largest of named values as (name, value); a missing value stops with what was asked."""
    missing = [name for name, value in values.items() if value is None]
    if not values or missing:
        raise CharError(f"{what}: no value for {missing[0] if missing else 'any case'}")
    name = max(values, key=values.get)
    return name, values[name]


# PASS CRITERIA

def within(value, target, band):
    return value is not None and abs(value - target) <= band * abs(target)


def capture_passes(measured, relaxed, vdd, levels):
    """Every output ends at its level and crosses within the delay band of the relaxed capture.

    measured and relaxed hold PIN_delay (s, None where the output never crossed) and
    PIN_end (V) for each output; levels gives each output's expected level, 0 or 1.
    """
    for pin, level in levels.items():
        if abs(measured[f"{pin}_end"] - level * vdd) > RAIL_BAND * vdd:
            return False
        if not within(measured[f"{pin}_delay"], relaxed[f"{pin}_delay"], DELAY_BAND):
            return False
    return True


def steady_passes(measured, vdd, levels):
    """Every output stays within its band of its level and has settled back within a tenth of
    it by the end: PIN_peak is its furthest excursion and PIN_end its level at the end."""
    for pin, level in levels.items():
        if abs(measured[f"{pin}_peak"] - level * vdd) > RAIL_BAND * vdd:
            return False
        if abs(measured[f"{pin}_end"] - level * vdd) > SETTLED_SHARE * RAIL_BAND * vdd:
            return False
    return True


# WAVEFORMS

def edge(start, duration, before, after):
    return [(start, before), (start + duration, after)]


def pulse(start, duration, width, rest, active):
    """A pulse from rest to active and back whose 50% points lie width apart; one shorter
    than its ramp is a triangle that turns back before reaching the rail."""
    if width >= duration:
        return [(start, rest), (start + duration, active), (start + width, active), (start + width + duration, rest)]
    peak = (width + duration) / 2
    top = rest + (active - rest) * peak / duration
    return [(start, rest), (start + peak, top), (start + 2 * peak, rest)]


def waveform(points, vdd):
    """PWL points in ns and logic levels, from time zero."""
    first = [(0, points[0][1])] if points[0][0] > 0 else []
    return [(time, level * vdd) for time, level in first + points]


# STEP WINDOWS
# With the kit's OSDI models ngspice takes its largest step wherever it may, however sharp
# an edge. A run is therefore given the coarse step and a source of its own whose corners lie
# 2.5 fine steps apart across each window where an output may move. ngspice lands on every
# corner, restarts at a few hundredths of the gap and doubles from there, so inside a window
# its steps average 0.57 fine steps and the longest is 1.3. Outside the windows every input
# is at rest.

WINDOW_GAP_STEPS = 2.5
WINDOW_LEAD_NS = 0.1
CORNERS_PER_LINE = 12


def step_corners(windows, time_step):
    """Corner times in ns across each window (begin, end); where windows overlap, a corner
    closer than half a gap to the one before it is left out."""
    gap = WINDOW_GAP_STEPS * time_step
    corners = []
    for begin, end in windows:
        begin = max(begin, 0.0)
        if end > begin:
            corners += [begin + index * gap for index in range(int((end - begin) / gap) + 2)]
    kept = []
    for corner in sorted(corners):
        if not kept or corner - kept[-1] >= gap / 2:
            kept.append(corner)
    return kept


def step_source(windows, time_step):
    points = [f"{time:.6g}n 0" for time in [0.0] + [t for t in step_corners(windows, time_step) if t > 0]]
    lines = ["Vstep step 0 PWL(" + " ".join(points[:CORNERS_PER_LINE])]
    lines += ["+ " + " ".join(points[index:index + CORNERS_PER_LINE])
              for index in range(CORNERS_PER_LINE, len(points), CORNERS_PER_LINE)]
    lines[-1] += ")"
    return lines


def windows_after(moves, response):
    """A window over each input edge (start, duration) and the response time after it."""
    return [(start - WINDOW_LEAD_NS, start + duration + response) for start, duration in moves]


def inside(windows, begin, end):
    return any(low <= begin and end <= high for low, high in windows)


# DECKS
# A deck holds copies of the cell, each with its own supply, sources and loads, so
# several cases of one search step share a run and each copy's energy stays its own.

@dataclass
class Copy:
    name: str
    levels: dict
    waves: dict = field(default_factory=dict)
    load: float = 0.0


class Deck:
    def __init__(self, spec, corner, netlist, title):
        self.spec, self.corner, self.netlist, self.title = spec, corner, netlist, title
        self.copies, self.lines, self.measures, self.optional = [], [], [], []

    def net(self, copy, pin):
        return f"{node(pin)}_{copy.name}"

    def add(self, copy):
        self.copies.append(copy)

    def measure(self, name, text, optional=False):
        self.lines.append(f".meas tran {name} {text}")
        self.measures.append(name)
        if optional:
            self.optional.append(name)

    def text(self, stop, time_step, windows=()):
        spec, vdd = self.spec, self.corner.vdd
        lines = [header(self.title, self.corner, self.netlist), "Vvss vss 0 0"]
        for copy in self.copies:
            lines.append(f"Vvdd_{copy.name} vdd_{copy.name} 0 {vdd:g}")
            for pin in spec.inputs:
                source = pwl(waveform(copy.waves[pin], vdd)) if pin in copy.waves else f"{copy.levels[pin] * vdd:g}"
                lines.append(f"V{node(pin)}_{copy.name} {self.net(copy, pin)} 0 {source}")
            nets = " ".join(self.net(copy, pin) for pin in spec.ports)
            lines.append(f"X{copy.name} {nets} vdd_{copy.name} vss {spec.name}")
            lines += [f"C{node(pin)}_{copy.name} {self.net(copy, pin)} 0 {copy.load:g}p" for pin in spec.outputs]
        largest = time_step
        if windows and time_step < COARSEST_STEP_NS:
            lines += step_source(windows, time_step)
            largest = COARSEST_STEP_NS
        lines.append(f".tran {time_step:.4g}n {stop + TAIL_NS:.6g}n 0 {largest:.4g}n")
        return "\n".join(lines + self.lines + [".end", ""])

    def job(self, label, stop, time_step, windows=()):
        return (label, self.text(stop, time_step, windows), self.measures, self.optional)


def settle(spec, duration, load):
    """Time for an output to settle after an input ramp of the given duration starts."""
    return 2 * duration + SETTLE_NS + spec.settle_ns_per_pf * load


def levels_of(spec, state):
    """Each output's level for a stored state of the first state variable."""
    return {pin: state if spec.functions[pin] == spec.ff.state[0] else 1 - state for pin in spec.outputs}


def sense(level):
    return "rise" if level else "fall"


def crossing_measures(deck, copy, levels, start, stop):
    """The last crossing of each output in its expected direction, and its level at the end."""
    middle = TRIP_MIDDLE * deck.corner.vdd
    for pin, level in levels.items():
        net = deck.net(copy, pin)
        deck.measure(f"{copy.name}_{node(pin)}_at", f"when v({net})={middle:g} {sense(level)}=last "
                     f"from={start:.6g}n to={stop:.6g}n", optional=True)
        deck.measure(f"{copy.name}_{node(pin)}_end", f"find v({net}) at={stop:.6g}n")


def peak_measures(deck, copy, levels, start, stop):
    """Each output's furthest excursion from its expected level, and its level at the end."""
    for pin, level in levels.items():
        kind, net = "min" if level else "max", deck.net(copy, pin)
        deck.measure(f"{copy.name}_{node(pin)}_peak", f"{kind} v({net}) from={start:.6g}n to={stop:.6g}n")
        deck.measure(f"{copy.name}_{node(pin)}_end", f"find v({net}) at={stop:.6g}n")


def captured(values, copy, levels, reference_ns):
    """A copy's outputs as capture_passes reads them, with delays from the reference edge's 50% point."""
    found = {}
    for pin in levels:
        time = values[f"{copy}_{node(pin)}_at"]
        found[f"{node(pin)}_delay"] = None if time is None else time - reference_ns * 1e-9
        found[f"{node(pin)}_end"] = values[f"{copy}_{node(pin)}_end"]
    return found


def steady(values, copy, levels):
    """A copy's outputs as steady_passes reads them."""
    return {f"{node(pin)}_{kind}": values[f"{copy}_{node(pin)}_{kind}"] for pin in levels for kind in ("peak", "end")}


def relaxed_capture(values, copy, levels, reference_ns, what):
    found = captured(values, copy, levels, reference_ns)
    late = [pin for pin in levels if found[f"{node(pin)}_delay"] is None or found[f"{node(pin)}_delay"] <= 0]
    if late:
        raise CharError(f"{what}: the relaxed capture never moved {late[0]}")
    return found


def forced_state(spec):
    """The state that the asynchronous pin forces, 0 for a clear and 1 for a preset."""
    if not spec.ff.asynchronous:
        raise CharError(f"{spec.name}: a flip-flop without a clear or preset is not characterised yet")
    if spec.ff.next_state.strip() != spec.ff.data[0]:
        raise CharError(f"{spec.name}: next_state {spec.ff.next_state!r} is not a single data pin, "
                        "which is all that is characterised yet")
    return 0 if spec.ff.clear else 1


def start_up(spec):
    """The asynchronous pin's pulse that opens every run, as (pin, waveform)."""
    pin, active = spec.ff.asynchronous[0]
    return pin, edge(RESET_END_NS, RESET_EDGE_NS, active, 1 - active)


def label(spec, corner, *parts):
    return ".".join([spec.name, corner.name, *(f"{part:g}" if isinstance(part, float) else str(part) for part in parts)])


# CLOCK TO OUTPUT ARCS

def arc_deck(spec, corner, netlist, slew, load, time_step):
    """One run: the clock captures the opposite of the forced state, then the forced state,
    with data changed while the clock is low and settled long before each edge. Each
    window runs from one rising clock edge to the next and holds one capture, one clock
    fall and one data change, so the two windows differ only in their output edges.
    Every input edge is stepped finely, so the energy of each window is too."""
    vdd, clock, data = corner.vdd, spec.ff.clock, spec.ff.data[0]
    state = forced_state(spec)
    duration, data_duration = ramp(slew), ramp(spec.slews[0])
    high = duration + settle(spec, duration, load)
    first = START_NS
    change = first + high + duration + GAP_NS
    period = change + data_duration + RELAXED_NS - first
    second, stop = first + period, first + 2 * period

    deck = Deck(spec, corner, netlist, f"{spec.name} {clock} to outputs, slew {slew} ns, load {load} pF, {corner.name}")
    pin, reset = start_up(spec)
    waves = {clock: pulse(first, duration, high, 0, 1) + pulse(second, duration, high, 0, 1),
             data: edge(change, data_duration, 1 - state, state) + edge(change + period, data_duration, state, 1 - state),
             pin: reset}
    copy = Copy("arc", {}, waves, load)
    deck.add(copy)

    middle, low, top = TRIP_MIDDLE * vdd, TRIP_LOW * vdd, TRIP_HIGH * vdd
    clock_net = deck.net(copy, clock)
    windows = {"first": (first, second), "second": (second, stop)}
    captures = {"first": 1 - state, "second": state}
    for which, (begin, end) in windows.items():
        for out, level in levels_of(spec, captures[which]).items():
            net, direction = deck.net(copy, out), sense(level)
            start, finish = (low, top) if level else (top, low)
            after = f"td={begin:.6g}n"
            deck.measure(f"{which}_{node(out)}_delay", f"trig v({clock_net}) val={middle:g} rise=1 {after} "
                         f"targ v({net}) val={middle:g} {direction}=1 {after}")
            deck.measure(f"{which}_{node(out)}_slew", f"trig v({net}) val={start:g} {direction}=1 {after} "
                         f"targ v({net}) val={finish:g} {direction}=1 {after}")
        deck.measure(f"{which}_supply", f"integ i(vvdd_arc) from={begin:.6g}n to={end:.6g}n")
    deck.measure("clock_rise_charge", f"integ i(v{node(clock)}_arc) from={first:.6g}n to={first + high:.6g}n")
    deck.measure("clock_fall_charge", f"integ i(v{node(clock)}_arc) from={first + high:.6g}n to={change:.6g}n")

    moves = [(at, duration) for at in (first, first + high, second, second + high)]
    moves += [(change, data_duration), (change + period, data_duration)]
    fine = windows_after(moves, settle(spec, 0, load))
    edges = {"first": first + duration / 2, "second": second + duration / 2}
    job = deck.job(label(spec, corner, node(clock), slew, load), stop, time_step, fine)
    return job, {"windows": windows, "captures": captures, "fine": fine, "edges": edges}


def output_edges(values, prefix, pins):
    """The 20-80% transitions in ns that a run measured, as (pin, 50% time from the reference, transition)."""
    return [(pin, values[f"{prefix}_{node(pin)}_delay"] * 1e9, values[f"{prefix}_{node(pin)}_slew"] * 1e9)
            for pin in pins]


def edge_span(at, transition):
    """Where an output's 20% to 80% swing can lie around its 50% point: half the transition
    before it, as on a ramp, and a whole one after, longer than an RC edge's tail."""
    return at - transition / 2, at + transition


def check_windows(fine, reference, found, time_step, what):
    """Each measured output edge lies in a step window."""
    if time_step >= COARSEST_STEP_NS:
        return
    for pin, delay, transition in found:
        at = reference + delay
        if not inside(fine, *edge_span(at, transition)):
            raise CharError(f"{what}: {pin} switches at {at:.4g} ns, outside the step windows {fine}")


def energy(values, which, vdd, load, window, leakage_pw):
    """Internal energy of a window in J: supply charge less the CV2 of the load that one
    output charges and less the cell's mean leakage over the window."""
    begin, end = window
    return -values[f"{which}_supply"] * vdd - load * 1e-12 * vdd * vdd - leakage_pw * 1e-12 * (end - begin) * 1e-9


def mean_leakage(states):
    """Mean leakage of the states in pW; none where the leakage module gave no states."""
    return sum(item["power_pw"] for item in states) / len(states) if states else 0.0


def clock_arcs(spec, corner, netlist, runner, leakage_pw):
    """The 7 by 7 tables, a slew row at a time: the first row's step comes from its ramp and the
    outputs' RC, each later row's from the sharpest edge that the row before measured at the
    same load. Returns the tables, the clock's capacitance and every edge measured, by load."""
    vdd = corner.vdd
    shape = [[0.0] * len(spec.loads) for _ in spec.slews]
    kinds = ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")
    tables = {pin: {kind: [row[:] for row in shape] for kind in kinds} for pin in spec.outputs}
    measured = {load: [] for load in spec.loads}
    charges, previous = None, []

    for i, slew in enumerate(spec.slews):
        built = {}

        def build(j, time_step):
            job, built[j] = arc_deck(spec, corner, netlist, slew, spec.loads[j], time_step)
            return job

        def edges_of(values):
            return [found[2] for which in ("first", "second") for found in output_edges(values, which, spec.outputs)]

        first = [step(spec, ramp(slew), load) if i == 0 else edge_step(previous[j]) for j, load in enumerate(spec.loads)]
        results, taken = run_resolved(runner, build, first, edges_of, f"{spec.name} {spec.ff.clock} at {corner.name}, "
                                      f"slew {slew}")
        previous = []
        for j, values in enumerate(results):
            load, timing = spec.loads[j], built[j]
            what = f"{spec.name} {spec.ff.clock} to outputs at {corner.name}, slew {slew}, load {load}"
            for which, state in timing["captures"].items():
                levels = levels_of(spec, state)
                found = output_edges(values, which, levels)
                check_windows(timing["fine"], timing["edges"][which], found, taken[j], what)
                # Q and QN switch in one event, so each output carries an equal share of its energy.
                share = energy(values, which, vdd, load, timing["windows"][which], leakage_pw) / len(levels)
                for pin, delay, transition in found:
                    if delay <= 0 or transition <= 0:
                        raise CharError(f"{what}: non-positive delay or slew")
                    direction = sense(levels[pin])
                    tables[pin][f"cell_{direction}"][i][j] = delay
                    tables[pin][f"{direction}_transition"][i][j] = transition
                    tables[pin][f"{direction}_power"][i][j] = share * 1e12
            previous.append(edges_of(values))
            measured[load] += [(transition, delay) for which in ("first", "second")
                               for _, delay, transition in output_edges(values, which, spec.outputs)]
            if (i, j) == REFERENCE:
                charges = values

    capacitance = {"rise": abs(charges["clock_rise_charge"]) / vdd * 1e12,
                   "fall": abs(charges["clock_fall_charge"]) / vdd * 1e12}
    arcs = [{"related": spec.ff.clock, "pin": pin, "type": "rising_edge", "sense": "non_unate",
             "edges": ["rise", "fall"], **tables[pin]} for pin in spec.outputs]
    return arcs, capacitance, measured


def fine_step(measured, load):
    """The step of a run at a load: a tenth of the sharpest output edge measured there."""
    return edge_step([transition for transition, _ in measured[load]])


def response(measured, load):
    """Time after an input edge ends within which an output that moves with the relaxed timing,
    or up to the delay band later, has crossed and settled: the slowest delay measured at the
    load and its band, and two of the slowest transitions."""
    delay = max(delay for _, delay in measured[load])
    transition = max(transition for transition, _ in measured[load])
    return (1 + DELAY_BAND) * delay + 2 * transition + WINDOW_LEAD_NS


# ASYNCHRONOUS ARCS

SIDE_STATES = [(clock, data) for clock in (0, 1) for data in (0, 1)]


def side_name(clock, data):
    return f"c{clock}d{data}"


def async_deck(spec, corner, netlist, slew, load, time_step):
    """One copy for each clock and data level: the outputs hold the opposite of the forced
    state, then the asynchronous pin asserts with the given slew and later releases."""
    clock, data = spec.ff.clock, spec.ff.data[0]
    pin, active = spec.ff.asynchronous[0]
    state = forced_state(spec)
    duration, sharp = ramp(slew), ramp(spec.slews[0])
    held = sharp + settle(spec, sharp, load)
    change = START_NS + held + sharp + GAP_NS
    assert_at = change + sharp + RELAXED_NS
    release = assert_at + duration + settle(spec, duration, load)
    stop = release + duration + settle(spec, duration, load)

    deck = Deck(spec, corner, netlist, f"{spec.name} {pin} to outputs, slew {slew} ns, load {load} pF, {corner.name}")
    _, reset = start_up(spec)
    for clock_level, data_level in SIDE_STATES:
        clock_wave = pulse(START_NS, sharp, held, 0, 1) if not clock_level else edge(START_NS, sharp, 0, 1)
        data_wave = edge(change, sharp, 1 - state, data_level) if data_level != 1 - state else [(0, 1 - state)]
        waves = {clock: clock_wave, data: data_wave,
                 pin: reset + edge(assert_at, duration, 1 - active, active) + edge(release, duration, active, 1 - active)}
        deck.add(Copy(side_name(clock_level, data_level), {}, waves, load))

    vdd = corner.vdd
    middle, low, top = TRIP_MIDDLE * vdd, TRIP_LOW * vdd, TRIP_HIGH * vdd
    asserting = sense(active)
    after = f"td={assert_at:.6g}n"
    for copy in deck.copies:
        for out, level in levels_of(spec, state).items():
            net, direction = deck.net(copy, out), sense(level)
            start, finish = (low, top) if level else (top, low)
            deck.measure(f"{copy.name}_{node(out)}_delay", f"trig v({deck.net(copy, pin)}) val={middle:g} "
                         f"{asserting}=1 {after} targ v({net}) val={middle:g} {direction}=1 {after}")
            deck.measure(f"{copy.name}_{node(out)}_slew", f"trig v({net}) val={start:g} {direction}=1 {after} "
                         f"targ v({net}) val={finish:g} {direction}=1 {after}")
        deck.measure(f"{copy.name}_supply", f"integ i(vvdd_{copy.name}) from={assert_at:.6g}n to={release:.6g}n")
        deck.measure(f"{copy.name}_assert_charge",
                     f"integ i(v{node(pin)}_{copy.name}) from={assert_at:.6g}n to={release:.6g}n")
        deck.measure(f"{copy.name}_release_charge",
                     f"integ i(v{node(pin)}_{copy.name}) from={release:.6g}n to={stop:.6g}n")
    fine = windows_after([(assert_at, duration), (release, duration)], settle(spec, 0, load))
    job = deck.job(label(spec, corner, node(pin), slew, load), stop, time_step, fine)
    return job, {"window": (assert_at, release), "fine": fine, "edge": assert_at + duration / 2}


def async_arcs(spec, corner, netlist, runner, leakage_pw, measured):
    """3 by 3 tables of the asynchronous pin to each output, each entry from the slowest side
    state, a slew row at a time. The first row's step comes from the clock arcs' sharpest edge
    at the same load, each later row's from the row before."""
    vdd = corner.vdd
    pin, active = spec.ff.asynchronous[0]
    state = forced_state(spec)
    slews, loads = spec.async_slews, spec.async_loads
    sides = [side_name(*side) for side in SIDE_STATES]
    levels = levels_of(spec, state)
    tables = {out: {kind: [[0.0] * len(loads) for _ in slews]
                    for kind in (f"cell_{sense(level)}", f"{sense(level)}_transition", f"{sense(level)}_power")}
              for out, level in levels.items()}
    slowest = {out: [[""] * len(loads) for _ in slews] for out in levels}
    charges, previous = None, []

    def edges_of(values):
        return [values[f"{side}_{node(out)}_slew"] * 1e9 for side in sides for out in levels]

    for i, slew in enumerate(slews):
        built = {}

        def build(j, time_step):
            job, built[j] = async_deck(spec, corner, netlist, slew, loads[j], time_step)
            return job

        first = [fine_step(measured, load) if i == 0 else edge_step(previous[j]) for j, load in enumerate(loads)]
        results, taken = run_resolved(runner, build, first, edges_of, f"{spec.name} {pin} at {corner.name}, slew {slew}")
        previous = [edges_of(values) for values in results]
        for j, values in enumerate(results):
            timing = built[j]
            for out, level in levels.items():
                direction = sense(level)
                what = f"{spec.name} {pin} to {out} at {corner.name}, slew {slew}, load {loads[j]}"
                side, _ = worst({name: values[f"{name}_{node(out)}_delay"] for name in sides}, what)
                (_, delay, transition), = output_edges(values, side, [out])
                if delay <= 0 or transition <= 0:
                    raise CharError(f"{what}: non-positive delay or slew")
                check_windows(timing["fine"], timing["edge"], [(out, delay, transition)], taken[j], what)
                share = energy(values, side, vdd, loads[j], timing["window"], leakage_pw) / len(spec.outputs)
                tables[out][f"cell_{direction}"][i][j] = delay
                tables[out][f"{direction}_transition"][i][j] = transition
                tables[out][f"{direction}_power"][i][j] = share * 1e12
                slowest[out][i][j] = side
            if (i, j) == (1, 1):
                charges = values

    arcs = [{"related": pin, "pin": out, "type": "preset" if level else "clear",
             "sense": "positive_unate" if level == active else "negative_unate", "edges": [sense(level)],
             "slews": slews, "loads": loads, "side_states": slowest[out], **tables[out]}
            for out, level in levels.items()]
    capacitance = {}
    for edge_name, kind in ((sense(active), "assert"), (sense(1 - active), "release")):
        found = {side: abs(charges[f"{side}_{kind}_charge"]) / vdd * 1e12 for side in sides}
        capacitance[edge_name] = worst(found, f"{spec.name} {pin} capacitance")[1]
    return arcs, capacitance


# CONSTRAINTS
# Each search step is one run that holds a copy for every case still searching and a
# relaxed copy for each captured level, at the same slews and load.

DATA_CASES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
ASYNC_CASES = ("recovery", "removal")

# Recent histories of the removal copies, and their watch after the last input edge in
# responses of the clock arcs. Near the removal limit the slave can resolve two
# nanoseconds after the clock edge at the slow corner, long after the response.
DATA_AHEAD_NS = 0.5
ASSERT_AHEAD_NS = 1.0
REMOVAL_COPIES = ("removal_rest", "removal_data", "removal_assert")
WATCH_RESPONSES = 4


def relaxed_name(level):
    return f"relaxed{level}"


def data_captures(case):
    """The level that a data case captures: a setup case captures its new level, a hold case its old one."""
    kind, direction = case.split("_")
    new = 1 if direction == "rise" else 0
    return new if kind == "setup" else 1 - new


def data_deck(spec, corner, netlist, data_slew, clock_slew, load, values, stepping, relaxed=True):
    """The clock captures twice. Before the second edge each relaxed copy's data moves long
    before it, a setup case's data moves its value before the edge's 50% point and a hold
    case's data moves its value after it, away from the level that the edge must capture."""
    clock, data = spec.ff.clock, spec.ff.data[0]
    clock_duration, data_duration = ramp(clock_slew), ramp(data_slew)
    high = clock_duration + settle(spec, clock_duration, load)
    quiet = START_NS + high + clock_duration + GAP_NS
    relaxed_done = quiet + data_duration
    second = relaxed_done + RELAXED_NS
    for case, value in values.items():
        if case.startswith("setup"):
            second = max(second, quiet + value + (data_duration - clock_duration) / 2)
        else:
            second = max(second, relaxed_done + GAP_NS - value + (data_duration - clock_duration) / 2)
    middle = second + clock_duration / 2
    late = max([0.0] + [value if case.startswith("hold") else -value for case, value in values.items()])
    stop = middle + late + data_duration + settle(spec, clock_duration, load)

    deck = Deck(spec, corner, netlist, f"{spec.name} {data} setup and hold, data slew {data_slew} ns, "
                f"clock slew {clock_slew} ns, load {load} pF, {corner.name}")
    pin, reset = start_up(spec)
    clock_wave = pulse(START_NS, clock_duration, high, 0, 1) + edge(second, clock_duration, 0, 1)
    captures, moves = {}, [(second, clock_duration)]
    for level in (1, 0) if relaxed else ():
        data_wave = edge(quiet, data_duration, 1 - level, level)
        deck.add(Copy(relaxed_name(level), {}, {clock: clock_wave, data: data_wave, pin: reset}, load))
        captures[relaxed_name(level)] = level
    for case, value in values.items():
        level = data_captures(case)
        if case.startswith("setup"):
            data_wave = edge(middle - value - data_duration / 2, data_duration, 1 - level, level)
        else:
            data_wave = edge(quiet, data_duration, 1 - level, level) + \
                edge(middle + value - data_duration / 2, data_duration, level, 1 - level)
        moves.append((data_wave[-2][0], data_duration))
        deck.add(Copy(case, {}, {clock: clock_wave, data: data_wave, pin: reset}, load))
        captures[case] = level
    for copy in deck.copies:
        crossing_measures(deck, copy, levels_of(spec, captures[copy.name]), second, stop)
    for level in (1, 0) if relaxed else ():
        name = relaxed_name(level)
        deck.measure(f"{name}_charge", f"integ i(v{node(data)}_{name}) from={quiet:.6g}n "
                     f"to={relaxed_done + CHARGE_NS:.6g}n")
    time_step, reach, _ = stepping
    fine = windows_after(moves, reach)
    return deck.text(stop, time_step, fine), deck.measures, deck.optional, captures, middle, fine


def async_constraint_deck(spec, corner, netlist, pin_slew, clock_slew, load, values, stepping, relaxed=True):
    """The asynchronous pin holds the forced state and releases before one clock edge: long
    before it in the relaxed copy, the recovery case's value before its 50% point and the
    removal case's value after it. The data pin holds the other state.

    The removal case runs in three copies. One has rested since the start. The other two have a
    recent history that leaves the cell still settling at the clock edge. In one the data pin
    moves to the other state shortly before the edge. In the other that state is captured
    first and the asynchronous pin asserted again shortly before the edge. Each is watched
    until its outputs have settled, and the case passes where all three hold."""
    clock, data = spec.ff.clock, spec.ff.data[0]
    pin, active = spec.ff.asynchronous[0]
    state = forced_state(spec)
    clock_duration, pin_duration, sharp = ramp(clock_slew), ramp(pin_slew), ramp(spec.slews[0])
    high = sharp + settle(spec, sharp, load)
    second = START_NS + pin_duration + RELAXED_NS
    if "removal" in values:
        # The pin asserts again ahead of the start of the clock edge or of its own release,
        # whichever is first, so the outputs are back at the forced state when they are watched.
        released_at = values["removal"] - pin_duration / 2
        asserted = min(-clock_duration / 2, released_at) - ASSERT_AHEAD_NS - sharp / 2
        second = max(second, START_NS + high + sharp + GAP_NS - asserted - clock_duration / 2)
    for case, value in values.items():
        ahead = value if case == "recovery" else -value
        second = max(second, START_NS + ahead + (pin_duration - clock_duration) / 2)
    middle = second + clock_duration / 2
    late = max([0.0] + [value if case == "removal" else -value for case, value in values.items()])
    time_step, reach, _ = stepping
    watch = settle(spec, clock_duration, load)
    if "removal" in values:
        watch = max(watch, WATCH_RESPONSES * reach)
    stop = middle + late + pin_duration + watch

    deck = Deck(spec, corner, netlist, f"{spec.name} {pin} recovery and removal, {pin} slew {pin_slew} ns, "
                f"clock slew {clock_slew} ns, load {load} pF, {corner.name}")
    clock_wave = edge(second, clock_duration, 0, 1)
    releases = {relaxed_name(1 - state): START_NS} if relaxed else {}
    if "recovery" in values:
        releases["recovery"] = middle - values["recovery"] - pin_duration / 2
    for name, release in releases.items():
        deck.add(Copy(name, {data: 1 - state}, {clock: clock_wave, pin: edge(release, pin_duration, active, 1 - active)}, load))
    moves = [(second, clock_duration)] + [(release, pin_duration) for name, release in releases.items() if name == "recovery"]
    if "removal" in values:
        released = edge(middle + released_at, pin_duration, active, 1 - active)
        moved = middle - DATA_AHEAD_NS - sharp / 2
        _, reset = start_up(spec)
        deck.add(Copy("removal_rest", {data: 1 - state}, {clock: clock_wave, pin: released}, load))
        deck.add(Copy("removal_data", {}, {clock: clock_wave, data: edge(moved, sharp, state, 1 - state),
                                           pin: released}, load))
        deck.add(Copy("removal_assert", {data: 1 - state},
                      {clock: pulse(START_NS, sharp, high, 0, 1) + clock_wave,
                       pin: reset + edge(middle + asserted, sharp, 1 - active, active) + released}, load))
        moves += [(middle + released_at, pin_duration), (moved, sharp), (middle + asserted, sharp)]
    for copy in deck.copies:
        if copy.name in REMOVAL_COPIES:
            peak_measures(deck, copy, levels_of(spec, state), second, stop)
        else:
            crossing_measures(deck, copy, levels_of(spec, 1 - state), second, stop)
    captures = {copy.name: (state if copy.name in REMOVAL_COPIES else 1 - state) for copy in deck.copies}
    fine = windows_after(moves, reach)
    return deck.text(stop, time_step, fine), deck.measures, deck.optional, captures, middle, fine


def relaxed_captures(spec, values, captures, middle, what):
    """The relaxed copies of a run as capture_passes reads them, by captured level."""
    return {level: relaxed_capture(values, name, levels_of(spec, level), middle, what)
            for name, level in captures.items() if name == relaxed_name(level)}


def judge(spec, vdd, values, cases, captures, middle, relaxed):
    """Whether each searched case passes, against the relaxed capture of the level it captures."""
    passed = {}
    for case in cases:
        if case == "removal":
            held = []
            for copy in REMOVAL_COPIES:
                levels = levels_of(spec, captures[copy])
                held.append(steady_passes(steady(values, copy, levels), vdd, names(levels)))
            passed[case] = all(held)
        else:
            levels = levels_of(spec, captures[case])
            passed[case] = capture_passes(captured(values, case, levels, middle), relaxed[captures[case]],
                                          vdd, names(levels))
    return passed


def check_relaxed(relaxed, references, fine, stepping, what):
    """Each relaxed output edge, taken as the slowest transition at its load, lies in a step window:
    relaxed holds each copy's PIN_delay in s from its reference edge's 50% point in ns."""
    time_step, _, transition = stepping
    if time_step >= COARSEST_STEP_NS:
        return
    for copy, found in relaxed.items():
        for key, delay in found.items():
            if key.endswith("_delay"):
                at = references[copy] + delay * 1e9
                if not inside(fine, *edge_span(at, transition)):
                    raise CharError(f"{what}: {copy} {key[:-6]} crosses at {at:.4g} ns, outside the step windows {fine}")


def constraint_point(spec, corner, netlist, runner, builder, cases, slews, seeds, tag, bracket_ns, stepping):
    """Searches every case at one table point side by side, the relaxed copies in the first
    run only. seeds None starts from the wide bracket and ignores bracket_ns, and seeds otherwise
    sit in the middle of a bracket of bracket_ns. Returns the results and the relaxed captures."""
    constrained_slew, clock_slew = slews
    load = spec.loads[0]
    searches = {}
    for case in cases:
        if seeds is None:
            low, high, seeded = FIRST_LOW_NS, FIRST_LOW_NS + FIRST_BRACKET_NS, False
        else:
            half = bracket_ns / 2
            low, high, seeded = seeds[case] - half, seeds[case] + half, True
        what = f"{spec.name} {case} at {corner.name}, slews {constrained_slew} and {clock_slew} ns"
        searches[case] = least_passing(low, high, seeded, what=what)
    relaxed, count = {}, [0]

    def run(values):
        first = not relaxed
        count[0] += 1
        text, measures, optional, captures, middle, fine = builder(spec, corner, netlist, constrained_slew, clock_slew,
                                                                    load, values, stepping, relaxed=first)
        name = label(spec, corner, tag, constrained_slew, clock_slew, count[0])
        (measured,) = runner.run([(name, text, measures, optional)])
        if first:
            found = relaxed_captures(spec, measured, captures, middle, name)
            check_relaxed({relaxed_name(level): capture for level, capture in found.items()},
                          {relaxed_name(level): middle for level in found}, fine, stepping, name)
            relaxed.update(found)
            relaxed["charges"] = {key: value for key, value in measured.items() if key.endswith("_charge")}
        return judge(spec, corner.vdd, measured, list(values), captures, middle, relaxed)

    return together(searches, run), relaxed


def seed_points(i, j):
    """The points whose results seed point (i, j), the first point having none."""
    if (i, j) == (0, 0):
        return []
    if i == 0:
        return [(0, j - 1)]
    if j == 0:
        return [(i - 1, 0)]
    return [(i, j - 1), (i - 1, j), (i - 1, j - 1)]


def seeds_of(found, i, j, cases, reference=None):
    """The seed of a table point. Inside the table it is the neighbour before it in the row
    moved by the step that the row above took between the same columns. Along the first row
    or column it is the neighbour's result, moved by the step that the reference corner's
    table took there where one is given."""
    points = seed_points(i, j)
    if len(points) == 1:
        (before,) = points
        if reference is None:
            return found[before]
        return {case: found[before][case] + reference[(i, j)][case] - reference[before][case] for case in cases}
    before, above, corner = (found[point] for point in points)
    return {case: before[case] + above[case] - corner[case] for case in cases}


def constraint_table(spec, corner, netlist, runner, builder, cases, tag, stepping, reference=None):
    """3 by 3 tables by constrained slew (rows) and clock slew (columns). The first point
    starts wide and every later one from its seed, as soon as the points it needs are done.
    reference holds another corner's results by point, which shape the seeds of the first
    row and column. Returns the tables and the relaxed captures of every point."""
    slews = spec.constraint_slews
    slews_ps = [round(slew * 1000) for slew in slews]
    points = [(i, j) for i in range(len(slews)) for j in range(len(slews))]
    found, relaxed, futures = {}, {}, {}

    def point(i, j):
        for needed in seed_points(i, j):
            futures[needed].result()
        if (i, j) == (0, 0):
            seeds, bracket = None, None
        else:
            seeds = seeds_of(found, i, j, cases, reference)
            bracket = plan.seeded_bracket_ps(slews_ps, i, j, shaped=reference is not None) / 1000
        found[(i, j)], relaxed[(i, j)] = constraint_point(spec, corner, netlist, runner, builder, cases,
                                                          (slews[i], slews[j]), seeds, tag, bracket, stepping)

    # Points are submitted in row order, so every point a seed needs is submitted before it.
    with ThreadPoolExecutor(len(points)) as pool:
        for i, j in points:
            futures[(i, j)] = pool.submit(point, i, j)
        for future in futures.values():
            future.result()
    tables = {case: [[found[(i, j)][case] for j in range(len(slews))] for i in range(len(slews))] for case in cases}
    return tables, relaxed


def by_point(tables):
    """Tables of each case, as {case: rows}, turned into results by point, {(i, j): {case: value}}."""
    return {(i, j): {case: rows[i][j] for case, rows in tables.items()}
            for i in range(len(next(iter(tables.values())))) for j in range(len(next(iter(tables.values()))[0]))}


def names(levels):
    return {node(pin): level for pin, level in levels.items()}


# MINIMUM PULSE WIDTHS
# Each width is one search whose cases run side by side: both captured levels for a clock
# phase, and both clock levels for the asynchronous pin.

def widths_of(spec):
    """(pin, level) of every pulse width: the clock high and low, each asynchronous pin at its active level."""
    return [(spec.ff.clock, "high"), (spec.ff.clock, "low")] + \
        [(pin, "high" if active else "low") for pin, active in spec.ff.asynchronous]


def width_slew(spec):
    return spec.slews[0]


def width_cases(spec, pin):
    """A clock width's cases are named by the level they capture, an asynchronous width's by the clock level."""
    kind = "capture" if pin == spec.ff.clock else "clock"
    return [f"{kind}{value}" for value in (0, 1)]


def width_deck(spec, corner, netlist, pin, level, values, stepping, relaxed=True):
    """Each case takes a pulse of the width given, and each relaxed copy the same pulse held
    long. A clock case captures new data at the pulse's rising edge; an asynchronous case
    forces the state from its first edge. Returns the deck parts, each copy's captured
    level and the 50% point of the edge that its delay runs from."""
    clock, data = spec.ff.clock, spec.ff.data[0]
    async_pin, active = spec.ff.asynchronous[0]
    state = forced_state(spec)
    load = spec.loads[0]
    duration = ramp(width_slew(spec))
    high = duration + settle(spec, duration, load)
    long = RELAXED_NS + duration
    widths = {**values, **({f"relaxed_{case}": long for case in width_cases(spec, pin)} if relaxed else {})}
    _, reset = start_up(spec)
    deck = Deck(spec, corner, netlist, f"{spec.name} {pin} {level} pulse width, {corner.name}")
    captures, references, starts = {}, {}, {}

    if pin == clock:
        change = START_NS + high + duration + GAP_NS
        for case, width in widths.items():
            capture = int(case[-1])
            # A high pulse follows data changed while the clock is low, a low pulse data
            # changed while it is high, so only the low pulse opens the master to it.
            if level == "high":
                data_wave = edge(change, duration, 1 - capture, capture)
                begin = change + duration + RELAXED_NS
                clock_wave = pulse(START_NS, duration, high, 0, 1) + pulse(begin, duration, width, 0, 1)
                references[case] = begin + duration / 2
            else:
                data_wave = edge(START_NS + high, duration, 1 - capture, capture)
                begin = START_NS + high + duration + GAP_NS
                clock_wave = edge(START_NS, duration, 0, 1) + pulse(begin, duration, width, 1, 0)
                references[case] = begin + width + duration / 2
            deck.add(Copy(case, {}, {clock: clock_wave, data: data_wave, async_pin: reset}, load))
            captures[case], starts[case] = capture, begin
    else:
        begin = START_NS + high + duration + GAP_NS + RELAXED_NS
        for case, width in widths.items():
            clock_level = int(case[-1])
            clock_wave = pulse(START_NS, duration, high, 0, 1) if not clock_level else edge(START_NS, duration, 0, 1)
            pin_wave = reset + pulse(begin, duration, width, 1 - active, active)
            deck.add(Copy(case, {data: 1 - state}, {clock: clock_wave, pin: pin_wave}, load))
            captures[case], starts[case], references[case] = state, begin, begin + duration / 2

    stop = max(starts[case] + width for case, width in widths.items()) + 2 * duration + settle(spec, duration, load)
    for copy in deck.copies:
        crossing_measures(deck, copy, levels_of(spec, captures[copy.name]), starts[copy.name], stop)
    time_step, reach, _ = stepping
    moves = [(at, duration) for case, width in widths.items() for at in (starts[case], starts[case] + width)]
    fine = windows_after(moves, reach)
    return deck.text(stop, time_step, fine), deck.measures, deck.optional, captures, references, fine


def pulse_width(spec, corner, netlist, runner, pin, level, stepping):
    """The least width at which every case passes, as the worst of the cases' searches."""
    cases = width_cases(spec, pin)
    searches = {case: least_passing(0.0, WIDTH_BRACKET_NS, what=f"{spec.name} {pin} {level} width {case} at {corner.name}")
                for case in cases}
    relaxed, count = {}, [0]

    def run(values):
        first = not relaxed
        count[0] += 1
        text, measures, optional, captures, references, fine = width_deck(spec, corner, netlist, pin, level, values,
                                                                          stepping, first)
        name = label(spec, corner, f"{node(pin)}_{level}", count[0])
        (measured,) = runner.run([(name, text, measures, optional)])
        if first:
            for case in cases:
                own = f"relaxed_{case}"
                relaxed[case] = relaxed_capture(measured, own, levels_of(spec, captures[own]), references[own], name)
            check_relaxed({f"relaxed_{case}": relaxed[case] for case in cases}, references, fine, stepping, name)
        passed = {}
        for case in values:
            levels = levels_of(spec, captures[case])
            passed[case] = capture_passes(captured(measured, case, levels, references[case]), relaxed[case],
                                          corner.vdd, names(levels))
        return passed

    found = together(searches, run)
    case, width = worst(found, f"{spec.name} {pin} {level} width")
    return {"pin": pin, "level": level, "ns": width, "by_case": found, "worst_case": case}


# THE WHOLE CELL

def leakage(spec, corner, netlist, runner):
    """Leakage states from the leakage module, called as the combinational characterisation
    calls it. Where it refuses the cell, its reason is kept in their place."""
    try:
        return leakages.measure(spec, netlist, corner.vdd,
                                lambda title: header(f"{title}, {corner.name}", corner, netlist),
                                runner, f"{spec.name}.{corner.name}"), None
    except CharError as error:
        return [], str(error)


def characterise(spec, corner, netlist, runner, reference=None):
    """reference is the result of another corner of the cell, whose constraint tables shape the
    seeds of this one's."""
    if spec.ff is None:
        raise CharError(f"{spec.name}: no [ff] table")
    forced_state(spec)
    vdd = corner.vdd
    async_pin = spec.ff.asynchronous[0][0]
    data = spec.ff.data[0]

    states, refusal = leakage(spec, corner, netlist, runner)
    leakage_pw = mean_leakage(states)
    # Every later run takes its step from the edges that the clock arcs measured.
    clock_tables, clock_capacitance, measured = clock_arcs(spec, corner, netlist, runner, leakage_pw)
    load = spec.loads[0]
    stepping = (fine_step(measured, load), response(measured, load), max(transition for transition, _ in measured[load]))
    shapes = {tag: by_point(tables) for tag, tables in reference["searches"].items()} if reference else {}
    with ThreadPoolExecutor(3 + len(widths_of(spec))) as pool:
        resetting = pool.submit(async_arcs, spec, corner, netlist, runner, leakage_pw, measured)
        setups = pool.submit(constraint_table, spec, corner, netlist, runner, data_deck, DATA_CASES, node(data),
                             stepping, shapes.get(node(data)))
        recoveries = pool.submit(constraint_table, spec, corner, netlist, runner, async_constraint_deck,
                                 ASYNC_CASES, node(async_pin), stepping, shapes.get(node(async_pin)))
        widths = [pool.submit(pulse_width, spec, corner, netlist, runner, pin, level, stepping)
                  for pin, level in widths_of(spec)]
        async_tables, async_capacitance = resetting.result()
        data_tables, data_relaxed = setups.result()
        async_constraints, async_relaxed = recoveries.result()
        width_results = [future.result() for future in widths]

    charges = data_relaxed[(1, 1)]["charges"]
    capacitance = {spec.ff.clock: clock_capacitance, async_pin: async_capacitance,
                   data: {"rise": abs(charges["relaxed1_charge"]) / vdd * 1e12,
                          "fall": abs(charges["relaxed0_charge"]) / vdd * 1e12}}
    slews = spec.constraint_slews
    constraints = [
        {"pin": data, "related": spec.ff.clock, "type": "setup_rising", "slews": slews,
         "rise_constraint": data_tables["setup_rise"], "fall_constraint": data_tables["setup_fall"]},
        {"pin": data, "related": spec.ff.clock, "type": "hold_rising", "slews": slews,
         "rise_constraint": data_tables["hold_rise"], "fall_constraint": data_tables["hold_fall"]},
    ]
    release = f"{sense(1 - spec.ff.asynchronous[0][1])}_constraint"
    constraints += [
        {"pin": async_pin, "related": spec.ff.clock, "type": "recovery_rising", "slews": slews,
         release: async_constraints["recovery"]},
        {"pin": async_pin, "related": spec.ff.clock, "type": "removal_rising", "slews": slews,
         release: async_constraints["removal"]},
    ]
    relaxed = {f"{tag}.{i}{j}": {f"{level}_{key}": value for level, found in point.items() if level != "charges"
                                 for key, value in found.items()}
               for tag, table in ((node(data), data_relaxed), (node(async_pin), async_relaxed))
               for (i, j), point in table.items()}
    return {"cell": spec.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "process": corner.process,
            "netlist": str(netlist), "slews": spec.slews, "loads": spec.loads,
            "leakage": states, "leakage_refused": refusal, "energy_leakage_pw": leakage_pw,
            "arcs": clock_tables + async_tables, "constraints": constraints, "widths": width_results,
            "width_slew": width_slew(spec), "constraint_load": spec.loads[0], "relaxed_delays_s": relaxed,
            "capacitance": capacitance, "search_step_ns": stepping[0],
            "searches": {node(data): data_tables, node(async_pin): async_constraints}}
