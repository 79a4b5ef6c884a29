import sys
from pathlib import Path

from jedom.layout import Cell, generate

NAME = "STA_X_X_IN1_X2"
SITES = 4
NMOS = {"length": 0.13, "width": 0.74}
PMOS = {"length": 0.17, "width": 1.56}
INPUT_TRACK = 2
OUTPUT_TRACK = 3


def build(rules=None, template=None):
    cell = Cell(NAME, SITES, rules, template)
    r = cell.rules
    cell.frame()

    # FINGERS
    # Two fingers share the drain in the middle of the cell; the gate pitch is set by the longer PMOS.
    middle = cell.width / 2
    reach = r["Cnt.a"] / 2 + r["Cnt.f"] + max(NMOS["length"], PMOS["length"]) / 2
    gates = [round(middle - reach, 3), round(middle + reach, 3)]
    n = cell.mos("n", gates, nets=["VSS", "Y", "VSS"], **NMOS)
    p = cell.mos("p", gates, nets=["VDD", "Y", "VDD"], **PMOS)

    # GATES
    y = cell.track_y(INPUT_TRACK)
    pad = r["Cnt.a"] / 2 + r["Cnt.d"]
    x_in = cell.track_x(0)
    cell.rect("GatPoly", x_in - pad, y - pad, gates[-1] + PMOS["length"] / 2, y + pad)
    for x, (ngate, pgate) in zip(gates, zip(n.gates, p.gates)):
        cell.rect("GatPoly", x - NMOS["length"] / 2, ngate.y1, x + NMOS["length"] / 2, y)
        cell.rect("GatPoly", x - PMOS["length"] / 2, y, x + PMOS["length"] / 2, pgate.y0)
    cell.gate_contact(x_in, y)
    cell.signal_pin("A", INPUT_TRACK, 0)

    # SOURCES TO RAILS
    half_rail = cell.t["rails"]["width"] / 2
    for strip in n.strips["VSS"]:
        cell.net_metal("VSS", cell.metal1(strip.x0, 0, strip.x1, strip.y1))
    for strip in p.strips["VDD"]:
        cell.net_metal("VDD", cell.metal1(strip.x0, strip.y0, strip.x1, cell.height))

    # OUTPUT
    ndrain, pdrain = n.strips["Y"][0], p.strips["Y"][0]
    cell.net_metal("Y", cell.metal1(ndrain.x0, ndrain.y0, pdrain.x1, pdrain.y1))
    cell.signal_pin("Y", OUTPUT_TRACK, 2, x0=ndrain.x0)
    return cell


if __name__ == "__main__":
    generate(build, sys.argv[1])
