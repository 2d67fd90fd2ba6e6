#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "seq"
RTL = ROOT / "rtl" / "lismon_seq.sv"
POWER = ROOT / "rtl" / "lismon_power.sv"
GATED = ROOT / "tb" / "lismon_gated.sv"

# Both benches stop themselves by cycle count. This limit only catches a
# simulator that hangs without advancing time.
HANG_SECONDS = 600


class BenchError(Exception):
    pass


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True,
                                text=True, timeout=HANG_SECONDS)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {command[0]}: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} hung, see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with "
                         f"{result.returncode}, see {log}")
    return result.stdout


def figure(text, name, log):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found "
                         f"{len(values)}, see {log}")
    return int(values[0])


def kit_models():
    """The kit's own models of the cells that the RTL instantiates, and the kit's primitives."""
    models = BUILD / "kit_models.v"
    run([sys.executable, "-m", "lismon.kit_cells", "verilog", RTL, models],
        BUILD / "kit_models.log")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    primitives = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"
    if not primitives.is_file():
        raise BenchError(f"{primitives} is missing")
    return [models, primitives]


def simulate(top, source):
    image = BUILD / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", image, "-s", top, RTL, POWER, GATED,
         ROOT / "tb" / source, *kit_models()], BUILD / f"{top}.build.log")
    log = BUILD / f"{top}.log"
    output = run(["vvp", "-n", image], log)
    if figure(output, "checks", log) == 0:
        raise BenchError(f"{top} compared nothing, see {log}")
    return output, log


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        output, log = simulate("lismon_seq_tb", "lismon_seq_tb.sv")
        failures = figure(output, "failures", log)
        output, log = simulate("lismon_seq_reset_tb", "lismon_seq_reset_tb.sv")
        unknown_outputs = figure(output, "unknown_outputs", log)
    except BenchError as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
