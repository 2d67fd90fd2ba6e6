"""The product's wake cycle, from the counts of the sequencer's RTL, for every bench that times a wake."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lismon_seq.sv"
COSIM = ROOT / "tb" / "lismon_seq_cosim.sv"
TRIM_CONTROL = ROOT / "benches" / "trim_static.control"
SEQUENCED_BENCH = ROOT / "benches" / "sequenced.spice"

PERIOD = 100e-9
HOLD_CYCLES = 1
HELD_AFTER_READY = 2e-6

# the rail's rise and the two synchronisers take 0.4 to 0.5 us from the wake edge to the first
# Start edge, and every bench timeline allows the shorter figure plus its own spare
POWER_UP = 0.4e-6

# trim: sleep, then one product cycle from a clock edge, read 2 us after ready
TRIM_SLEEP = 0.1e-6
TRIM_TAIL = 0.1e-6

BLOCK_BEGIN = "* product cycle, written by python3 -m lismon.cycle from rtl/lismon_seq.sv"
BLOCK_END = "* end of product cycle"


def parameter(text, name):
    match = re.search(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not match:
        raise ValueError(f"no default for {name} in the sequencer's RTL")
    return int(match.group(1))


def counts(text):
    """Start and Settle cycles of the sequencer, from the defaults of its RTL parameters."""
    return parameter(text, "START_CYCLES"), parameter(text, "SETTLE_CYCLES")


def long_count(text):
    """Settle cycles of the long sequencer beside the product's in the co-simulation wrapper."""
    match = re.search(r"lismon_seq\s*#\s*\(\s*\.SETTLE_CYCLES\s*\(\s*(\d+)\s*\)\s*\)\s*long_settle\b", text)
    if not match:
        raise ValueError("no long settle count in the co-simulation wrapper")
    return int(match.group(1))


def clock_period(text):
    """The period of the bench clock vclk of a deck, in seconds."""
    match = re.search(r"^vclk\s+\S+\s+\S+\s+pulse\(([^)]*)\)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ValueError("no vclk pulse in the deck")
    fields = match.group(1).split()
    if len(fields) != 7:
        raise ValueError(f"vclk pulse has {len(fields)} fields, expected 7")
    return spice_number(fields[6])


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?s?", text.lower())
    if not match:
        raise ValueError(f"{text} is not a number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def up_to_period(time):
    """time rounded up to a whole number of clock periods, so every wake meets the clock alike."""
    return math.ceil(time / PERIOD - 1e-6) * PERIOD


class Cycle:
    """Phase lengths of a product wake and the bench times that follow from them."""

    def __init__(self, start_cycles, settle_cycles, long_cycles=None):
        if start_cycles < 1 or settle_cycles < 1:
            raise ValueError(f"counts {start_cycles} and {settle_cycles} are not a product cycle")
        self.start_cycles = start_cycles
        self.settle_cycles = settle_cycles
        self.long_cycles = long_cycles
        self.start = start_cycles * PERIOD
        self.settle = settle_cycles * PERIOD
        self.hold = HOLD_CYCLES * PERIOD

    def ready_after_request(self, settle_cycles=None):
        """Latest expected ready after the wake edge, with the shorter power-up."""
        settle = self.settle_cycles if settle_cycles is None else settle_cycles
        return POWER_UP + (self.start_cycles + settle + HOLD_CYCLES) * PERIOD

    def trim_times(self):
        """Edges of the trim's one product cycle from a sleeping receiver, the read instant and the
        end of the run."""
        start = TRIM_SLEEP
        release = start + self.start
        hold = release + self.settle
        ready = hold + self.hold
        read = ready + HELD_AFTER_READY
        return {"ten": start, "trelease": release, "thold": hold, "tready": ready, "tread": read,
                "tstop": read + TRIM_TAIL}


def product():
    """The product cycle of the RTL in this tree, with the long count of the co-simulation."""
    start_cycles, settle_cycles = counts(RTL.read_text())
    return Cycle(start_cycles, settle_cycles, long_count(COSIM.read_text()))


def trim_block(cycle):
    """The lines of trim_static.control that carry the product cycle."""
    times = cycle.trim_times()
    lines = [BLOCK_BEGIN,
             f"* Start {cycle.start_cycles} and Settle {cycle.settle_cycles} cycles of {PERIOD * 1e9:.0f} ns, "
             f"Hold {HOLD_CYCLES}"]
    for name in ("ten", "trelease", "thold", "tready"):
        lines.append(f"alterparam {name}={times[name] * 1e9:.0f}n")
    lines.append(f"alias trim_trial tran 10n {times['tstop'] * 1e9:.0f}n")
    lines.append(f"alias trim_read meas tran trial_held find v(vout) at={times['tread'] * 1e9:.0f}n")
    lines.append(BLOCK_END)
    return "\n".join(lines)


def with_trim_block(text, cycle):
    """text of trim_static.control with its cycle block made from cycle."""
    pattern = re.compile(rf"^{re.escape(BLOCK_BEGIN)}$.*?^{re.escape(BLOCK_END)}$", re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"the trim control has {len(found)} product cycle blocks, expected one")
    return pattern.sub(lambda _: trim_block(cycle), text)


def stale(cycle=None):
    """The bench files whose cycle differs from the counts of the RTL."""
    cycle = cycle or product()
    found = []
    text = TRIM_CONTROL.read_text()
    if with_trim_block(text, cycle) != text:
        found.append(TRIM_CONTROL)
    if abs(clock_period(SEQUENCED_BENCH.read_text()) - PERIOD) > 1e-15:
        found.append(SEQUENCED_BENCH)
    return found


def main(argv):
    if len(argv) != 2 or argv[1] not in ("write", "check"):
        print("usage: python3 -m lismon.cycle {write|check}", file=sys.stderr)
        return 2
    try:
        cycle = product()
        if argv[1] == "write":
            TRIM_CONTROL.write_text(with_trim_block(TRIM_CONTROL.read_text(), cycle))
        files = stale(cycle)
    except (OSError, ValueError) as error:
        print(f"lismon.cycle: {error}", file=sys.stderr)
        return 1
    for path in files:
        print(f"{path.relative_to(ROOT)} does not follow Start {cycle.start_cycles} and Settle "
              f"{cycle.settle_cycles}", file=sys.stderr)
    return 1 if files else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
