import re
from pathlib import Path

import pytest

from lismon import kit_cells

ROOT = Path(__file__).resolve().parent.parent


def verilog_gates(text):
    gates = {}
    for kind, name, body in re.findall(r"^\s*lismon_(inv|nand2|nor2)\s+(\w+)\s*\((.*?)\);", text, re.MULTILINE | re.DOTALL):
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
        gates[name] = (kind, pins["y"], pins["a"], pins.get("b"))
    return gates


def spice_gates(text):
    body = re.search(r"^\.subckt lismon_power_gates\b.*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL).group(1)
    gates = {}
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        kind = fields[-1].removeprefix("lismon_")
        nodes = fields[1:-3]
        gates[fields[0][1:]] = (kind, nodes[0], nodes[1], nodes[2] if len(nodes) > 2 else None)
    return gates


def test_always_on_netlists_agree():
    verilog = verilog_gates((ROOT / "rtl" / "lismon_power.sv").read_text())
    spice = spice_gates((ROOT / "cells" / "lismon_power.spice").read_text())
    assert len(verilog) > 20
    assert verilog == spice


def test_a_changed_gate_is_seen():
    text = (ROOT / "cells" / "lismon_power.spice").read_text()
    changed = text.replace("xrun_gate seq_rst_n header_off rail_n", "xrun_gate seq_rst_n header_off header_off")
    assert changed != text
    assert verilog_gates((ROOT / "rtl" / "lismon_power.sv").read_text()) != spice_gates(changed)


ROUTED = ".subckt lismon_seq clk rst_n wake enable preset clamp track ready live vdd vss\n.ends lismon_seq\n"
POWER = ".subckt lismon_power clk rst_n wake\n.ends lismon_power\n"


def test_logic_joins_both_parts():
    text = kit_cells.logic_subcircuit(ROUTED, POWER, ["routed.spice", "power.spice"])
    assert ".subckt lismon_logic clk rst_n wake enable preset clamp track ready vddd vssa" in text
    assert "lismon_seq\n" in text and "lismon_power\n" in text
    assert text.index(".subckt lismon_seq") < text.index(".subckt lismon_logic")


@pytest.mark.parametrize("routed, power", [("", POWER), (ROUTED, ""), (ROUTED.replace("lismon_seq", "other"), POWER)])
def test_logic_needs_both_parts(routed, power):
    with pytest.raises(kit_cells.KitCellError):
        kit_cells.logic_subcircuit(routed, power, ["a", "b"])
