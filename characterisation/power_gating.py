"""Power gating of the sequencer at transistor level: the always-on gates' leakage one by one in Sleep
and in Ready, the header's leakage, the rail's drop while the sequencer runs, the charge the rail
takes at power-up, and the receiver's controls while the rail rises and falls."""

import re
import sys

import numpy as np

from lismon import clock, cycle, measure, spice
from lismon.measure import MeasureError

POWER_CELLS = spice.ROOT / "cells" / "lismon_power.spice"
LOGIC = spice.ROOT / "build" / "seq" / "lismon_logic.spice"

GATE_PINS = ("clk rst_n wake rail seq_enable seq_preset seq_clamp seq_track seq_ready seq_live "
             "header_off seq_clk seq_rst_n enable preset clamp track ready").split()
OUTPUTS = ["enable", "preset", "clamp", "track", "ready"]

# wake cycles of the transient: one that aborts in Start, one shorter than the rail's rise, and one
# that runs to Ready and falls
ABORT_WAKE = (0.217e-6, 1.217e-6)
SHORT_WAKE = (1.617e-6, 1.627e-6)
FULL_WAKE = 2.017e-6


def gates_body(text):
    """The instance lines of lismon_power_gates."""
    match = re.search(r"^\.subckt lismon_power_gates\b.*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasureError("cells/lismon_power.spice has no lismon_power_gates")
    lines = [line for line in match.group(1).splitlines() if line.startswith("x")]
    if not lines:
        raise MeasureError("lismon_power_gates has no gates")
    return lines


def metered_gates(lines):
    """Each always-on gate on its own ammeter from vddd, so its leakage can be read alone."""
    out = []
    names = []
    for line in lines:
        fields = line.split()
        if fields[-3:-1] != ["vddd", "vssa"]:
            raise MeasureError(f"gate line without vddd vssa: {line}")
        name = fields[0][1:]
        names.append(name)
        nodes = ["vddd_seq" if node == "rail" else node for node in fields[1:-3]]
        out.append(" ".join([fields[0], *nodes, f"vdd_{name}", "0", fields[-1]]))
        out.append(f"vm_{name} vddd vdd_{name} 0")
    return names, out


# The rail with its decoupling stalls the operating point at ss_cold unless it starts near ground,
# where the header's off state leaves it.
RAIL_NODESET = ".nodeset v(vddd_seq)=0"


def deck_text(signoff, names, gates, analysis):
    logic = LOGIC.read_text()
    if ".subckt lismon_seq " not in logic:
        raise MeasureError(f"{LOGIC} lacks the routed sequencer: run make seq")
    body = "\n".join([
        logic,
        "vddd vddd 0 {vddd}",
        "vmh vddd vddd_header 0",
        "* header, always-on gates and the routed sequencer, as lismon_logic joins them",
        "xheader vddd_header vddd_seq header_off 0 lismon_header",
        "xseq seq_clk seq_rst_n wake seq_enable seq_preset seq_clamp seq_track seq_ready seq_live vddd_seq 0 lismon_seq",
        *gates,
        "* controls load the receiver's inputs",
        *[f"xload_{name} load_{name} {name} vddd 0 sg13g2_inv_1" for name in OUTPUTS],
        RAIL_NODESET,
        analysis,
    ])
    return "\n".join(["lismon power gating at transistor level", signoff.header, body, spice.kit_cells(body), ".end", ""])


# The rail rises after the wake edge, not on it, so the wake source keeps its corners for longer than
# the clock's.
RAIL_COMB = 60e-9


def wake_source(edges):
    """Wake toggling at each time in edges, with 2 ns edges and a corner every 0.1 ns for RAIL_COMB or up
    to the next edge."""
    corners = [(0.0, 0.0)]
    level = 0.0
    for start, following in zip(edges, [*edges[1:], float("inf")]):
        if following - start < clock.EDGE + clock.FINE:
            raise MeasureError("wake edges closer than the length of an edge")
        target = 1.0 - level
        span = min(RAIL_COMB, following - start - clock.FINE)
        for index in range(round(span / clock.FINE) + 1):
            fraction = min(1.0, index * clock.FINE / clock.EDGE)
            corners.append((start + index * clock.FINE, level + (target - level) * fraction))
        level = target
    if any(later[0] <= earlier[0] for earlier, later in zip(corners, corners[1:])):
        raise MeasureError("wake edges closer than the rail's comb")
    text = " ".join(f"{time * 1e9:.2f}n {{vddd*{value:.2f}}}" for time, value in corners)
    return f"vwake wake_src 0 pwl({text})"


def kit_buffered(name, source):
    return f"v{name} {name}_src 0 {source}\nxbuf_{name} {name} {name}_src vddd 0 sg13g2_buf_1"


def leakage(signoff, names, gates):
    """Per-gate and header currents in Sleep with clk low and with clk high. Ready is a latch state,
    so it is read from the transient."""
    states = {
        "sleep_clk_low": ("0", "0"),
        "sleep_clk_high": ("0", "{vddd}"),
    }
    results = {}
    for state, (wake, clock) in states.items():
        meters = " ".join(f"i(vm_{name})" for name in names)
        analysis = "\n".join([
            kit_buffered("wake", f"dc {wake}"), kit_buffered("rst_n", "dc {vddd}"), kit_buffered("clk", f"dc {clock}"),
            ".control", "set num_threads=1", "op",
            f"print {meters} i(vmh) v(vddd_seq) v(ready) v(header_off) v(preset) v(enable)",
            ".endc"])
        output = spice.run(deck_text(signoff, names, gates, analysis), signoff.folder, state)
        values = {}
        for name in names + ["vmh"]:
            values[name] = spice.printed(output, f"i(vm_{name})" if name != "vmh" else "i(vmh)")
        for node in ("vddd_seq", "ready", "header_off", "preset", "enable"):
            values[node] = spice.printed(output, f"v({node})")
        results[state] = values
    return results


def transient(signoff, names, gates):
    """Power-up, abort, a wake shorter than the rail's rise, and a whole wake to Ready and back."""
    edges = [*ABORT_WAKE, *SHORT_WAKE, FULL_WAKE]
    meters = " ".join(f"i(vm_{name})" for name in names)
    # the run stops as ready rises, so this is a bound
    stop = FULL_WAKE + cycle.product().ready_after_request() + 1e-6
    analysis = "\n".join([
        # Sources with a corner every 0.1 ns along each edge and a 1 pC charge floor, as in the supply
        # bench, keep ngspice from stalling where the flops switch.
        ".option chgtol=1e-12",
        wake_source(edges), "xbuf_wake wake wake_src vddd 0 sg13g2_buf_1",
        kit_buffered("rst_n", "dc {vddd}"),
        clock.periodic_source("vclk", "clk_src").strip(), "xbuf_clk clk clk_src vddd 0 sg13g2_buf_1",
        ".control", "set num_threads=1",
        f"save v(vddd_seq) v(wake) v(header_off) v(seq_rst_n) v(seq_live) v(iso) i(vmh) {' '.join('v(' + n + ')' for n in OUTPUTS)} {meters}",
        # The rail's fall after ready stops ngspice with timestep too small at ss_cold, where no source
        # corner is near, so the run ends as ready rises and Ready is read in its own run.
        f"stop when v(ready) > {signoff.vdd / 2:.4g}",
        f"tran 1n {stop:.6g}",
        "write power_gating.raw",
        ".endc"])
    spice.run(deck_text(signoff, names, gates, analysis), signoff.folder, "transient")
    wanted = ["v(vddd_seq)", "v(wake)", "v(header_off)", "v(seq_rst_n)", "v(seq_live)", "v(iso)", "i(vmh)"]
    wanted += [f"v({name})" for name in OUTPUTS] + [f"i(vm_{name})" for name in names]
    return measure.read_raw(signoff.folder / "power_gating.raw", wanted)


def ready_state(signoff, names, gates):
    """Ready with wake high: the hold set from the start, clk running, 0.5 us."""
    meters = " ".join(f"i(vm_{name})" for name in names)
    analysis = "\n".join([
        ".option chgtol=1e-12",
        f".ic v(hold)={signoff.vdd:.4g} v(hold_n)=0",
        kit_buffered("wake", "dc {vddd}"), kit_buffered("rst_n", "dc {vddd}"),
        clock.periodic_source("vclk", "clk_src").strip(), "xbuf_clk clk clk_src vddd 0 sg13g2_buf_1",
        ".control", "set num_threads=1",
        f"save v(vddd_seq) v(ready) i(vmh) {meters}",
        "tran 1n 0.5u",
        "write ready_state.raw",
        ".endc"])
    spice.run(deck_text(signoff, names, gates, analysis), signoff.folder, "ready_state")
    wanted = ["v(vddd_seq)", "v(ready)", "i(vmh)"] + [f"i(vm_{name})" for name in names]
    data = measure.read_raw(signoff.folder / "ready_state.raw", wanted)
    return window_currents(data, names, 0.3e-6, 0.5e-6)


def window_currents(data, names, start, stop):
    """Mean current of each gate and of the header over a window, with the clock running."""
    time = data["axis"]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"the record has too few points from {start:g} to {stop:g} s")
    span = time[keep][-1] - time[keep][0]
    values = {}
    for name in names + ["h"]:
        values[name] = float(np.trapezoid(data[f"i(vm{'_' + name if name != 'h' else 'h'})"][keep], time[keep])) / span
    values["vddd_seq"] = float(np.mean(data["v(vddd_seq)"][keep]))
    values["ready"] = float(np.mean(data["v(ready)"][keep]))
    return values


def transient_figures(data, vdd):
    time = data["axis"]
    rail = data["v(vddd_seq)"]
    half = vdd / 2
    figures = {}

    # The reset is released once the rail sense sees the rail, part way up. The header's drop is read
    # while the sequencer runs, from live until ready.
    live = data["v(seq_live)"]
    release = measure.crossing(time, data["v(seq_rst_n)"], half, rising=True, after=FULL_WAKE)
    figures["rail_at_release_v"] = float(np.interp(release, time, rail))
    started = measure.crossing(time, live, half, rising=True, after=FULL_WAKE)
    ready = measure.crossing(time, data["v(ready)"], half, rising=True, after=FULL_WAKE)
    running = (time > started) & (time < ready)
    figures["header_drop_peak_mv"] = (vdd - np.min(rail[running])) * 1e3
    figures["header_drop_mean_mv"] = (vdd - np.mean(rail[running])) * 1e3
    figures["header_peak_ua"] = np.max(data["i(vmh)"][running]) * 1e6
    figures["rail_mean_ua"] = float(np.trapezoid(data["i(vmh)"][running], time[running])
                                     / (time[running][-1] - time[running][0])) * 1e6

    # rail rise: header on to 90% of the supply, and the charge it took
    header_on = measure.crossing(time, data["v(header_off)"], half, rising=False, after=FULL_WAKE)
    rail_up = measure.crossing(time, rail, 0.9 * vdd, rising=True, after=header_on)
    figures["rail_rise_ns"] = (rail_up - header_on) * 1e9
    charging = (time >= header_on) & (time <= rail_up + 20e-9)
    charge = float(np.trapezoid(data["i(vmh)"][charging], time[charging]))
    figures["rail_charge_pc"] = charge * 1e12
    figures["rail_capacitance_pf"] = charge / vdd * 1e12
    figures["wake_to_live_ns"] = (started - FULL_WAKE) * 1e9

    # controls while isolated, from 10 ns after the isolation is asserted until it is released, and
    # ready until the whole wake's ready
    iso = data["v(iso)"] > half
    settled = np.interp(time - 10e-9, time, data["v(iso)"]) > half
    isolated = iso & settled & (time > 10e-9)
    worst = 0.0
    for name in ("enable", "clamp", "track"):
        worst = max(worst, float(np.max(data[f"v({name})"][isolated])))
    worst = max(worst, vdd - float(np.min(data["v(preset)"][isolated])))
    worst = max(worst, float(np.max(data["v(ready)"][isolated & (time < ready)])))
    figures["isolated_glitch_mv"] = worst * 1e3
    return figures


def main():
    try:
        signoff = spice.Signoff()
        names, gates = metered_gates(gates_body(POWER_CELLS.read_text()))
        states = leakage(signoff, names, gates)
        for state, values in states.items():
            gate_total = sum(values[name] for name in names)
            print(f"{state}_gates_na = {gate_total * 1e9:.4g}")
            print(f"{state}_header_na = {values['vmh'] * 1e9:.4g}")
            print(f"{state}_rail_mv = {values['vddd_seq'] * 1e3:.4g}")
            print(f"{state}_ready_v = {values['ready']:.4g}")
            for name in names:
                print(f"{state}_{name}_pa = {values[name] * 1e12:.4g}")
        data = transient(signoff, names, gates)
        windows = {"sleep_clk_running": window_currents(data, names, 0.105e-6, 0.205e-6),
                   "ready_clk_running": ready_state(signoff, names, gates)}
        for state, values in windows.items():
            values["vmh"] = values.pop("h")
            states[state] = values
        for state in windows:
            values = states[state]
            gate_total = sum(values[name] for name in names)
            print(f"{state}_gates_na = {gate_total * 1e9:.4g}")
            print(f"{state}_header_na = {values['vmh'] * 1e9:.4g}")
            print(f"{state}_rail_mv = {values['vddd_seq'] * 1e3:.4g}")
            print(f"{state}_ready_v = {values['ready']:.4g}")
            for name in names:
                print(f"{state}_{name}_pa = {values[name] * 1e12:.4g}")
        for key, value in transient_figures(data, signoff.vdd).items():
            print(f"{key} = {value:.4g}")
    except (MeasureError, OSError) as error:
        print(f"power gating: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
