import argparse
import os
import re
import sys
from pathlib import Path

from jedom.char import cell as cells
from jedom.char import combinational
from jedom.char.cell import Arc, CellSpec
from jedom.char.leakage import KIT_CDL
from jedom.char.spice import CharError, Runner, corners


def kit_spec(name, ours, root):
    """The kit cell seen through our cell's pins, in the kit's port order."""
    text = (Path(root) / KIT_CDL).read_text()
    found = re.search(rf"^\.SUBCKT\s+{name}\s+([^\n]*)$", text, re.M)
    if not found:
        raise CharError(f"{name} is not in the kit's CDL")
    ports = [port for port in found.group(1).split() if port not in cells.SUPPLIES]
    if sorted(ports) != sorted(ours.ports):
        raise CharError(f"{name} has pins {ports}, {ours.name} has {ours.ports}")
    return CellSpec(name=name, ports=ports, directions=ours.directions, functions=ours.functions,
                    arcs=[Arc(a.related, a.pin, a.sense) for a in ours.arcs], slews=[], loads=[])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jedom.char.neighbour")
    parser.add_argument("cell")
    parser.add_argument("kit_cell")
    parser.add_argument("--slew", type=float, default=0.08)
    parser.add_argument("--load", type=float, default=0.012)
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--extracted", default="build/extracted")
    args = parser.parse_args(argv)

    corner = next((c for c in corners() if c.name == args.corner), None)
    if corner is None:
        raise CharError(f"no corner {args.corner}")
    ours = cells.load(args.cell)
    kit = kit_spec(args.kit_cell, ours, os.environ.get("PDK_ROOT", ""))
    runner = Runner(Path("build/neighbour") / args.cell)
    print(f"{corner.name}, input slew {args.slew} ns, load {args.load} pF")
    for spec in (ours, kit):
        netlist = Path(args.extracted) / f"{spec.name}.spice"
        if not netlist.is_file():
            raise CharError(f"{netlist} is missing")
        spec.slews, spec.loads = [args.slew], [args.load]
        result = combinational.characterise(spec, corner, netlist, runner, reference=(0, 0))
        for arc in result["arcs"]:
            print(f"{spec.name} {arc['related']} to {arc['pin']}: rise {arc['cell_rise'][0][0] * 1e3:.1f} ps, "
                  f"fall {arc['cell_fall'][0][0] * 1e3:.1f} ps")
        for pin, caps in result["capacitance"].items():
            print(f"{spec.name} capacitance of {pin}: {max(caps.values()) * 1e3:.2f} fF")
        for item in result["leakage"]:
            print(f"{spec.name} leakage {item['when']}: {item['power_pw']:.1f} pW")
        print(f"{spec.name} worst leakage: {max(item['power_pw'] for item in result['leakage']):.1f} pW")


if __name__ == "__main__":
    try:
        main()
    except CharError as error:
        sys.exit(f"neighbour stopped: {error}")
