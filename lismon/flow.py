"""The sequencer through the OpenROAD flow, from scratch in the bench's folder, with its slack at
the slow and fast Liberty corners, its detailed-route violations and its cells."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
RESULTS = Path("results/ihp-sg13g2/lismon_seq/base")
ROUTE_METRICS = Path("logs/ihp-sg13g2/lismon_seq/base/5_2_route.json")
ROUTE_ERRORS = "detailedroute__route__drc_errors"
CLOCK_GATE = "clock port load: clock_gate/A sg13g2_or2_1"


class FlowError(RuntimeError):
    """A flow step that failed, or a report that cannot be read."""


def report_values(text):
    """{name: value} of the report script's 'name = number' lines."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"unreadable report line: {line.strip()}") from None
    names = [f"{kind}_slack_{corner}" for kind in ("setup", "hold") for corner in CORNERS]
    missing = [name for name in names + ["cells", "cell_area_um2", "clock_port_loads"] if name not in values]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")

    # In Sleep only the OR may switch on the running clock, so the flow must leave clk to it alone.
    loads = [line.strip() for line in text.splitlines() if line.startswith("clock port load:")]
    if values["clock_port_loads"] != 1 or loads != [CLOCK_GATE]:
        raise FlowError(f"clk reaches more than the clock gate's A pin: {loads}")
    return values


def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        count = metrics[ROUTE_ERRORS]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise FlowError(f"the detailed route's metrics have no {ROUTE_ERRORS}") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_ERRORS} is {count!r}")
    return count


def figures(values, violations, runtime):
    result = {}
    for kind in ("setup", "hold"):
        result[f"{kind}_slack_ns"] = min(values[f"{kind}_slack_{corner}"] for corner in CORNERS)
        for corner in CORNERS:
            result[f"{kind}_slack_{corner}_ns"] = values[f"{kind}_slack_{corner}"]
    result["route_violations"] = violations
    result["cells"] = int(values["cells"])
    result["cell_area_um2"] = values["cell_area_um2"]
    result["runtime_s"] = round(runtime)
    return result


def run(command, log, environment=None):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                              env=environment)
    if done.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {done.returncode}, see {log}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work = folder / "flow"
        start = time.monotonic()
        run([ROOT / "flow" / "run.sh", work], folder / "flow.log")
        runtime = time.monotonic() - start

        environment = dict(os.environ, FLOW_RESULTS=str(work / RESULTS))
        run(["openroad", "-no_init", "-exit", ROOT / "flow" / "report.tcl"], folder / "report.log", environment)
        values = report_values((folder / "report.log").read_text())
        violations = route_violations((work / ROUTE_METRICS).read_text())
    except (FlowError, KeyError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures(values, violations, runtime).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
