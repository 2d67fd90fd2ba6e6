"""Waveform measurements for the lismon benches: settling, nonlinearity, phase margin."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class MeasureError(ValueError):
    """A waveform or raw file that gives no trustworthy figure."""


# raw files

def _load(path, names, with_axis):
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: missing or empty raw file")
    try:
        raw = RawRead(str(path), traces_to_read=list(names), dialect="ngspice", verbose=False)
        data = {"axis": np.asarray(raw.get_axis())} if with_axis else {}
        stored = {trace.lower(): trace for trace in raw.get_trace_names()}
        for name in names:
            # ngspice stores a vector made by let under its own name, typed as a voltage or a current
            candidates = [name, f"v({name})", f"i({name})"]
            found = next((stored[c.lower()] for c in candidates if c.lower() in stored), None)
            if found is None:
                raise MeasureError(f"{path}: no trace {name}")
            data[name] = np.asarray(raw.get_wave(found))
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error
    return data


def read_operating_point(path, names):
    """Return {name: value} from the raw file of an operating point."""
    data = _load(path, names, with_axis=False)
    expected = _declared_points(Path(path))
    values = {}
    for name, trace in data.items():
        if len(trace) != 1 or expected != 1:
            raise MeasureError(f"{path}: {name} is not a single operating point")
        if not np.isfinite(trace[0]):
            raise MeasureError(f"{path}: {name} is not finite")
        values[name] = float(np.real(trace[0]))
    return values


def read_raw(path, names):
    """Return {name: array} for the axis and the named traces of an ngspice raw file."""
    path = Path(path)
    data = _load(path, names, with_axis=True)

    count = len(data["axis"])
    if count < 2:
        raise MeasureError(f"{path}: fewer than two points")
    expected = _declared_points(path)
    if expected is not None and expected != count:
        raise MeasureError(f"{path}: {count} points read, {expected} declared")
    for name, values in data.items():
        if len(values) != count:
            raise MeasureError(f"{path}: trace {name} has {len(values)} of {count} points")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: trace {name} holds a non-finite value")
    axis = np.abs(data["axis"]) if np.iscomplexobj(data["axis"]) else data["axis"]
    if np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path}: the axis runs backwards")
    data["axis"] = axis
    return data


def _declared_points(path):
    with open(path, "rb") as handle:
        head = handle.read(4096)
    for line in head.split(b"\n"):
        if line.lower().startswith(b"no. points:"):
            return int(line.split(b":", 1)[1])
    raise MeasureError(f"{path}: no point count in the header")


# edges and settling

def crossing(t, v, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = 1 if after is None else int(np.searchsorted(t, after)) + 1
    for index in range(max(start, 1), len(t)):
        before, now = v[index - 1], v[index]
        if rising and before < level <= now or not rising and before > level >= now:
            fraction = (level - before) / (now - before)
            return t[index - 1] + fraction * (t[index] - t[index - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:g}")


def settle_time(t, v, final, tolerance, start, stop):
    """Earliest time in [start, stop] from which |v - final| stays within tolerance until stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if stop <= start:
        raise MeasureError("settling window is empty")
    if t[0] > start or t[-1] < stop:
        raise MeasureError("the record does not cover the settling window")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    error = np.abs(np.interp(grid, t, v) - final)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return start
    last = outside[-1]
    if last == len(grid) - 1:
        raise MeasureError("the output is outside the band at the end of the window")
    before, after = error[last], error[last + 1]
    fraction = (before - tolerance) / (before - after)
    return grid[last] + fraction * (grid[last + 1] - grid[last])


def wake_figures(t, wake, ready, vout, final, logic_high, band=0.005, hold_after_ready=2e-6):
    """wake_us, ready_margin_us and settle_us of one wake cycle, from the wake edge."""
    threshold = logic_high / 2
    if ready[0] > threshold:
        raise MeasureError("ready is high before the request")
    request = crossing(t, wake, threshold, rising=True)
    first_ready = crossing(t, ready, threshold, rising=True)
    if first_ready < request:
        raise MeasureError("ready rises before the request")
    stop = first_ready + hold_after_ready
    settled = settle_time(t, vout, final, band * abs(final), request, stop)
    return {
        "wake_us": (max(first_ready, settled) - request) * 1e6,
        "ready_margin_us": (first_ready - settled) * 1e6,
        "settle_us": (settled - request) * 1e6,
    }


# transfer

def transfer_points(currents, values):
    """The transfer points sorted by photocurrent, and the span between the end points."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.shape != values.shape or currents.ndim != 1 or len(currents) < 3:
        raise MeasureError("need at least three points of equal count")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite transfer point")
    order = np.argsort(currents)
    currents, values = currents[order], values[order]
    if np.any(np.diff(currents) <= 0):
        raise MeasureError("repeated photocurrent")
    span = values[-1] - values[0]
    if span == 0:
        raise MeasureError("zero span")
    return currents, values, span


def nonlinearity_pct(currents, values):
    """Largest distance from the end-point line, as a percentage of the span between the end points."""
    currents, values, span = transfer_points(currents, values)
    line = values[0] + span * (currents - currents[0]) / (currents[-1] - currents[0])
    return float(np.max(np.abs(values - line)) / abs(span) * 100)


def best_fit_nonlinearity_pct(currents, values):
    """Largest distance from the least-squares line, as a percentage of the span between the end points."""
    currents, values, span = transfer_points(currents, values)
    slope, offset = np.polyfit(currents, values, 1)
    return float(np.max(np.abs(values - (offset + slope * currents))) / abs(span) * 100)


# loop gain

def middlebrook_loop_gain(tv, ti):
    """Loop gain from a voltage and a current injection at one break point.

    tv is -v(driver side)/v(load side) with the series source, ti is the ratio of the currents that leave
    the node into the driver side and into the load side with the shunt source.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin_deg(frequency, loop_gain):
    """Phase margin at the lowest-margin unity crossing of a loop gain positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency axis too short or not rising")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees: not negative feedback")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    logf = np.log10(frequency)
    logm = np.log10(magnitude)
    margins = []
    for index in range(1, len(frequency)):
        if logm[index - 1] > 0 >= logm[index]:
            fraction = logm[index - 1] / (logm[index - 1] - logm[index])
            crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            margins.append(180 + crossing_phase)
    if not margins:
        raise MeasureError("no unity-gain crossing in the sweep")
    return float(min(margins))


def worst(values, lowest=True):
    """The worst of several figures: the lowest for a min row, the highest for a max row."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite figure to pick from")
    return min(values) if lowest else max(values)


# bias check

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE
