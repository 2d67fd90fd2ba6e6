"""The kit's standard cells around the sequencer: Verilog models for Icarus, and the routed
netlist as a SPICE subcircuit of kit cells."""

import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO")

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


class KitCellError(ValueError):
    """A kit file or a netlist that cannot be turned into models or SPICE."""


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitCellError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not folder.is_dir():
        raise KitCellError(f"{folder}: no standard-cell library")
    return folder


# verilog models

def instantiated_cells(source):
    return sorted(set(re.findall(r"^\s*(sg13g2_\w+)\s+\w+\s*\(", source, re.MULTILINE)))


def verilog_models(cells, kit_source):
    """The kit's modules of the named cells. Icarus rejects the kit's ifnone edge paths, which
    carry zero delays, so they are dropped."""
    modules = []
    for cell in cells:
        match = re.search(rf"^module {re.escape(cell)} \(.*?^endmodule", kit_source, re.MULTILINE | re.DOTALL)
        if match is None:
            raise KitCellError(f"the kit has no Verilog model of {cell}")
        modules.append(re.sub(r"\bifnone\s+\([^;]*;", "", match.group(0)))
    return "`timescale 1ns/10ps\n\n" + "\n\n".join(modules) + "\n"


# spice subcircuit

def spice_pins(kit_spice):
    """{cell: [pin, ...]} in the order of the kit's subcircuits."""
    pins = {}
    for line in kit_spice.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise KitCellError("no .subckt in the kit's SPICE file")
    return pins


def spice_name(name):
    """A node name of letters, digits and underscores. OpenROAD's nets _01_ and so on would lose their
    underscores and read as numbers, so those get a leading n."""
    node = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()
    return node if node[:1].isalpha() else f"n{node}"


def _net_names(module):
    """A SPICE node for every bit: the port's name first, then a public net name, then the bit."""
    ranked = [(0, name, port["bits"]) for name, port in module["ports"].items()]
    ranked += sorted((net.get("hide_name", 1) + 1, name, net["bits"])
                     for name, net in module.get("netnames", {}).items())
    names = {}
    for _, name, bits in ranked:
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name if len(bits) == 1 else f"{name}_{index}")
    if len(set(names.values())) != len(names):
        raise KitCellError("two nets of the netlist map to one SPICE node name")
    return names


def spef_capacitance(text):
    """{net: farads}, the total capacitance of every net of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)", text, re.MULTILINE)
    if unit is None or unit.group(2).upper() not in SPEF_UNITS:
        raise KitCellError("the SPEF file has no capacitance unit")
    scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]
    names = {}
    if "*NAME_MAP" in text:
        table = text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0]
        names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", table, re.MULTILINE))
    capacitance = {}
    for name, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        if name.startswith("*"):
            if name not in names:
                raise KitCellError(f"net {name} is missing from the name map")
            name = names[name]
        try:
            capacitance[name.replace("\\", "")] = float(value) * scale
        except ValueError:
            raise KitCellError(f"net {name} has the capacitance {value!r}") from None
    if not capacitance:
        raise KitCellError("the SPEF file has no net")
    return capacitance


def spice_subcircuit(netlist, top, pins, origin, ports, wires):
    """The module top of a Yosys JSON netlist as a subcircuit with the given ports, then vdd and
    vss, and the routed capacitance of each net (wires, by net name) to vss."""
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise KitCellError(f"the netlist has no module {top}")
    names = _net_names(module)

    def net(bit, where):
        if not isinstance(bit, int):
            raise KitCellError(f"{where} is tied to the constant {bit!r}, which needs a tie cell")
        return names.get(bit, f"net{bit}")

    if sorted(ports) != sorted(module["ports"]):
        raise KitCellError(f"the ports {sorted(module['ports'])} of {top} are not {sorted(ports)}")
    nodes_of_ports = []
    for name in ports:
        for bit in module["ports"][name]["bits"]:
            nodes_of_ports.append(net(bit, f"port {name}"))
    if len(set(nodes_of_ports)) != len(nodes_of_ports):
        raise KitCellError(f"ports of {top} share a net")

    lines = [f"* {top} as kit standard cells, written by lismon/kit_cells.py from {origin}",
             f".subckt {top} {' '.join(nodes_of_ports)} vdd vss"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise KitCellError(f"cell {name} is a {kind}, which the kit's SPICE file lacks")
        connections = cell["connections"]
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLY_NETS[pin])
                continue
            bits = connections.get(pin)
            if bits is None and pin in OUTPUT_PINS:
                # clock tree dummy loads leave their output open
                nodes.append(f"open_{index}_{pin}")
                continue
            if bits is None or len(bits) != 1:
                raise KitCellError(f"pin {pin} of {name} ({kind}) is not connected to one net")
            nodes.append(net(bits[0], f"pin {pin} of {name}"))
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise KitCellError(f"{name} ({kind}) has pins {sorted(unknown)} that the kit's subcircuit lacks")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    bits_of = {name: port["bits"] for name, port in module.get("netnames", {}).items()}
    bits_of.update({name: port["bits"] for name, port in module["ports"].items()})
    lines.append("* routed wire capacitance")
    for name, farads in sorted(wires.items()):
        bits = bits_of.get(name)
        if bits is None or len(bits) != 1:
            raise KitCellError(f"the routed net {name} is not a net of {top}")
        node = net(bits[0], f"net {name}")
        lines.append(f"xcw_{node} {node} vss cparasitic c={farads * 1e15:.4g}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# whole logic

LOGIC_PINS = "clk rst_n wake enable preset clamp track ready vddd vssa"


def logic_subcircuit(routed, power, origins):
    """lismon_logic: the always-on part and header of power with the routed sequencer on vddd_seq."""
    for name, text in (("lismon_seq", routed), ("lismon_power", power)):
        if not re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE | re.IGNORECASE):
            raise KitCellError(f"no subcircuit {name} to build lismon_logic from")
    wrapper = f"""
.subckt lismon_logic {LOGIC_PINS}
xpower clk rst_n wake seq_enable seq_preset seq_clamp seq_track seq_ready seq_live
+ seq_clk seq_rst_n enable preset clamp track ready vddd vddd_seq vssa lismon_power
xseq seq_clk seq_rst_n wake seq_enable seq_preset seq_clamp seq_track seq_ready seq_live vddd_seq vssa lismon_seq
.ends lismon_logic
"""
    return "\n".join([f"* lismon_logic, written by lismon/kit_cells.py from {' and '.join(origins)}",
                      power.rstrip(), "", routed.rstrip(), wrapper])


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "verilog":
            source = Path(argv[2]).read_text()
            kit_source = (library() / "verilog" / "sg13g2_stdcell.v").read_text()
            text = verilog_models(instantiated_cells(source), kit_source)
        elif len(argv) == 7 and argv[1] == "spice":
            netlist = json.loads(Path(argv[2]).read_text())
            wires = spef_capacitance(Path(argv[3]).read_text())
            pins = spice_pins((library() / "spice" / "sg13g2_stdcell.spice").read_text())
            text = spice_subcircuit(netlist, argv[4], pins, argv[2], argv[5].split(","), wires)
        elif len(argv) == 5 and argv[1] == "logic":
            text = logic_subcircuit(Path(argv[2]).read_text(), Path(argv[3]).read_text(), argv[2:4])
        else:
            print("usage: python3 -m lismon.kit_cells verilog SOURCE OUT\n"
                  "       python3 -m lismon.kit_cells logic ROUTED.spice POWER.spice OUT\n"
                  "       python3 -m lismon.kit_cells spice NETLIST.json NETLIST.spef TOP PORT,PORT,... OUT",
                  file=sys.stderr)
            return 2
    except (KitCellError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"kit cells: {error}", file=sys.stderr)
        return 1
    Path(argv[-1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
