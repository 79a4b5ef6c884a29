import argparse
import re
import sys
from pathlib import Path

from jedom import definition as definitions

TOP = "jedom_block"
INPUTS = ("clk", "rn", "din")
FLOP = "STA_X_X_DFR_X1"
DOMINO = "DOM_N_F_AN2_X1"
INVERTER = "STA_X_X_IN1_X2"
BUFFER = "STA_X_X_BU1_X4"
TIE = "STA_X_X_TIE_X1"
CHAIN = 32
LIMIT = 500
CONSTANT = re.compile(r"\d*'[bBhHdD][01xXzZ]+|[01]")


class NetlistError(Exception):
    pass


def instances(chain=CHAIN):
    """(cell, instance, {pin: net}) for the chain, both domino levels, the capture flops, DCLK, the
    output buffers and the spare cells with their tie cell."""
    if chain < 4 or chain % 4:
        raise NetlistError(f"a chain of {chain} flip-flops does not pair into two domino levels")
    placed = []

    # DOMINO CLOCK
    # One inverter for each group of four first-level cells and the two second-level cells they feed,
    # so DCLK falls at every domino pin well before the flops' Q can fall there.
    for index in range((chain + 7) // 8):
        placed.append((INVERTER, f"dclk_inverter_{index}", {"A": "clk", "Y": f"dclk[{index}]"}))

    # FLIP-FLOP CHAIN
    for index in range(chain):
        data = "din" if index == 0 else f"chain_q[{index - 1}]"
        placed.append((FLOP, f"chain_{index}", {"D": data, "CLK": "clk", "RN": "rn",
                                                 "Q": f"chain_q[{index}]", "QN": None}))

    # DOMINO LEVELS
    for index in range(chain // 2):
        placed.append((DOMINO, f"first_{index}", {"A": f"chain_q[{2 * index}]", "B": f"chain_q[{2 * index + 1}]",
                                                   "CLK": f"dclk[{index // 4}]", "Y": f"first_y[{index}]"}))
    for index in range(chain // 4):
        placed.append((DOMINO, f"second_{index}", {"A": f"first_y[{2 * index}]", "B": f"first_y[{2 * index + 1}]",
                                                    "CLK": f"dclk[{index // 2}]", "Y": f"second_y[{index}]"}))

    # CAPTURE FLOPS AND OUTPUT BUFFERS
    for index in range(chain // 4):
        placed.append((FLOP, f"capture_{index}", {"D": f"second_y[{index}]", "CLK": "clk", "RN": "rn",
                                                   "Q": f"capture_q[{index}]", "QN": None}))
        placed.append((BUFFER, f"output_buffer_{index}", {"A": f"capture_q[{index}]", "Y": f"dout[{index}]"}))

    # SPARE CELLS
    # One of each logic cell is left in the block for later metal fixes. Their inputs are held by a
    # tie cell and never by a rail, and the spare flop's clock is held low, so it never toggles.
    placed.append((TIE, "tie_0", {"HI": "tie_hi", "LO": "tie_lo"}))
    placed.append((FLOP, "spare_flop", {"D": "tie_lo", "CLK": "tie_lo", "RN": "tie_hi", "Q": None, "QN": None}))
    placed.append((DOMINO, "spare_domino", {"A": "tie_lo", "B": "tie_lo", "CLK": "tie_lo", "Y": None}))
    placed.append((INVERTER, "spare_inverter", {"A": "tie_lo", "Y": None}))
    placed.append((BUFFER, "spare_buffer", {"A": "tie_lo", "Y": None}))
    return placed


def check(placed):
    """Every pin of every instance is its cell's, every signal pin is given, and no net has two drivers."""
    loaded, drivers = {}, {}
    for cell, name, pins in placed:
        if cell not in loaded:
            loaded[cell] = definitions.load(cell)
        definition = loaded[cell]
        signals = {port.name: port.direction for port in definition.signals}
        for pin in pins:
            if pin not in signals:
                raise NetlistError(f"{name}: {cell} has no signal pin {pin}")
        for pin, direction in signals.items():
            if pin not in pins:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not given")
            if direction == "input" and not pins[pin]:
                raise NetlistError(f"{name}: input {pin} of {cell} floats")
            if direction == "input" and CONSTANT.fullmatch(pins[pin]):
                raise NetlistError(f"{name}: input {pin} of {cell} is tied to {pins[pin]}, not to a tie cell")
            if direction == "output" and pins[pin]:
                if pins[pin] in drivers:
                    raise NetlistError(f"net {pins[pin]} is driven by {drivers[pins[pin]]} and {name}")
                drivers[pins[pin]] = name
    for cell, name, pins in placed:
        for pin, net in pins.items():
            if net and net not in drivers and net not in INPUTS and loaded[cell].port(pin).direction == "input":
                raise NetlistError(f"{name}: net {net} on pin {pin} has no driver")
    if len(placed) >= LIMIT:
        raise NetlistError(f"{len(placed)} instances, the block stays under {LIMIT}")
    return drivers


def buses(placed):
    """Bus names and widths, from nets written name[index]."""
    widths = {}
    for _, _, pins in placed:
        for net in pins.values():
            if net and net.endswith("]"):
                base, _, index = net[:-1].partition("[")
                widths[base] = max(widths.get(base, 0), int(index) + 1)
    return widths


def verilog(placed, chain=CHAIN):
    check(placed)
    widths = buses(placed)
    lines = [f"// Generated by block/netlist.py with a chain of {chain} flip-flops",
             f"module {TOP} (clk, rn, din, dout);",
             "  input clk;",
             "  input rn;",
             "  input din;",
             f"  output [{widths['dout'] - 1}:0] dout;",
             ""]
    for base in sorted(widths):
        if base != "dout":
            lines.append(f"  wire [{widths[base] - 1}:0] {base};")
    scalars = {net for _, _, pins in placed for net in pins.values() if net and "[" not in net}
    for net in sorted(scalars - set(INPUTS)):
        lines.append(f"  wire {net};")
    lines.append("")
    for cell, name, pins in placed:
        connections = ", ".join(f".{pin}({net or ''})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.netlist")
    parser.add_argument("output", type=Path)
    parser.add_argument("--chain", type=int, default=CHAIN)
    args = parser.parse_args(argv)
    try:
        text = verilog(instances(args.chain), args.chain)
    except (NetlistError, definitions.DefinitionError) as error:
        sys.exit(f"block netlist: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)


if __name__ == "__main__":
    main()
