"""Decks for the command benches: signoff's header and cells, the lismon top level, and the kit's cells."""

import os
import re
import subprocess
from pathlib import Path

from lismon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SEQUENCER_IMAGE = ROOT / "build" / "seq" / "lismon_seq_cosim.vvp"
POWER_CELLS = ROOT / "cells" / "lismon_power.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INSTANCE = re.compile(r"^\s*x\S*\s+.*?\s(sg13g2_\w+)\s*(?:$|\s)", re.IGNORECASE | re.MULTILINE)

# ngspice reports these and still exits 0
FATAL_LINES = re.compile(r"^(error|.*unable to open|.*mismatched xspice|.*timestep too small|.*simulation\(s\) aborted)",
                         re.IGNORECASE | re.MULTILINE)


class Signoff:
    """The corner and the files that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, OSError, ValueError) as error:
            raise MeasureError(f"not run by signoff as a command bench: {error}") from error
        self.resistor_corner = os.environ.get("SIGNOFF_RES") or "typ"


def top_level():
    """The lismon subcircuit, without its includes: the blocks come from signoff's netlist."""
    lines = (ROOT / "cells" / "lismon.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def kit_cells(text):
    """The kit's standard cells that text instantiates and does not define."""
    defined = {name.lower() for name in SUBCIRCUIT.findall(text)}
    wanted = {name.lower() for name in INSTANCE.findall(text)} - defined
    if not wanted:
        return ""
    library = {}
    name = None
    for line in KIT_CELLS.read_text().splitlines():
        match = SUBCIRCUIT.match(line)
        if match:
            name = match.group(1).lower()
            library[name] = []
        if name:
            library[name].append(line)
            if line.lower().startswith(".ends"):
                name = None
    missing = wanted - set(library)
    if missing:
        raise MeasureError(f"kit cells not found: {', '.join(sorted(missing))}")
    return "\n".join("\n".join(library[name]) for name in sorted(wanted))


def deck(title, signoff, *parts):
    """A whole deck: title, corner header, blocks, top level, bench parts and the kit cells they use."""
    body = "\n".join([signoff.netlist, top_level(), *parts])
    return "\n".join([title, signoff.header, body, kit_cells(body), ".end", ""])


def bench_file(name):
    return (BENCHES / name).read_text()


def sequencer_link(folder):
    """Link the sequencer image into the run folder: ngspice lower-cases d_cosim's arguments."""
    if not SEQUENCER_IMAGE.is_file():
        raise MeasureError(f"{SEQUENCER_IMAGE} is missing: run make seq")
    link = folder / "sequencer.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(SEQUENCER_IMAGE)
    return "./sequencer.vvp"


def sequenced_fixture(folder):
    """benches/sequenced.spice with the sequencer's image linked and the always-on cells in line."""
    text = bench_file("sequenced.spice").replace("$ROOT/build/seq/lismon_seq_cosim.vvp", sequencer_link(folder))
    include = ".include $ROOT/cells/lismon_power.spice"
    if include not in text:
        raise MeasureError("benches/sequenced.spice does not include the always-on cells")
    return text.replace(include, POWER_CELLS.read_text())


def run(text, folder, name):
    """Run a deck in ngspice and return its output; any ngspice error raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasureError(f"ngspice is not on PATH: {error}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited {result.returncode} on {path}, see {name}.log")
    fatal = FATAL_LINES.search(output)
    if fatal:
        raise MeasureError(f"ngspice reported '{fatal.group(0).strip()}' on {path}, see {name}.log")
    return output


def printed(output, name):
    """The number that a deck printed as 'name = number'."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if not match:
        raise MeasureError(f"the deck printed no {name}")
    try:
        return float(match.group(1))
    except ValueError as error:
        raise MeasureError(f"{name} = {match.group(1)} is not a number") from error
