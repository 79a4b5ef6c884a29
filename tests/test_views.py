import re
from pathlib import Path

import pytest

from jedom import lef, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TYPICAL = ROOT / "lib" / "jedom_typ_1p20V_25C.lib"
CHARACTERISED = [name for name, _ in verilog.groups(TYPICAL.read_text(), "cell")]


# SCHEMATIC PIN DIRECTIONS

def test_pin_info_needs_a_pininfo_line():
    with pytest.raises(lef.LefError, match=r"no \*\.PININFO line"):
        lef.pin_info(CASES / "char_no_pininfo.cdl", "char_no_pininfo")


def test_pin_info_refuses_an_unknown_direction():
    with pytest.raises(lef.LefError, match="pin Y has direction 'Q'"):
        lef.pin_info(CASES / "char_unknown_direction.cdl", "char_unknown_direction")


def test_pin_info_reads_ports_on_a_continuation_line():
    ports, _ = lef.pin_info(CASES / "char_continued_ports" / "char_continued_ports.cdl", "char_continued_ports")
    assert ports == ["A", "Y", "VDD", "VSS"]


# VERILOG

def first_entry(timing, kind):
    (_, table), = verilog.groups(timing, kind)
    return float(re.search(r'values\s*\(\s*\\?\s*"([^,"]+)', table).group(1))


@pytest.mark.parametrize("name", CHARACTERISED)
def test_verilog_delay_is_the_first_typical_table_entry(name):
    model = (ROOT / "cells" / name / f"{name}.v").read_text()
    body = dict(verilog.groups(TYPICAL.read_text(), "cell"))[name]
    paths = 0
    for output, pin in verilog.groups(body, "pin"):
        for _, timing in verilog.groups(pin, "timing"):
            related = verilog.attribute(timing, "related_pin")
            found = re.search(rf"\(\s*{related}\s*[-+]?=>\s*{output}\s*\)\s*=\s*\(([^,]+),([^)]+)\)", model)
            assert found, f"no specify path from {related} to {output}"
            assert float(found.group(1)) == pytest.approx(first_entry(timing, "cell_rise"), abs=0.00005)
            assert float(found.group(2)) == pytest.approx(first_entry(timing, "cell_fall"), abs=0.00005)
            paths += 1
    assert paths
