"""Bench sources of the supply testbench: the supply ramps, the 10 MHz clock, the reset and wake
levels, and a pacing level that tells the post script how finely each stretch was stepped."""

import sys
from pathlib import Path

from lismon.cycle import PERIOD, counts

EDGE = 2e-9
SETTLE = 2.5e-9
RTL = Path(__file__).resolve().parent.parent / "rtl" / "lismon_seq.sv"

# corner spacing along a clock edge and the 2.5 ns after it, by pacing. ngspice cuts the step to a
# tenth of the spacing after every corner, so the spacing sets the cost of an edge.
FINE = 0.1e-9
MEDIUM = 0.25e-9
RAIL_SPACING = 0.5e-9
PACING_LEVEL = {"coarse": 0.0, "medium": 0.5, "fine": 1.0, "rail": 1.0}

# supply bench timeline. Every node starts discharged and the supplies ramp up with reset held.
# Reset is released and Sleep is read before the wake. The sequencer's rail is up only from the wake
# to ready, and outside that only the always-on gates switch, at reset release and the wake's fall.
RAMP = 100e-9
RAMP_STEP = 1e-9
RESET_RELEASE = 233e-9
RESET_CYCLES = 1
SLEEP_DELAY = 1.5e-6
WINDOW = 1.3e-6
ACTIVE_SPAN = 0.6e-6
SYNC_CYCLES = 3
READY_MARGIN = 3
FALL_CYCLES = 2
WAKE_OFFSET = 17e-9

# The wake's rising edge is combed for RAIL_COMB, while the header charges the sequencer's rail and
# its decoupling. With the usual 4.5 ns comb the run stalled there at ff_hot (timestep too small).
RAIL_COMB = 60e-9

# The rail's rise, the reset and isolation release and the first Start edge are stepped finely. With
# medium steps there the run stalled at ff_hot as isolation released (timestep too small).
POWER_UP_CYCLES = 4

# After ready the header opens and the rail falls through its pull-down for tens of nanoseconds,
# away from any clock edge, so both clock edges there are combed through the whole half period.
RAIL_FALL_CYCLES = 2

# The first rising edge of that stretch raises ready, and the ready hold then opens the header and
# resets the sequencer's flops as its rail begins to fall, 4.7 ns after the edge at ff, 1.08 V and
# 70 C. With the fine comb ending at 4.5 ns the run stopped there (timestep too small), so that edge
# keeps fine corners for READY_EDGE.
READY_EDGE = 8e-9


def timeline(start_cycles, settle_cycles):
    """Bench times of the supply run, fitted to the counts. The windows themselves are read from the
    waveforms, and the pacing level lets the post script check that every switching event fell in a
    finely stepped stretch."""
    wake_rise = RESET_RELEASE + SLEEP_DELAY + WINDOW + WAKE_OFFSET
    wake_rise = round(wake_rise / PERIOD) * PERIOD + WAKE_OFFSET
    hold = wake_rise + (SYNC_CYCLES + start_cycles + settle_cycles) * PERIOD
    ready = hold + PERIOD
    wake_fall = round((ready + SLEEP_DELAY + WINDOW) / PERIOD) * PERIOD + WAKE_OFFSET
    stop = wake_fall + (SYNC_CYCLES + 1) * PERIOD + SLEEP_DELAY + WINDOW
    stop = round(stop / PERIOD) * PERIOD
    stretches = [
        (RESET_RELEASE - PERIOD, RESET_RELEASE + RESET_CYCLES * PERIOD, "medium"),
        (wake_rise - PERIOD, wake_rise + POWER_UP_CYCLES * PERIOD, "fine"),
        (wake_rise + POWER_UP_CYCLES * PERIOD, hold - ACTIVE_SPAN - PERIOD, "medium"),
        (hold - ACTIVE_SPAN - PERIOD, hold, "fine"),
        (hold, ready + RAIL_FALL_CYCLES * PERIOD, "rail"),
        (ready + RAIL_FALL_CYCLES * PERIOD, ready + READY_MARGIN * PERIOD, "medium"),
        (wake_fall - PERIOD, wake_fall + FALL_CYCLES * PERIOD, "medium"),
    ]
    return {"wake_rise": wake_rise, "wake_fall": wake_fall, "stop": stop, "stretches": stretches}


def pacing_at(stretches, time):
    for begin, end, pacing in stretches:
        if begin <= time < end:
            return pacing
    return "coarse"


def comb(start, spacing, length=EDGE + SETTLE):
    """Corner times of one edge and the settling time after it, from the edge's start."""
    if spacing is None:
        return [start, start + EDGE]
    count = round(length / spacing)
    times = [start + index * spacing for index in range(count + 1)]
    if not any(abs(time - start - EDGE) < 1e-15 for time in times):
        times.append(start + EDGE)
    return sorted(times)


def clock_corners(stop, stretches):
    """The clock as explicit corners: falling edges at whole periods, rising edges half a period later."""
    spacing = {"coarse": None, "medium": MEDIUM, "fine": FINE, "rail": RAIL_SPACING}
    corners = []
    ready_edge = None
    for index in range(round(stop / (PERIOD / 2))):
        start = index * PERIOD / 2
        falling = index % 2 == 0
        pacing = pacing_at(stretches, start)
        if pacing == "rail":
            if ready_edge is None and not falling:
                ready_edge = start
            fine = READY_EDGE if start == ready_edge else EDGE + SETTLE
            times = comb(start, FINE, fine)
            times += comb(start + fine, RAIL_SPACING, PERIOD / 2 - fine - RAIL_SPACING)[1:]
        else:
            times = comb(start, spacing[pacing])
        for time in sorted(set(times)):
            fraction = min(1.0, (time - start) / EDGE)
            corners.append((time, 1 - fraction if falling else fraction))
    corners.append((stop, 0.0 if round(stop / (PERIOD / 2)) % 2 else 1.0))
    return corners


def level_corners(edges, rising_length=EDGE + SETTLE):
    """A level that starts low and toggles at each time in edges, with 2 ns edges combed finely, each
    rising edge for rising_length."""
    corners = [(0.0, 0.0)]
    level = 0.0
    for start in edges:
        if start <= corners[-1][0]:
            raise ValueError("edges must rise in time and leave room for each ramp")
        target = 1.0 - level
        times = comb(start, FINE)
        if target and rising_length > EDGE + SETTLE:
            times += comb(start + EDGE + SETTLE, RAIL_SPACING, rising_length - EDGE - SETTLE)[1:]
        for time in sorted(set(times)):
            fraction = min(1.0, (time - start) / EDGE)
            corners.append((time, level + (target - level) * fraction))
        level = target
    return corners


def pacing_corners(stop, stretches):
    """The pacing level of each stretch, stepping 10 ps before the next stretch begins."""
    bounds = sorted({0.0, stop} | {time for begin, end, _ in stretches for time in (begin, end) if 0 < time < stop})
    corners = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        level = PACING_LEVEL[pacing_at(stretches, begin)]
        corners += [(begin, level), (end - 10e-12, level)]
    return corners


def ramp_corners():
    """Supplies from zero to full in RAMP with a corner every RAMP_STEP. With corners at the ends
    alone the run stalled in the ramp at ss_cold."""
    count = round(RAMP / RAMP_STEP)
    return [(index * RAMP_STEP, index / count) for index in range(count + 1)]


def source(name, node, corners, scale):
    """A PWL source, five corners a line."""
    text = [f"{time * 1e9:.2f}n {{{scale}*{level:.3f}}}" for time, level in corners]
    lines = [" ".join(text[index:index + 5]) for index in range(0, len(text), 5)]
    return f"{name} {node} 0 pwl(\n+ " + "\n+ ".join(lines) + ")\n"


def periodic_source(name, node, supply="vddd"):
    """A free-running clock with every edge combed finely, as one period repeated (r=0), for short
    characterisation runs."""
    corners = []
    for start, falling in ((0.0, True), (PERIOD / 2, False)):
        for time in comb(start, FINE):
            fraction = min(1.0, (time - start) / EDGE)
            corners.append((time, 1 - fraction if falling else fraction))
    corners.append((PERIOD, 1.0))
    text = " ".join(f"{time * 1e9:.2f}n {{{supply}*{level:.2f}}}" for time, level in corners)
    return f"{name} {node} 0 pwl({text}) r=0\n"


def bench(rtl_text):
    start_cycles, settle_cycles = counts(rtl_text)
    plan = timeline(start_cycles, settle_cycles)
    stop, stretches = plan["stop"], plan["stretches"]
    return "".join([
        "* bench supplies, clock, reset, wake and pacing, written by lismon/clock.py\n",
        f".param tstop={stop * 1e9:.0f}n\n",
        source("vdda", "vdda", ramp_corners(), "vdd"),
        source("vddd", "vddd", ramp_corners(), "vddd"),
        source("vbench", "vbench", ramp_corners(), "vddd"),
        source("vclk", "clk_src", clock_corners(stop, stretches), "vddd"),
        source("vrst", "rst_src", level_corners([RESET_RELEASE]), "vddd"),
        source("vwake", "wake_src", level_corners([plan["wake_rise"], plan["wake_fall"]], RAIL_COMB), "vddd"),
        source("vpacing", "pacing", pacing_corners(stop, stretches), "1"),
    ])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lismon.clock OUTPUT", file=sys.stderr)
        return 2
    try:
        text = bench(RTL.read_text())
    except (OSError, ValueError) as error:
        print(f"lismon.clock: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
