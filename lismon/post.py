"""Figures of the lismon benches, read from the raw files that each deck writes in its run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from lismon import measure
from lismon.measure import MeasureError

# constant-gm bias: I = n VT ln(K) / Rbias
BIAS_SLOPE = 1.3
BIAS_RATIO = 4
BIAS_RESISTOR_TYP = 61.45e3
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_TC1 = 170e-6

# supply bench: the active window is the last ACTIVE_SPAN of Settle, a sleep window opens
# SLEEP_DELAY after reset is released or the amplifier is powered down, and no sleep window is
# shorter than LEAST_PERIODS clock periods
ACTIVE_SPAN = 0.6e-6
ACTIVE_LEAST_PERIODS = 5
PACING_GUARD = 5e-9
SLEEP_DELAY = 1.5e-6
LEAST_PERIODS = 10

PHOTOCURRENT = 3e-6
REFERENCE = 0.30
TRANSIMPEDANCE = 100e3


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_temperature():
    return float(os.environ["SIGNOFF_TEMP"])


def bias_resistance(temp_c, resistor_corner):
    resistance = BIAS_RESISTOR_TYP * RPPD_SHEET[resistor_corner] / RPPD_SHEET["typ"]
    return resistance * (1 + RPPD_TC1 * (temp_c - 27))


def expected_bias(temp_c, resistor_corner):
    return BIAS_SLOPE * measure.thermal_voltage(temp_c) * math.log(BIAS_RATIO) / bias_resistance(temp_c, resistor_corner)


def check_bias(resistor_voltage):
    """Print the bias current, from the drop across Rbias, and refuse a figure below half of its expected value."""
    temp_c = corner_temperature()
    resistor_corner = os.environ.get("SIGNOFF_RES", "typ") or "typ"
    current = resistor_voltage / bias_resistance(temp_c, resistor_corner)
    floor = expected_bias(temp_c, resistor_corner) / 2
    print(f"ibias_ua = {current * 1e6:.4g}")
    if not current >= floor:
        raise MeasureError(f"bias current {current * 1e6:.3g} uA is below {floor * 1e6:.3g} uA: "
                           "the bias did not start, so no figure is given")


def last(values):
    return float(np.asarray(values)[-1])


def noise():
    folder = run_folder()
    check_bias(measure.read_operating_point(folder / "noise_op.raw", ["vrbias"])["vrbias"])
    total = measure.read_operating_point(folder / "noise_total.raw", ["onoise_total"])["onoise_total"]
    print(f"vn_uvrms = {abs(total) * 1e6:.4g}")


def offset():
    folder = run_folder()
    data = measure.read_raw(folder / "offset.raw", ["vos", "vrbias"])
    time = data["axis"]
    window = time >= time[-1] - 0.5e-6
    check_bias(float(np.mean(data["vrbias"][window])))
    print(f"vos_mv = {float(np.mean(data['vos'][window])) * 1e3:.4g}")


def loop_margin(folder, index):
    check_bias(measure.read_operating_point(folder / f"loop_op_{index}.raw", ["vrbias"])["vrbias"])
    data = measure.read_raw(folder / f"loop_ac_{index}.raw", ["tv", "ti"])
    return measure.phase_margin_deg(data["axis"], measure.middlebrook_loop_gain(data["tv"], data["ti"]))


def loop():
    folder = run_folder()
    margins = []
    for index, label in enumerate(("0ua", "3ua", "6ua")):
        margin = loop_margin(folder, index)
        print(f"phase_margin_{label}_deg = {margin:.4g}")
        margins.append(margin)
    print(f"phase_margin_deg = {measure.worst(margins):.4g}")
    print(f"start_phase_margin_deg = {loop_margin(folder, 3):.4g}")


def time_average(time, values, start, stop):
    """Mean of a waveform over [start, stop], weighted by time, since ngspice crowds its points
    at the clock edges."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < stop:
        raise MeasureError(f"empty window from {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the record does not cover {start:g} to {stop:g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def rising_edges(time, values, level):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_window(edges, start, stop, name, least=LEAST_PERIODS):
    """The whole clock periods within [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        raise MeasureError(f"the {name} window from {start * 1e6:.4g} to {stop * 1e6:.4g} us "
                           f"holds fewer than {least} clock periods")
    return float(inside[0]), float(inside[-1])


def require_levels(data, window, levels, high, name):
    keep = (data["axis"] >= window[0]) & (data["axis"] <= window[1])
    for trace, wanted in levels.items():
        seen = data[trace][keep] > high
        if not np.all(seen == wanted):
            raise MeasureError(f"{trace} is not {'high' if wanted else 'low'} through the {name} window")


def require_pacing(data, high, since):
    """Refuse a run in which a control line switched after since in a coarsely stepped stretch. The
    bench's pacing level is 0, 0.5 or 1 for coarse, medium and fine. Lines that follow the supply
    ramp before reset is released are not switching events."""
    time = data["axis"]
    pacing = data["v(pacing)"]
    for trace in ("v(rst_n)", "v(wake)", "v(enable)", "v(preset)", "v(track)", "v(ready)"):
        state = data[trace] > high
        for index in np.nonzero((state[1:] != state[:-1]) & (time[1:] >= since))[0]:
            if not min(pacing[index], pacing[index + 1]) > 0.25:
                raise MeasureError(f"{trace} switched at {time[index] * 1e6:.4g} us, where the time step "
                                   "was not held fine; the bench timeline does not fit the sequencer")


def supply_figures(data, high):
    """Currents of both supplies in Sleep after reset from a discharged start (window discharged),
    in Settle, in Ready after the amplifier is powered down, and in Sleep after the wake (window
    after), with the windows read from the sequence. Returns the currents by window and supply, and
    the mean drop across Rbias in Settle."""
    time = data["axis"]
    edges = rising_edges(time, data["v(clk)"], high)
    reset_release = measure.crossing(time, data["v(rst_n)"], high, rising=True)
    wake_rise = measure.crossing(time, data["v(wake)"], high, rising=True, after=reset_release)
    release = measure.crossing(time, data["v(preset)"], high, rising=False, after=wake_rise)
    hold = measure.crossing(time, data["v(track)"], high, rising=False, after=release)
    ready_rise = measure.crossing(time, data["v(ready)"], high, rising=True, after=hold)
    wake_fall = measure.crossing(time, data["v(wake)"], high, rising=False, after=ready_rise)
    ready_fall = measure.crossing(time, data["v(ready)"], high, rising=False, after=wake_fall)

    # end of Settle, amplifier on
    windows = {
        "discharged": clock_window(edges, reset_release + SLEEP_DELAY, wake_rise, "discharged"),
        "active": clock_window(edges, max(release, hold - ACTIVE_SPAN), hold, "active", ACTIVE_LEAST_PERIODS),
        "ready": clock_window(edges, ready_rise + SLEEP_DELAY, wake_fall, "ready"),
        "after": clock_window(edges, ready_fall + SLEEP_DELAY, time[-1], "after"),
    }
    require_levels(data, windows["discharged"], {"v(enable)": False, "v(preset)": True, "v(ready)": False},
                   high, "discharged")
    require_levels(data, windows["active"], {"v(enable)": True, "v(preset)": False, "v(track)": True}, high, "active")
    require_levels(data, windows["ready"], {"v(enable)": False, "v(preset)": True, "v(ready)": True}, high, "ready")
    require_levels(data, windows["after"], {"v(enable)": False, "v(preset)": True, "v(ready)": False}, high, "after")
    require_pacing(data, high, reset_release - PACING_GUARD)
    keep = (time >= windows["active"][0]) & (time <= windows["active"][1])
    if not np.all(data["v(pacing)"][keep] > 0.75):
        raise MeasureError("the active window was not finely stepped; the bench timeline does not fit the sequencer")

    current = {}
    for name, window in windows.items():
        for supply in ("analog", "logic"):
            current[name, supply] = time_average(time, data[f"i{supply}"], *window)
    return current, time_average(time, data["vrbias"], *windows["active"])


def supply_report(current):
    """Figures of every window. The power-down figure is the highest of Sleep from a discharged
    start, Ready with wake high and Sleep after the wake."""
    total = {name: current[name, "analog"] + current[name, "logic"] for name in ("discharged", "ready", "after")}
    asleep = max(total, key=total.get)
    figures = {
        "iactive_ua": (current["active", "analog"] + current["active", "logic"]) * 1e6,
        "iactive_vdda_ua": current["active", "analog"] * 1e6,
        "iactive_vddd_ua": current["active", "logic"] * 1e6,
        "isleep_na": total[asleep] * 1e9,
        "isleep_vdda_na": current[asleep, "analog"] * 1e9,
        "isleep_vddd_na": current[asleep, "logic"] * 1e9,
    }
    for name in ("discharged", "ready", "after"):
        figures[f"i{name}_na"] = total[name] * 1e9
        figures[f"i{name}_vdda_na"] = current[name, "analog"] * 1e9
        figures[f"i{name}_vddd_na"] = current[name, "logic"] * 1e9
    return figures


SUPPLY_TRACES = ["ianalog", "ilogic", "vrbias", "v(clk)", "v(rst_n)", "v(wake)", "v(enable)", "v(preset)",
                 "v(track)", "v(ready)", "v(pacing)"]


def supply():
    folder = run_folder()
    data = measure.read_raw(folder / "supply.raw", SUPPLY_TRACES)
    current, resistor_voltage = supply_figures(data, float(os.environ["SIGNOFF_VDDD"]) / 2)
    check_bias(resistor_voltage)
    for name, value in supply_report(current).items():
        print(f"{name} = {value:.4g}")


BENCHES = {"noise": noise, "offset": offset, "loop": loop, "supply": supply}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lismon.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (MeasureError, KeyError, OSError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
