from concurrent.futures import ThreadPoolExecutor

from jedom.char import plan
from jedom.char.combinational import REFERENCE, drivers, edge_step, instance, node, pwl, ramp, supplies
from jedom.char.sequential import least_passing
from jedom.char.spice import TRIP_MIDDLE, CharError, header

# Shares of VDD and of the relaxed delay within which an output counts as correct
RAIL_BAND = 0.1
DELAY_BAND = 0.1
SETTLED_SHARE = 0.1

RESOLUTION_NS = plan.RESOLUTION_PS / 1000
EVALUATION_NS = 1.0
LONG_PRECHARGE_NS = 2.0

# Runs end a little after their last measurement, which a rounded stop time would miss.
TAIL_NS = 0.01


def data_pins(spec):
    return spec.input_rule.get("pins") or [pin for pin in spec.inputs if pin != spec.clock.pin]


def conditions(spec):
    """Slew and load of the width search: the reference point of the tables."""
    return spec.slews[REFERENCE[0]], spec.loads[REFERENCE[1]]


def setup_conditions(spec):
    """Clock slew, data slews and load of the setup searches.

    A sharp clock starts the evaluation soonest and the lightest load shows an output
    glitch most. A slow data edge leaves its input partly high longest, but a sharp
    one can need the longer setup, so both ends of the slew range are searched.
    """
    return spec.slews[0], (spec.slews[0], spec.slews[-1]), spec.loads[0]


def probe(spec, kind, suffix=""):
    return f"v(xdut{suffix}.{spec.nodes[kind]})"


def copy_instance(spec, suffix, shared):
    """The DUT instance line with its own nets renamed, for one of several copies in a deck."""
    words = instance(spec).split()
    nets = [net if net in ("vdd", "vss", *shared) else f"{net}{suffix}" for net in words[1:-1]]
    return " ".join([f"Xdut{suffix}", *nets, words[-1]])


# PRECHARGE WIDTH

def width_deck(spec, corner, netlist, width, time_step):
    """One evaluation with every data input high, a clock low phase of the given width
    (between its 50% crossings), then a second evaluation.

    Copy 1 drops its first data input at the clock fall, its hold of 0 ns, so its
    nodes must be precharged when the clock rises again and its output must settle at
    0; copy 2 keeps every input high, so its second evaluation must rise as late as
    its first, which follows a long precharge.
    """
    vdd, slew, load = corner.vdd, *conditions(spec)
    edge = ramp(slew)
    clock, falling = spec.clock.pin, data_pins(spec)[0]
    rise = 0.2
    fall = rise + edge + EVALUATION_NS + spec.settle_ns_per_pf * load
    again = fall + width
    stop = again + edge + EVALUATION_NS
    middle = TRIP_MIDDLE * vdd

    lines = [header(f"{spec.name} clock low for {width:.4g} ns, {corner.name}", corner, netlist)]
    lines += supplies(corner)
    lines.append(f"Vclk {node(clock)} 0 {pwl([(0, 0), (rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0), (again, 0), (again + edge, vdd)])}")
    for suffix in ("1", "2"):
        for pin in spec.inputs:
            if pin == clock:
                continue
            if pin == falling and suffix == "1":
                lines.append(f"V{node(pin)}{suffix} {node(pin)}{suffix} 0 {pwl([(0, vdd), (fall, vdd), (fall + edge, 0)])}")
            else:
                lines.append(f"V{node(pin)}{suffix} {node(pin)}{suffix} 0 {vdd:g}")
        lines.append(copy_instance(spec, suffix, [node(clock)]))
        lines.append(f"Cload{suffix} {node(spec.outputs[0])}{suffix} 0 {load:g}p")
    lines.append(f".tran {time_step:.4g}n {stop + TAIL_NS:.6g}n 0 {time_step:.4g}n")

    out = node(spec.outputs[0])
    crossing = again + edge / 2
    lines += [
        f".meas tran relaxed trig v({node(clock)}) val={middle:g} rise=1 targ v({out}2) val={middle:g} rise=1",
        f".meas tran delayed trig v({node(clock)}) val={middle:g} rise=2 targ v({out}2) val={middle:g} rise=2",
        f".meas tran inner find {probe(spec, 'inner', '1')} at={crossing:.6g}n",
        f".meas tran dynamic find {probe(spec, 'dynamic', '1')} at={crossing:.6g}n",
        f".meas tran settled find v({out}1) at={stop:.6g}n",
        ".end", "",
    ]
    return "\n".join(lines), ["relaxed", "delayed", "inner", "dynamic", "settled"], ["delayed"]


def width_passes(values, vdd):
    """Correct next evaluation: both nodes precharged within the noise budget when the
    clock rises, the dropped input's output settled at 0, and the held copy's delay
    within its band of the delay after a long precharge."""
    relaxed, delayed = values["relaxed"], values["delayed"]
    if delayed is None or abs(delayed - relaxed) > DELAY_BAND * relaxed:
        return False
    precharged = min(values["inner"], values["dynamic"]) >= (1 - RAIL_BAND) * vdd
    return precharged and values["settled"] <= RAIL_BAND * vdd


# INPUT RULE SETUP

def setup_deck(spec, corner, netlist, setup, data_slew, time_step):
    """An evaluation with every data input high, a long precharge, and the first data
    input falling with its 50% point the given time before the clock's next 50% rise. The
    run goes on until the clock and the data edge have both ended and the cell has settled."""
    vdd = corner.vdd
    clock_slew, _, load = setup_conditions(spec)
    clock_edge, data_edge = ramp(clock_slew), ramp(data_slew)
    clock, falling = spec.clock.pin, data_pins(spec)[0]
    rise = 0.2
    fall = rise + clock_edge + EVALUATION_NS + spec.settle_ns_per_pf * load
    again = max(fall + LONG_PRECHARGE_NS, fall + clock_edge + setup + data_edge)
    drop = again + clock_edge / 2 - setup - data_edge / 2
    stop = max(again + clock_edge, drop + data_edge) + EVALUATION_NS

    lines = [header(f"{spec.name} {falling} falls {setup:.4g} ns before {clock} rises, {corner.name}", corner, netlist)]
    lines += supplies(corner)
    waveforms = {clock: [(0, 0), (rise, 0), (rise + clock_edge, vdd), (fall, vdd), (fall + clock_edge, 0),
                         (again, 0), (again + clock_edge, vdd)],
                 falling: [(0, vdd), (drop, vdd), (drop + data_edge, 0)]}
    lines += drivers(spec, waveforms, {pin: vdd for pin in spec.inputs})
    lines.append(instance(spec))
    lines.append(f"Cload {node(spec.outputs[0])} 0 {load:g}p")
    lines.append(f".tran {time_step:.4g}n {stop + TAIL_NS:.6g}n 0 {time_step:.4g}n")
    lines += [f".meas tran stale max v({node(spec.outputs[0])}) from={again:.6g}n to={stop:.6g}n",
              f".meas tran dynamic min {probe(spec, 'dynamic')} from={again:.6g}n to={stop:.6g}n",
              f".meas tran stale_end find v({node(spec.outputs[0])}) at={stop:.6g}n",
              f".meas tran dynamic_end find {probe(spec, 'dynamic')} at={stop:.6g}n", ".end", ""]
    return "\n".join(lines), ["stale", "dynamic", "stale_end", "dynamic_end"]


def setup_passes(values, vdd):
    """The output stays at 0 and the dynamic node within its noise budget, and both have
    settled back within a tenth of their bands by the end."""
    settled = SETTLED_SHARE * RAIL_BAND * vdd
    return (values["stale"] <= RAIL_BAND * vdd and values["dynamic"] >= (1 - RAIL_BAND) * vdd
            and values["stale_end"] <= settled and values["dynamic_end"] >= vdd - settled)


# SEARCH

def bisect(passes, low, high, resolution=RESOLUTION_NS, what="search"):
    """Least passing value between a failing low end and a passing high end, to resolution,
    by the flip-flop's search; an end on the wrong side stops it."""
    search = least_passing(low, high, resolution=resolution, what=what)
    value = next(search)
    while True:
        try:
            value = search.send(passes(value))
        except StopIteration as done:
            return done.value


def output_step(spec, arcs, load):
    """A tenth of the sharpest output edge that the arc tables measured at a load."""
    j = spec.loads.index(load)
    edges = [row[j] for arc in arcs for kind in ("rise_transition", "fall_transition") if kind in arc
             for row in arc[kind]]
    if not edges:
        raise CharError(f"{spec.name}: no output edge measured at {load} pF")
    return edge_step(edges)


def precharge_width(spec, corner, netlist, runner, time_step):
    edge = ramp(conditions(spec)[0])
    count = [0]

    def passes(width):
        count[0] += 1
        deck, measures, optional = width_deck(spec, corner, netlist, width, time_step)
        (values,) = runner.run([(f"{spec.name}.{corner.name}.width{count[0]}", deck, measures, optional)])
        return width_passes(values, corner.vdd)

    # A low phase shorter than one ramp never reaches the rail, so the bracket starts there.
    return bisect(passes, edge, edge + plan.WIDTH_BRACKET_PS / 1000, what=f"{spec.name} precharge width at {corner.name}")


def input_setup(spec, corner, netlist, runner, data_slew, time_step):
    count = [0]

    def passes(setup):
        count[0] += 1
        deck, measures = setup_deck(spec, corner, netlist, setup, data_slew, time_step)
        (values,) = runner.run([(f"{spec.name}.{corner.name}.setup{data_slew:g}.{count[0]}", deck, measures)])
        return setup_passes(values, corner.vdd)

    half = plan.SETUP_BRACKET_PS / 2000
    return bisect(passes, -half, half, what=f"{spec.name} input setup with {data_slew} ns data slew at {corner.name}")


def characterise(spec, corner, netlist, runner, arcs):
    """Minimum pulse widths of the clock and the setup of the input rule, each at a tenth of
    the sharpest output edge that the arcs measured at its load."""
    if spec.clock is None:
        raise CharError(f"{spec.name}: no precharge clock")
    for pin, level in spec.widths:
        if pin != spec.clock.pin or level != ("low" if spec.clock.precharge == 0 else "high"):
            raise CharError(f"{spec.name}: only the precharge phase of {spec.clock.pin} is characterised, not {pin} {level}")
    data_slews = setup_conditions(spec)[1] if spec.input_rule else ()
    with ThreadPoolExecutor(len(spec.widths) + len(data_slews)) as pool:
        width_step = output_step(spec, arcs, conditions(spec)[1])
        setup_step = output_step(spec, arcs, setup_conditions(spec)[2])
        widths = [pool.submit(precharge_width, spec, corner, netlist, runner, width_step) for _ in spec.widths]
        setups = [pool.submit(input_setup, spec, corner, netlist, runner, slew, setup_step) for slew in data_slews]
        result = {"widths": [{"pin": pin, "level": level, "ns": future.result()}
                             for (pin, level), future in zip(spec.widths, widths)]}
        if setups:
            found = {slew: future.result() for slew, future in zip(data_slews, setups)}
            result["input_rule"] = {"pins": data_pins(spec), "setup_ns": max(found.values()),
                                    "setup_by_data_slew_ns": {f"{slew:g}": value for slew, value in found.items()},
                                    "hold_ns": float(spec.input_rule.get("hold_ns", 0.0))}
    return result
