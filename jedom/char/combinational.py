from jedom.char import cell as cells
from jedom.char import leakage as leakages
from jedom.char.spice import TRIP_HIGH, TRIP_LOW, TRIP_MIDDLE, CharError, header

START_NS = 0.2
REFERENCE = (3, 3)

# A data edge of a dynamic cell waits this long after the clock enters evaluation.
EVALUATION_WAIT_NS = 0.5


def ramp(slew):
    """Full swing of a straight ramp whose slew between the trip points is the given one."""
    return slew / (TRIP_HIGH - TRIP_LOW)


def node(pin):
    return pin.lower()


def instance(spec):
    return f"Xdut {' '.join(node(p) for p in spec.ports)} vdd vss {spec.name}"


def supplies(corner):
    return [f"Vvdd vdd 0 {corner.vdd:g}", "Vvss vss 0 0"]


# A run resolves each output edge in ten steps. A run whose own edges took fewer than eight
# is repeated once at a tenth of the sharpest of them.
EDGE_STEPS = 10
GUARD_STEPS = 8
FINEST_STEP_NS = 0.00025
COARSEST_STEP_NS = 0.02


def bounded(time_step):
    return min(max(time_step, FINEST_STEP_NS), COARSEST_STEP_NS)


def step(spec, edge, load):
    """Largest time step of a run that has measured nothing yet: a tenth of the faster of the
    input ramp and the output's own RC."""
    return bounded(min(edge, spec.drive_kohm * (load + 0.002)) / EDGE_STEPS)


def edge_step(edges):
    """A tenth of the sharpest of measured output edges, in ns."""
    return bounded(min(edges) / EDGE_STEPS)


def resolved(edges, time_step):
    return all(edge >= GUARD_STEPS * time_step for edge in edges)


def run_resolved(runner, build, steps, edges_of, what):
    """Runs jobs at their steps and repeats once, at a tenth of its sharpest edge, each run
    whose edges the step did not resolve. build(index, step) gives a job, edges_of(values)
    its output edges in ns. Returns the values and the steps that they were taken at."""
    steps = list(steps)
    results = runner.run(build(index, time_step) for index, time_step in enumerate(steps))
    again = [index for index, values in enumerate(results) if not resolved(edges_of(values), steps[index])]
    for index in again:
        steps[index] = edge_step(edges_of(results[index]))
    for index, values in zip(again, runner.run(build(index, steps[index]) for index in again)):
        if not resolved(edges_of(values), steps[index]):
            raise CharError(f"{what}: an output edge of {min(edges_of(values)) * 1e3:.3g} ps is still "
                            f"under {GUARD_STEPS} steps of {steps[index] * 1e3:.3g} ps")
        results[index] = values
    return results, steps


def pwl(points):
    """PWL source text from (time in ns, voltage) pairs; a repeat of the previous point is dropped."""
    kept = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    return "PWL(" + " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in kept) + ")"


def drivers(spec, waveforms, levels):
    """A source on every input: a PWL where a waveform is given, else a constant level in volts."""
    return [f"V{node(pin)} {node(pin)} 0 {pwl(waveforms[pin]) if pin in waveforms else f'{levels[pin]:g}'}"
            for pin in spec.inputs]


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def arc_deck(spec, arc, side, corner, netlist, slew, load, time_step):
    """One run: the related pin rises and then falls, the output answers each edge.

    A data pin of a dynamic cell moves only as its function allows: the clock leaves
    precharge before the rise and returns to it before the fall, so the fall moves
    nothing at the output and only its input charge is measured.
    """
    vdd = corner.vdd
    edge = ramp(slew)
    settle = 2 * edge + 1.0 + spec.settle_ns_per_pf * load
    outward = "rise" if arc.sense == "positive_unate" else "fall"
    data = spec.clock is not None and arc.related != spec.clock.pin
    if data and spec.clock.precharge != 0:
        raise CharError(f"{spec.name}: a clock that precharges high is not characterised yet")

    if data:
        evaluate = START_NS
        first = evaluate + edge + EVALUATION_WAIT_NS
        second = first + edge + settle
        fall = second + edge + settle
        stop = fall + edge + EVALUATION_WAIT_NS
    else:
        first = START_NS
        second = fall = first + edge + settle
        stop = second + edge + settle

    lines = [header(f"{spec.name} {arc.related} to {arc.pin}, slew {slew} ns, load {load} pF, {corner.name}",
                    corner, netlist)]
    lines += supplies(corner)
    waveforms = {arc.related: [(0, 0), (first, 0), (first + edge, vdd), (fall, vdd), (fall + edge, 0)]}
    if data:
        waveforms[spec.clock.pin] = [(0, 0), (evaluate, 0), (evaluate + edge, vdd), (second, vdd), (second + edge, 0)]
    lines += drivers(spec, waveforms, {pin: vdd * level for pin, level in side.items()})
    lines.append(instance(spec))
    lines.append(f"Cload {node(arc.pin)} 0 {load:g}p")
    lines.append(f".tran {time_step:.4g}n {stop:.6g}n 0 {time_step:.4g}n")

    related, out = node(arc.related), node(arc.pin)
    middle = TRIP_MIDDLE * vdd
    low, high = TRIP_LOW * vdd, TRIP_HIGH * vdd
    answered = [("first", "rise", outward)]
    if not data:
        answered.append(("second", "fall", opposite(outward)))
    measures = []
    for which, cause, sense in answered:
        if sense not in arc.edges:
            continue
        start, end = (low, high) if sense == "rise" else (high, low)
        lines += [
            f".meas tran delay_{which} trig v({related}) val={middle:g} {cause}=1 targ v({out}) val={middle:g} {sense}=1",
            f".meas tran slew_{which} trig v({out}) val={start:g} {sense}=1 targ v({out}) val={end:g} {sense}=1",
        ]
        measures += [f"delay_{which}", f"slew_{which}"]
    lines += [
        f".meas tran supply_first integ i(vvdd) from={first:.6g}n to={second:.6g}n",
        f".meas tran supply_second integ i(vvdd) from={second:.6g}n to={stop:.6g}n",
        f".meas tran input_first integ i(v{related}) from={first:.6g}n to={second:.6g}n",
        f".meas tran input_second integ i(v{related}) from={fall:.6g}n to={stop:.6g}n",
        ".end",
        "",
    ]
    measures += ["supply_first", "supply_second", "input_first", "input_second"]
    edges = [(which, sense) for which, _, sense in answered if sense in arc.edges]
    timing = {"windows": {"first": (first, second), "second": (second, stop)}, "edges": edges,
              "settled": {"first": {**side, arc.related: 1}, "second": {**side, arc.related: 0}}}
    return "\n".join(lines), measures, timing


def table_runs(spec, arc, side, corner, netlist, runner):
    """Every point of an arc's table, a slew row at a time. The first row's step comes from its
    ramp and the output's RC. Each later row's comes from the sharpest edge that the row before
    it measured at the same load, since a slower input sharpens no output much."""
    points, results, timings, edges = [], [], [], {}

    def edges_of(values):
        return [values[f"slew_{which}"] * 1e9 for which in ("first", "second") if values.get(f"slew_{which}")]

    for i, slew in enumerate(spec.slews):
        row = [(i, j) for j in range(len(spec.loads))]
        built = {}

        def build(index, time_step):
            j = row[index][1]
            deck, measures, built[index] = arc_deck(spec, arc, side, corner, netlist, slew, spec.loads[j], time_step)
            return (f"{spec.name}.{corner.name}.{arc.related}{arc.pin}.{i}{j}", deck, measures)

        first = [step(spec, ramp(slew), spec.loads[j]) if i == 0 else edge_step(edges[(i - 1, j)]) for _, j in row]
        found, _ = run_resolved(runner, build, first, edges_of,
                                f"{spec.name} {arc.related} to {arc.pin} at {corner.name}, slew {slew}")
        edges.update((point, edges_of(values)) for point, values in zip(row, found))
        points += row
        results += found
        timings += [built[index] for index in range(len(row))]
    return points, results, timings


def key(state):
    return tuple(sorted(state.items()))


def when(state):
    terms = [pin if value else f"!{pin}" for pin, value in state.items()]
    return "&".join(terms)


def characterise(spec, corner, netlist, runner, reference=REFERENCE):
    vdd = corner.vdd

    # LEAKAGE
    leakage = leakages.measure(spec, netlist, vdd, lambda title: header(f"{title}, {corner.name}", corner, netlist),
                               runner, f"{spec.name}.{corner.name}")
    by_state = {key(item["state"]): item["supply_pw"] for item in leakage}

    # ARCS
    arcs, pins = [], {}
    for arc in spec.arcs:
        side = cells.sensitising(spec, arc)
        points, results, timings = table_runs(spec, arc, side, corner, netlist, runner)

        shape = [[0.0] * len(spec.loads) for _ in spec.slews]
        kinds = [f"{kind}_{sense}" if kind == "cell" else f"{sense}_{kind}"
                 for sense in arc.edges for kind in ("cell", "transition", "power")]
        tables = {kind: [row[:] for row in shape] for kind in kinds}
        for (i, j), values, timing in zip(points, results, timings):
            load = spec.loads[j]
            for which, sense in timing["edges"]:
                delay, slew = values[f"delay_{which}"], values[f"slew_{which}"]
                if delay <= 0 or slew <= 0:
                    raise CharError(f"{spec.name} {arc.related} to {arc.pin} at {corner.name}: "
                                    f"non-positive {sense} delay or slew at slew {spec.slews[i]}, load {load}")
                tables[f"cell_{sense}"][i][j] = delay * 1e9
                tables[f"{sense}_transition"][i][j] = slew * 1e9
                start, end = timing["windows"][which]
                leak_pw = by_state[key(timing["settled"][which])]
                energy = -values[f"supply_{which}"] * vdd - leak_pw * 1e-12 * (end - start) * 1e-9
                if sense == "rise":
                    energy -= load * 1e-12 * vdd * vdd
                tables[f"{sense}_power"][i][j] = energy * 1e12

        charges = results[points.index(tuple(reference))]
        rise_cap = abs(charges["input_first"]) / vdd * 1e12
        fall_cap = abs(charges["input_second"]) / vdd * 1e12
        caps = pins.setdefault(arc.related, {"rise": [], "fall": []})
        caps["rise"].append(rise_cap)
        caps["fall"].append(fall_cap)
        arcs.append({"related": arc.related, "pin": arc.pin, "sense": arc.sense, "when": when(side),
                     "side": side, "edges": list(arc.edges), **tables})

    capacitance = {pin: {"rise": max(v["rise"]), "fall": max(v["fall"])} for pin, v in pins.items()}
    return {"cell": spec.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "process": corner.process,
            "slews": spec.slews, "loads": spec.loads, "leakage": leakage, "arcs": arcs, "capacitance": capacitance}
