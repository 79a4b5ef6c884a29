import sys

from jedom.layout import Cell, generate

NAME = "STA_X_X_IN1_X2"
SITES = 4
NMOS = {"length": 0.13, "width": 0.74}
PMOS = {"length": 0.17, "width": 1.56}
INPUT_TRACK = 2
OUTPUT_TRACK = 3


def build(rules=None, template=None):
    cell = Cell(NAME, SITES, rules, template)
    cell.frame()

    # FINGERS
    # Two fingers share the drain in the middle of the cell; the longer PMOS sets the gate pitch.
    middle = cell.width / 2
    half_pitch = cell.gate_pitch(max(NMOS["length"], PMOS["length"])) / 2
    gates = [round(middle - half_pitch, 3), round(middle + half_pitch, 3)]
    nmos = cell.mos("n", gates, nets=["VSS", "Y", "VSS"], **NMOS)
    pmos = cell.mos("p", gates, nets=["VDD", "Y", "VDD"], **PMOS)

    # INPUT
    cell.gate_strap(list(zip(nmos.gates, pmos.gates)), INPUT_TRACK, cell.track_x(0))
    cell.signal_pin("A", INPUT_TRACK, 0)

    # SOURCES TO RAILS
    for strip in nmos.strips["VSS"]:
        cell.net_metal("VSS", cell.metal1(strip.x0, 0, strip.x1, strip.y1))
    for strip in pmos.strips["VDD"]:
        cell.net_metal("VDD", cell.metal1(strip.x0, strip.y0, strip.x1, cell.height))

    # OUTPUT
    nmos_drain, pmos_drain = nmos.strips["Y"][0], pmos.strips["Y"][0]
    cell.net_metal("Y", cell.metal1(nmos_drain.x0, nmos_drain.y0, pmos_drain.x1, pmos_drain.y1))
    cell.signal_pin("Y", OUTPUT_TRACK, 2, x0=nmos_drain.x0)
    return cell


if __name__ == "__main__":
    generate(build, sys.argv[1])
