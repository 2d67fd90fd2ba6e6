"""The kit's standard cells around the sequencer: Verilog models for Icarus, and the synthesised
netlist as a SPICE subcircuit of kit cells."""

import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}

# estimated wire load of a net in the sequencer: a short route plus a share for each cell pin on it
WIRE_BASE_F = 1e-15
WIRE_PIN_F = 0.5e-15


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
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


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


def spice_subcircuit(netlist, top, pins, origin):
    """The module top of a Yosys JSON netlist as a subcircuit whose ports are the module's, then
    vdd and vss."""
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise KitCellError(f"the netlist has no module {top}")
    names = _net_names(module)

    def net(bit, where):
        if not isinstance(bit, int):
            raise KitCellError(f"{where} is tied to the constant {bit!r}, which needs a tie cell")
        return names.get(bit, f"net{bit}")

    ports = []
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            ports.append(net(bit, f"port {name}"))
    if len(set(ports)) != len(ports):
        raise KitCellError(f"ports of {top} share a net")

    lines = [f"* {top} as kit standard cells, written by lismon/kit_cells.py from {origin}",
             f".subckt {top} {' '.join(ports)} vdd vss"]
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
            if bits is None or len(bits) != 1:
                raise KitCellError(f"pin {pin} of {name} ({kind}) is not connected to one net")
            nodes.append(net(bits[0], f"pin {pin} of {name}"))
        unknown = set(connections) - set(pins[kind])
        if unknown:
            raise KitCellError(f"{name} ({kind}) has pins {sorted(unknown)} that the kit's subcircuit lacks")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    pin_count = {}
    for line in lines[2:]:
        for node in line.split()[1:-1]:
            if node not in SUPPLY_NETS.values():
                pin_count[node] = pin_count.get(node, 0) + 1
    lines.append("* estimated wire loads")
    for node, count in sorted(pin_count.items()):
        farads = WIRE_BASE_F + WIRE_PIN_F * count
        lines.append(f"xcw_{node} {node} vss cparasitic c={farads * 1e15:.3g}f")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "verilog":
            source = Path(argv[2]).read_text()
            kit_source = (library() / "verilog" / "sg13g2_stdcell.v").read_text()
            text = verilog_models(instantiated_cells(source), kit_source)
        elif len(argv) == 5 and argv[1] == "spice":
            netlist = json.loads(Path(argv[2]).read_text())
            pins = spice_pins((library() / "spice" / "sg13g2_stdcell.spice").read_text())
            text = spice_subcircuit(netlist, argv[3], pins, argv[2])
        else:
            print("usage: python3 -m lismon.kit_cells verilog SOURCE OUT\n"
                  "       python3 -m lismon.kit_cells spice NETLIST.json TOP OUT", file=sys.stderr)
            return 2
    except (KitCellError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"kit cells: {error}", file=sys.stderr)
        return 1
    Path(argv[-1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
