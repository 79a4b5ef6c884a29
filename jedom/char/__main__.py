import argparse
import json
import sys
from pathlib import Path

from jedom.char import cell as cells
from jedom.char import combinational, domino, sequential
from jedom.char.spice import CharError, Runner, corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jedom.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--definitions", default=None, help="folder of cell folders; cells/ by default")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--corner", action="append", help="corner name; all corners of the limits by default")
    args = parser.parse_args(argv)

    chosen = [c for c in corners() if not args.corner or c.name in args.corner]
    if args.corner and len(chosen) != len(args.corner):
        raise CharError(f"unknown corner among {args.corner}")
    out = Path(args.out)
    runner = Runner(out / "work")
    costs = {}
    for name in args.cells:
        count, cpu_s = runner.count, runner.cpu_s
        spec = cells.load(name, Path(args.definitions) / name if args.definitions else None)
        netlist = Path(args.extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise CharError(f"{name}: extracted netlist {netlist} is missing")
        reference = None
        for corner in chosen:
            if spec.ff:
                result = sequential.characterise(spec, corner, netlist, runner, reference)
                reference = reference or result
            else:
                result = combinational.characterise(spec, corner, netlist, runner)
            if spec.clock:
                result.update(domino.characterise(spec, corner, netlist, runner, result["arcs"]))
            path = out / corner.name / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            print(f"{name} {corner.name}: {path}")
        costs[name] = {"transient_runs": runner.count - count, "cpu_s": round(runner.cpu_s - cpu_s, 2)}
    cost = runner.cpu_s / runner.count if runner.count else 0.0
    (out / "cost.json").write_text(json.dumps({"cells": args.cells, "transient_runs": runner.count,
                                               "cpu_s": round(runner.cpu_s, 2), "cpu_s_per_run": round(cost, 3),
                                               "by_cell": costs}) + "\n")
    print(f"transient runs: {runner.count}, CPU per run: {cost:.3f} s")


if __name__ == "__main__":
    try:
        main()
    except CharError as error:
        sys.exit(f"characterisation stopped: {error}")
