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
BIAS_RESISTOR_TYP = 56e3
RHIGH_SHEET = {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}
RHIGH_TC1 = -2300e-6

# supply bench windows: settle phase of the wake, and sleep after wake has fallen
ACTIVE_WINDOW = (3.5e-6, 5.5e-6)
SLEEP_WINDOW = (11e-6, 14e-6)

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
    resistance = BIAS_RESISTOR_TYP * RHIGH_SHEET[resistor_corner] / RHIGH_SHEET["typ"]
    return resistance * (1 + RHIGH_TC1 * (temp_c - 27))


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


def average(data, name, start, stop):
    keep = (data["axis"] >= start) & (data["axis"] <= stop)
    if not np.any(keep):
        raise MeasureError(f"no samples of {name} between {start:g} and {stop:g} s")
    return float(np.mean(data[name][keep])), keep


def supply():
    folder = run_folder()
    data = measure.read_raw(folder / "supply.raw", ["isupply", "vrbias", "v(enable)", "v(preset)"])
    high = float(os.environ["SIGNOFF_VDDD"]) / 2
    active, keep = average(data, "isupply", *ACTIVE_WINDOW)
    if np.any(data["v(enable)"][keep] < high):
        raise MeasureError("the amplifier is not enabled through the active window")
    check_bias(average(data, "vrbias", *ACTIVE_WINDOW)[0])
    asleep, keep = average(data, "isupply", *SLEEP_WINDOW)
    if np.any(data["v(enable)"][keep] > high) or np.any(data["v(preset)"][keep] < high):
        raise MeasureError("the receiver is not asleep through the sleep window")
    print(f"iactive_ua = {active * 1e6:.4g}")
    print(f"isleep_na = {asleep * 1e9:.4g}")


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
