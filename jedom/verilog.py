import argparse
import re
import sys
from pathlib import Path

from jedom import definition as definitions
from jedom import liberty
from jedom.definition import DefinitionError
from jedom.liberty import LibertyError

OPERATORS = {"positive_unate": "+=>", "negative_unate": "-=>"}


def expression(function):
    """A Liberty function in Verilog; a constant such as a tie cell's 1 becomes a one-bit literal."""
    return re.sub(r"\b([01])\b", r"1'b\1", function.replace("!", "~"))


def delays(library, name):
    """Specify paths from the first entry of each cell_rise and cell_fall table of a cell."""
    paths = []
    for pin in liberty.find_cell(library, name).get_groups("pin"):
        output = pin.args[0]
        for timing in pin.get_groups("timing"):
            related = liberty.text(timing, "related_pin")
            if not related:
                raise LibertyError(f"{name}: a timing group of {output} has no related_pin")
            operator = OPERATORS.get(liberty.text(timing, "timing_sense"), "=>")
            kinds = [kind for kind in ("cell_rise", "cell_fall") if timing.get_groups(kind)]
            if not kinds:
                raise LibertyError(f"{name}: the timing group from {related} to {output} has no delay table")
            values = ", ".join(f"{liberty.read_table(timing, kind)[2][0][0]:.4f}" for kind in kinds)
            # An arc with one output edge, such as a domino data input, gives its delay to every edge.
            paths.append(f"    ({related} {operator} {output}) = ({values});")
    return paths


# FLIP-FLOPS

def level_pin(text):
    """An [ff] clear or preset as (pin, active level)."""
    text = text.strip()
    return (text[1:].strip(), 0) if text.startswith("!") else (text, 1)


def first_entry(group, kind):
    return f"{liberty.read_table(group, kind)[2][0][0]:.4f}"


def edge_word(active):
    return "posedge" if active else "negedge"


def state_lines(definition):
    """The stored state, its complement and the always block, from the definition's [ff] table."""
    ff = definition.data["ff"]
    state, complement = ff["state"]
    clock = ff["clocked_on"]
    events, actions = [f"posedge {clock}"], []
    for kind, value in (("clear", "1'b0"), ("preset", "1'b1")):
        if kind in ff:
            pin, active = level_pin(ff[kind])
            events.append(f"{edge_word(active)} {pin}")
            actions.append((f"{'' if active else '!'}{pin}", value))
    lines = [f"  reg {state};", f"  wire {complement};", f"  always @({' or '.join(events)})"]
    for index, (condition, value) in enumerate(actions):
        lines.append(f"    {'if' if index == 0 else 'else if'} ({condition}) {state} <= {value};")
    lines.append(f"    {'else ' if actions else ''}{state} <= {expression(ff['next_state'])};")
    lines.append(f"  assign {complement} = ~{state};")
    return lines


def timing_checks(library, definition):
    """Edge paths, timing checks and widths of a flip-flop from the first entry of each typical table."""
    ff = definition.data["ff"]
    clock = ff["clocked_on"]
    cell = liberty.find_cell(library, definition.name)
    asynchronous = dict(level_pin(ff[kind]) for kind in ("clear", "preset") if kind in ff)
    lines = []
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0])
        for timing in pin.get_groups("timing"):
            related = liberty.text(timing, "related_pin")
            kind = liberty.text(timing, "timing_type")
            if kind == "rising_edge":
                # Edge paths carry no polarity, which Yosys's specify reader refuses.
                values = ", ".join(first_entry(timing, table) for table in ("cell_rise", "cell_fall"))
                lines.append(f"    (posedge {clock} => ({name} : {expression(ff['next_state'])})) = ({values});")
            elif kind in ("clear", "preset") and related in asynchronous:
                table, target = ("cell_fall", "1'b0") if kind == "clear" else ("cell_rise", "1'b1")
                edge = edge_word(asynchronous[related])
                lines.append(f"    ({edge} {related} => ({name} : {target})) = ({first_entry(timing, table)});")
            elif kind in CHECKS:
                for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                    if timing.get_groups(table):
                        lines.append(CHECKS[kind].format(data=f"{edge} {name}", clock=f"posedge {related}",
                                                         limit=first_entry(timing, table)))
            else:
                raise LibertyError(f"{definition.name}: timing type {kind} of {name} has no Verilog form")
        for attribute, edge in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
            if pin.get(attribute) is not None:
                lines.append(f"    $width({edge} {name}, {float(pin[attribute]):.4f});")
    return lines


# Timing checks by Liberty timing type. $recovery and $removal both take the
# asynchronous pin's release as their reference event and the clock edge as their data event.
CHECKS = {
    "setup_rising": "    $setup({data}, {clock}, {limit});",
    "hold_rising": "    $hold({clock}, {data}, {limit});",
    "recovery_rising": "    $recovery({data}, {clock}, {limit});",
    "removal_rising": "    $removal({data}, {clock}, {limit});",
}


def module(definition, library, source):
    """A behavioural model: ports, directions and functions from the definition, delays from Liberty."""
    signals = definition.signals
    lines = [f"// Generated by jedom/verilog.py from cells/{definition.name}/{definition.name}.toml"
             + (f" and {source}" if definition.characterised else ""),
             "`timescale 1ns/1ps", "`default_nettype none", "", "`celldefine",
             f"module {definition.name} ({', '.join(port.name for port in signals)});"]
    lines += [f"  {port.direction} wire {port.name};" for port in signals]
    sequential = "ff" in definition.data
    if sequential:
        lines += state_lines(definition)
    lines += [f"  assign {name} = {expression(definition.functions[name])};" for name in definition.outputs]
    if sequential:
        paths = timing_checks(library, definition)
    else:
        paths = delays(library, definition.name) if definition.characterised else []
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jedom.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="build/lib/jedom_typ_1p20V_25C.lib")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)
    library = liberty.read(args.lib)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    source = f"lib/{Path(args.lib).name}"
    for name in args.cells:
        (out / f"{name}.v").write_text(module(definitions.load(name), library, source))


if __name__ == "__main__":
    try:
        main()
    except (DefinitionError, LibertyError) as error:
        sys.exit(f"verilog stopped: {error}")
