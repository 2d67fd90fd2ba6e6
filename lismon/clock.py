"""Bench sources for the sequencer at transistor level: the 10 MHz clock and the reset and wake
levels, as PWL sources whose corners fall every 0.1 ns on each edge."""

import sys

PERIOD = 100e-9
EDGE = 2e-9
RISE = 50e-9
STEP = 0.1e-9
SETTLE = 2.5e-9

# supply bench: reset released, then one wake held 3 us into Ready
RESET_RELEASE = 333e-9
WAKE_EDGES = [617e-9, 8517e-9]


def points():
    """One period from the falling edge at 0: low, rising at 50 ns, high until the next fall."""
    times = [i * STEP for i in range(round((EDGE + SETTLE) / STEP) + 1)]
    times += [RISE + i * STEP for i in range(round((EDGE + SETTLE) / STEP) + 1)]
    result = []
    for time in times:
        if time < RISE:
            level = max(0.0, 1 - time / EDGE)
        else:
            level = min(1.0, (time - RISE) / EDGE)
        result.append((time, level))
    result.append((PERIOD, 1.0))
    return result


def source(name, node, supply="vddd"):
    corners = " ".join(f"{time * 1e9:.2f}n {{{supply}*{level:.2f}}}" for time, level in points())
    return f"{name} {node} 0 pwl({corners}) r=0\n"


def level_source(name, node, edges, supply="vddd"):
    """A level that starts low and toggles at each time in edges, with 2 ns edges combed like the clock."""
    corners = [(0.0, 0.0)]
    level = 0.0
    for start in edges:
        if start <= corners[-1][0]:
            raise ValueError("edges must rise in time and leave room for each ramp")
        target = 1.0 - level
        for index in range(round((EDGE + SETTLE) / STEP) + 1):
            fraction = min(1.0, index * STEP / EDGE)
            corners.append((start + index * STEP, level + (target - level) * fraction))
        level = target
    text = " ".join(f"{time * 1e9:.2f}n {{{supply}*{value:.2f}}}" for time, value in corners)
    return f"{name} {node} 0 pwl({text})\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m lismon.clock OUTPUT", file=sys.stderr)
        return 2
    with open(argv[1], "w") as output:
        output.write("* bench clock, reset and wake, written by lismon/clock.py\n")
        output.write(source("vclk", "clk_src"))
        output.write(level_source("vrst", "rst_src", [RESET_RELEASE]))
        output.write(level_source("vwake", "wake_src", WAKE_EDGES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
