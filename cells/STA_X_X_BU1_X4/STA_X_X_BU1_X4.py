import sys

from jedom.layout import Cell, generate

NAME = "STA_X_X_BU1_X4"
SITES = 8

# DEVICES
FIRST_NMOS = {"length": 0.13, "width": 0.9}
FIRST_PMOS = {"length": 0.17, "width": 1.4}
OUTPUT_NMOS = {"length": 0.13, "width": 0.8}
OUTPUT_PMOS = {"length": 0.17, "width": 1.66}

# TRACKS
STRAP_TRACK = 2
OUTPUT_TRACK = 3


def build(rules=None, template=None):
    cell = Cell(NAME, SITES, rules, template)
    rules = cell.rules
    cell.frame()
    edge = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    wire = rules["M1.a"] / 2
    pad = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    length = FIRST_PMOS["length"]

    # GATE COLUMNS
    # The first stage has one NMOS finger under two PMOS fingers. The VDD column that it shares
    # with the output stage is as tall as the output's fingers, so it keeps Gat.d from the first
    # stage's narrower finger.
    first = cell.snap(rules["Act.b"] / 2 + edge + length / 2 + cell.contact_reach(False))
    second = cell.snap(first + cell.gate_pitch(length))
    shared = cell.contact_reach(True) + cell.contact_reach(False)
    output = [cell.snap(second + length + shared)]
    for _ in range(3):
        output.append(cell.snap(output[-1] + cell.gate_pitch(length)))

    pull_up = cell.mos("p", [first, second] + output, [length] * 6,
                       [FIRST_PMOS["width"]] * 2 + [OUTPUT_PMOS["width"]] * 4,
                       nets=["VDD", "mid", "VDD", "Y", "VDD", "Y", "VDD"])
    first_down = cell.mos("n", [first], nets=["VSS", "mid"], **FIRST_NMOS)
    output_down = cell.mos("n", output, nets=["VSS", "Y", "VSS", "Y", "VSS"], **OUTPUT_NMOS)
    gates = pull_up.gates

    # RAILS
    for strip in pull_up.strips["VDD"]:
        cell.net_metal("VDD", cell.metal1(strip.x0, strip.y0, strip.x1, cell.height))
    for device in (first_down, output_down):
        for strip in device.strips["VSS"]:
            cell.net_metal("VSS", cell.metal1(strip.x0, 0, strip.x1, strip.y1))

    # INPUT
    cell.gate_strap([(first_down.gates[0], gates[0]), (None, gates[1])], STRAP_TRACK, cell.track_x(0))
    cell.signal_pin("A", STRAP_TRACK, 0)

    # FIRST STAGE TO OUTPUT GATES
    # The output strap's contact keeps Gat.b from the second finger and from the input strap,
    # which ends at that finger on the same track.
    low, high = first_down.strips["mid"][0], pull_up.strips["mid"][0]
    cell.inner_wire(cell.metal1(low.x0, low.y0, high.x1, high.y1))
    contact_x = cell.snap(gates[1].x1 + rules["Gat.b"] + pad)
    columns = list(zip(output_down.gates, gates[2:]))
    strap = cell.gate_strap(columns, STRAP_TRACK, contact_x)
    y = cell.track_y(STRAP_TRACK)
    cell.inner_wire(cell.metal1(low.x0, y - wire, strap.x1 + rules["M1.c1"], y + wire))
    cell.inner_label("mid", low.cx, y)

    # OUTPUT
    drains = list(zip(output_down.strips["Y"], pull_up.strips["Y"]))
    for n_drain, p_drain in drains:
        cell.net_metal("Y", cell.metal1(n_drain.x0, n_drain.y0, p_drain.x1, p_drain.y1))
    x0, x1 = drains[0][0].x0, drains[-1][0].x1
    column = next(index for index in range(SITES) if cell.track_x(index) > (x0 + x1) / 2)
    cell.signal_pin("Y", OUTPUT_TRACK, column, x0=x0, x1=x1)
    return cell


if __name__ == "__main__":
    generate(build, sys.argv[1])
