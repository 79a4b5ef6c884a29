import sys

from jedom.layout import Cell, generate

NAME = "STA_X_X_TIE_X1"
SITES = 4
DEVICE = {"length": 0.13, "width": 0.15}
LO_TRACK = 1
HI_TRACK = 2


def build(rules=None, template=None):
    cell = Cell(NAME, SITES, rules, template)
    rules = cell.rules
    cell.frame()
    wire = max(rules["M1.a"] / 2, cell.landing()[1])

    # GATE COLUMNS
    # MNL and the diode MND share the LO drain in the middle; MPH sits over MND so that one
    # poly column carries LO to both gates. Beside the narrow fingers each contact keeps Gat.d
    # from the finger's end cap, which sets the pitch.
    pitch = DEVICE["length"] + 2 * cell.contact_reach(True)
    middle = cell.width / 2
    gates = [cell.snap(middle - pitch / 2), cell.snap(middle + pitch / 2)]
    nmos = cell.mos("n", gates, nets=["VSS", "LO", "VSS"], **DEVICE)
    pmos = cell.mos("p", gates[1:], nets=["HI", "VDD"], **DEVICE)

    # RAILS
    for strip in nmos.strips["VSS"]:
        cell.net_metal("VSS", cell.metal1(strip.x0, 0, strip.x1, strip.y1))
    for strip in pmos.strips["VDD"]:
        cell.net_metal("VDD", cell.metal1(strip.x0, strip.y0, strip.x1, cell.height))

    # LO
    drain = nmos.strips["LO"][0]
    contact = cell.gate_strap([(nmos.gates[1], pmos.gates[0])], LO_TRACK, gates[1])
    cell.net_metal("LO", cell.metal1(drain.x0, drain.y0, drain.x1, cell.track_y(LO_TRACK) + wire))
    cell.signal_pin("LO", LO_TRACK, 2, x0=drain.x0, x1=contact.x1 + rules["M1.c1"])

    # HI
    drain = pmos.strips["HI"][0]
    contact = cell.gate_strap([(nmos.gates[0], None)], HI_TRACK, gates[0])
    cell.net_metal("HI", cell.metal1(drain.x0, cell.track_y(HI_TRACK) - wire, drain.x1, drain.y1))
    cell.signal_pin("HI", HI_TRACK, 1, x0=contact.x0 - rules["M1.c1"], x1=drain.x1)
    return cell


if __name__ == "__main__":
    generate(build, sys.argv[1])
