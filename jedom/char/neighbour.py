import argparse
import dataclasses
import os
import sys
from pathlib import Path

from jedom import liberty
from jedom.files import read_json
from jedom.char import cell as cells
from jedom.char import combinational, leakage, sequential
from jedom.char.cell import Arc
from jedom.char.spice import CharError, Runner, corners
from jedom.liberty import LibertyError

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_DEFINITIONS = Path("kit")


def kit_spec(name, root, corner):
    """A kit cell with its ports from the kit's CDL and its functions and arcs from the kit's Liberty."""
    spec = leakage.kit_spec(name, root)
    try:
        found = liberty.find_cell(liberty.read(Path(root) / KIT_LIBERTY.format(corner=corner)), name)
    except LibertyError as error:
        raise CharError(f"{name}: {error}") from None
    functions, arcs = {}, []
    for pin in found.get_groups("pin"):
        output = str(pin.args[0])
        function = liberty.text(pin, "function")
        if function:
            functions[output] = function
        for timing in pin.get_groups("timing"):
            arcs.append(Arc(liberty.text(timing, "related_pin"), output, liberty.text(timing, "timing_sense")))
    return dataclasses.replace(spec, functions=functions, arcs=arcs)


def report(spec, result):
    for arc in result["arcs"]:
        edges = ", ".join(f"{edge} {arc[f'cell_{edge}'][0][0] * 1e3:.1f} ps" for edge in arc["edges"])
        print(f"{spec.name} {arc['related']} to {arc['pin']}: {edges}")
    for pin, caps in result["capacitance"].items():
        print(f"{spec.name} capacitance of {pin}: {max(caps.values()) * 1e3:.2f} fF")
    for item in result["leakage"]:
        print(f"{spec.name} leakage {item['when']}: {item['power_pw']:.1f} pW")
    worst = max(result["leakage"], key=lambda item: item["power_pw"])
    print(f"{spec.name} worst leakage: {worst['power_pw']:.1f} pW with {worst['when']}")


def flop_report(spec, result, slew, load):
    """Clock arcs at the reference slew and load, constraints at the first table point, widths, capacitance and leakage."""
    try:
        row, column = result["slews"].index(slew), result["loads"].index(load)
    except ValueError:
        raise CharError(f"{spec.name}: slew {slew} ns and load {load} pF are not both table points") from None
    for arc in result["arcs"]:
        if arc["related"] == spec.ff.clock:
            edges = ", ".join(f"{edge} {arc[f'cell_{edge}'][row][column] * 1e3:.1f} ps" for edge in arc["edges"])
            print(f"{spec.name} {arc['related']} to {arc['pin']}: {edges}")
    for entry in result["constraints"]:
        for edge in ("rise", "fall"):
            if f"{edge}_constraint" in entry:
                value = entry[f"{edge}_constraint"][0][0] * 1e3
                print(f"{spec.name} {entry['type']} of {entry['pin']} {edge}: {value:.1f} ps at slews {entry['slews'][0]} ns")
    for width in result["widths"]:
        print(f"{spec.name} pulse width of {width['pin']} {width['level']}: {width['ns'] * 1e3:.1f} ps")
    for pin, caps in result["capacitance"].items():
        print(f"{spec.name} capacitance of {pin}: {max(caps.values()) * 1e3:.2f} fF")
    worst = max(result["leakage"], key=lambda item: item["power_pw"])
    print(f"{spec.name} worst leakage: {worst['power_pw']:.1f} pW with {worst['when']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jedom.char.neighbour")
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--slew", type=float, default=0.08)
    parser.add_argument("--load", type=float, default=0.012)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--char", default="build/char", help="folder of the characterisation that make wrote")
    args = parser.parse_args(argv)

    corner = next((c for c in corners() if c.name == args.corner), None)
    if corner is None:
        raise CharError(f"no corner {args.corner}")
    ours = cells.load(args.cell)
    runner = Runner(Path("build/neighbour") / args.cell)
    print(f"{corner.name}, input slew {args.slew} ns, load {args.load} pF")

    # Our flip-flop's tables come from make, and the kit's run here from its definition in kit/
    if ours.ff:
        flop_report(ours, our_result(args.char, corner.name, ours.name), args.slew, args.load)
        kit = cells.load(args.kit_cell, KIT_DEFINITIONS / args.kit_cell)
        flop_report(kit, sequential.characterise(kit, corner, netlist_of(kit, args.extracted), runner),
                    args.slew, args.load)
        return

    kit = kit_spec(args.kit_cell, os.environ.get("PDK_ROOT", ""), corner.name)
    for spec in (ours, kit):
        spec.slews, spec.loads = [args.slew], [args.load]
        report(spec, combinational.characterise(spec, corner, netlist_of(spec, args.extracted), runner, reference=(0, 0)))


def our_result(folder, corner, name):
    return read_json(Path(folder) / corner / f"{name}.json", CharError, f"{name} result of make")


def netlist_of(spec, folder):
    netlist = Path(folder) / f"{spec.name}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing")
    return netlist


if __name__ == "__main__":
    try:
        main()
    except CharError as error:
        sys.exit(f"neighbour stopped: {error}")
