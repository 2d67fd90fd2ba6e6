"""Tables and plots of the datasheet, from the runs that make datasheet-runs leaves under build/datasheet."""

import re
import sys
from pathlib import Path

import numpy as np

from lismon import measure, post, sequenced, spice
from lismon.measure import MeasureError

CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = [0, 27, 70]
MID_CODE = 32
BAND = 0.005
HOLD_TIME = 2e-6
PHOTOCURRENTS = {"wake": 3e-6, "wake_6ua": 6e-6}
MODES = ["adc_kept", "adc_open"]

# wake runs over the same mismatch samples, each trimmed at 3 uA
TRIMMED_CURRENTS = {"wake_60na": 60e-9, "wake_3ua": 3e-6, "wake_6ua": 6e-6}
TRIMMED_REFERENCE = "wake_3ua"
TRIMMED_CASE = "tt_mismatch"
TRIM_CURRENT = 3e-6

LOADS = {"none": "no ADC", "2pf": "2 pF", "4pf": "4 pF"}
LOOP_CURRENTS = {"0ua": 0, "1p5ua": 1.5, "3ua": 3, "4p5ua": 4.5, "6ua": 6}


class Run:
    """One case of make datasheet-runs: its log line and the run folder of its bench."""

    def __init__(self, root, bench, case):
        log = root / bench / f"{case}.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing: run make datasheet-runs")
        text = log.read_text()
        match = re.search(r"^run = (\S+) (signoff sim .*)$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{log} names no run")
        if not re.search(r"^exit = \d+$", text, re.MULTILINE):
            raise MeasureError(f"{log}: the run did not finish")
        self.date, self.command = match.group(1), match.group(2)
        self.name = f"{bench}/{case}"
        count = re.search(r"--samples (\d+)", self.command)
        self.count = int(count.group(1)) if count else 0
        self.spec = root / bench / case / "spec" / bench
        if not self.spec.is_dir():
            raise MeasureError(f"{self.spec} is missing")

    def folder(self, corner):
        folder = self.spec / corner
        if not folder.is_dir():
            raise MeasureError(f"{folder} is missing")
        return folder

    def samples(self, corner):
        if self.count < 2:
            raise MeasureError(f"{self.name} is not a run of mismatch samples: {self.command}")
        folders = [self.spec / f"{corner}_sample_{index}" for index in range(1, self.count + 1)]
        missing = [folder.name for folder in folders if not folder.is_dir()]
        if missing:
            raise MeasureError(f"{self.spec}: no {', '.join(missing)}")
        return folders


def printed(folder, log, names):
    text = (folder / log).read_text() if (folder / log).is_file() else ""
    if not text:
        raise MeasureError(f"{folder / log} is missing or empty")
    return {name: spice.printed(text, name) for name in names}


def transimpedance_figures(folder, names):
    """The figures of one transimpedance run, refused unless its post script found the bias alive."""
    check = folder / "post.log"
    text = check.read_text() if check.is_file() else ""
    if "no figure" in text or not re.search(r"^ibias_ua = ", text, re.MULTILINE):
        raise MeasureError(f"{check}: the bias check did not pass")
    return printed(folder, "run.log", names)


def source(folder):
    """The netlist view of a run, from the cells that signoff wrote for it."""
    cells = (folder / "cells.spice").read_text()
    if "lismon_core, extracted by Magic" in cells:
        return "extracted lismon_core, other blocks schematic"
    if re.search(r"^\.subckt lismon_core\s", cells, re.IGNORECASE | re.MULTILINE):
        return "schematic"
    raise MeasureError(f"{folder}: no lismon_core in the cells")


def temperature(folder):
    deck = next(folder.glob("*.sp"), None)
    match = re.search(r"^\.temp\s+(\S+)", deck.read_text() if deck else "", re.MULTILINE)
    if not match:
        raise MeasureError(f"{folder}: no .temp in the deck")
    return float(match.group(1))


def run_note(runs, view):
    """One sentence naming the runs, with their corners gathered."""
    commands = {}
    for run in runs:
        match = re.search(r"--corner (\S+)", run.command)
        if not match:
            raise MeasureError(f"no corner in {run.command}")
        commands.setdefault(run.command.replace(match.group(0), "--corner C"), []).append(match.group(1))
    shown = []
    for command, corners in commands.items():
        corners = sorted(set(corners), key=lambda corner: (CORNERS + [corner]).index(corner))
        text = f"``{command}``" if len(corners) > 1 else f"``{command.replace('--corner C', '--corner ' + corners[0])}``"
        shown.append(text + (f" at C = {', '.join(corners)}" if len(corners) > 1 else ""))
    dates = sorted(run.date for run in runs)
    return f"{view.capitalize()}, from {', '.join(shown)} of ``make datasheet-runs`` ({dates[0]} to {dates[-1]})."


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def mode_label(mode):
    return {"adc_kept": "ADC kept", "adc_open": "ADC open"}[mode]


def number(value, digits=4):
    return f"{value:.{digits}g}"


# hold and settling from the wake waveforms

def cycle_start(mode):
    return 0.0 if mode == "adc_kept" else sequenced.CYCLE_LENGTH + sequenced.SWITCH_DELAY


def hold_figures(cycle, final, threshold):
    """Settling error at the hold edge, pedestal at ready and droop over the hold time, in volts."""
    time, vout = cycle["axis"], cycle["v(vout)"]
    hold_edge = measure.crossing(time, cycle["v(track)"], threshold, rising=False)
    ready = measure.crossing(time, cycle["v(ready)"], threshold, rising=True)
    if ready < hold_edge:
        raise MeasureError("ready rises before the hold edge")
    if time[-1] < ready + HOLD_TIME:
        raise MeasureError("the record ends before the hold time")
    before = (time >= hold_edge - 60e-9) & (time <= hold_edge - 10e-9)
    if not np.any(before):
        raise MeasureError("no samples before the hold edge")
    tracked = float(np.mean(vout[before]))
    at_ready = float(np.interp(ready, time, vout))
    after = float(np.interp(ready + HOLD_TIME, time, vout))
    return {"settling": tracked - final, "pedestal": at_ready - tracked, "droop": after - at_ready,
            "held": after, "hold_edge": hold_edge, "ready": ready}


def final_value(data, threshold):
    """The tracked output before the hold edge of the long cycle, at full resolution."""
    long_cycle = sequenced.window(data, sequenced.LONG_START, sequenced.STOP)
    hold_edge = measure.crossing(long_cycle["axis"], long_cycle["v(track)"], threshold, rising=False)
    before = (long_cycle["axis"] >= hold_edge - 60e-9) & (long_cycle["axis"] <= hold_edge - 10e-9)
    if not np.any(before):
        raise MeasureError("no samples before the hold edge of the long cycle")
    return float(np.mean(long_cycle["v(vout)"][before]))


def wake_results(run, corner):
    return wake_folder_results(run.folder(corner))


def wake_folder_results(folder):
    """Trim, final value and the hold figures of both ADC cases of one wake run or sample."""
    figures = printed(folder, "command.log", ["trim_code", "trim_held_v", "final_v", "wake_us", "settle_us",
                                              "ready_margin_us"])
    data = measure.read_raw(folder / "wake.raw", sequenced.WAKE_TRACES)
    threshold = float(np.max(data["v(ready)"])) / 2
    if threshold < 0.4:
        raise MeasureError(f"{folder}: ready never rose")

    # the bench prints the final value to 10 uV, a step of the size of the settling error
    final = final_value(data, threshold)
    if abs(final - figures["final_v"]) > 1e-4 * abs(final):
        raise MeasureError(f"{folder}: final value {final:.6g} V against {figures['final_v']:.6g} V printed")
    figures["final_v"] = final
    for mode in MODES:
        begin = cycle_start(mode)
        cycle = sequenced.window(data, begin, begin + sequenced.CYCLE_LENGTH)
        figures[mode] = hold_figures(cycle, figures["final_v"], threshold)
    figures["source"] = source(folder)
    figures["data"] = data
    return figures


def worst_of(values):
    """(value, corner) of the largest magnitude among {corner: value}."""
    corner = max(values, key=lambda key: abs(values[key]))
    return values[corner], corner


# tables

def budget_table(wake, offset, inl, noise):
    rows = []
    sums = {}
    terms = {}
    for bench, current in PHOTOCURRENTS.items():
        held = post.REFERENCE + post.TRANSIMPEDANCE * current
        entries = [(f"Offset, mean of {offset['count']} samples", offset["mean"] * 1e-3, "tt"),
                   (f"Offset, sigma of {offset['count']} samples", offset["sigma"] * 1e-3, "tt")]
        entries.append(("Nonlinearity, 60 nA to 6 uA",) + worst_of(inl))
        entries.append(("Noise, rms from .noise (estimate)",) + worst_of(noise))
        for name, label in (("settling", "Settling error at the hold edge"), ("pedestal", "Pedestal at ready"),
                            ("droop", "Droop over 2 us after ready")):
            values = {}
            for corner in CORNERS:
                for mode in MODES:
                    values[f"{corner}, {mode_label(mode)}"] = wake[bench][corner][mode][name]
            entries.append((label,) + worst_of(values))
        terms[bench] = entries
        magnitudes = np.array([abs(value) for _, value, _ in entries])
        random = np.array([3.0 if label.startswith(("Offset, sigma", "Noise")) else 1.0 for label, _, _ in entries])
        sums[bench] = {"rss": float(np.sqrt(np.sum(magnitudes ** 2))), "worst": float(np.sum(magnitudes)),
                       "worst_3sigma": float(np.sum(magnitudes * random)), "band": BAND * held}
    for index, (label, _, _) in enumerate(terms["wake"]):
        row = [label]
        for bench in PHOTOCURRENTS:
            _, value, corner = terms[bench][index]
            signed = label.startswith(("Offset, mean", "Settling", "Pedestal", "Droop"))
            row += [f"{value * 1e6:+.1f}" if signed else f"{value * 1e6:.1f}", corner]
        rows.append(row)
    for name, label in (("rss", "Root-sum-square"), ("worst", "Worst case (sum of magnitudes)"),
                        ("worst_3sigma", "Worst case, random terms at 3 sigma"),
                        ("band", "0.5% of the held output")):
        rows.append([f"**{label}**"] + sum(([f"**{sums[bench][name] * 1e6:.0f}**", ""] for bench in PHOTOCURRENTS), []))
    header = ["Error", "3 uA (uV)", "Worst corner", "6 uA (uV)", "Worst corner"]
    return list_table(header, rows, [34, 12, 18, 12, 18]), sums


def hold_table(wake):
    rows = []
    for bench, current in PHOTOCURRENTS.items():
        for corner in CORNERS:
            results = wake[bench][corner]
            for mode in MODES:
                figures = results[mode]
                rows.append([f"{current * 1e6:g} uA", corner, mode_label(mode),
                             f"{results['final_v']:.5f}", f"{figures['settling'] * 1e6:+.1f}",
                             f"{figures['pedestal'] * 1e6:+.1f}", f"{figures['droop'] * 1e6:+.1f}",
                             f"{figures['held']:.5f}"])
    header = ["Photocurrent", "Corner", "ADC case", "Final (V)", "Settling (uV)", "Pedestal (uV)",
              "Droop, 2 us (uV)", "Held (V)"]
    return list_table(header, rows)


def wake_table(wake):
    rows = []
    for bench, current in PHOTOCURRENTS.items():
        for corner in CORNERS:
            results = wake[bench][corner]
            rows.append([f"{current * 1e6:g} uA", corner, f"{results['trim_code']:.0f}", f"{results['settle_us']:.3f}",
                         f"{results['ready_margin_us']:.3f}", f"{results['wake_us']:.3f}"])
    header = ["Photocurrent", "Corner", "Trim code", "Settled (us)", "Ready margin (us)", "Wake time (us)"]
    return list_table(header, rows)


def edge_table(results):
    """Times of the control edges of the first wake, from the request."""
    data = sequenced.window(results["data"], 0, sequenced.CYCLE_LENGTH)
    threshold = float(np.max(data["v(ready)"])) / 2
    time = data["axis"]
    request = measure.crossing(time, data["v(wake)"], threshold, rising=True)
    start = measure.crossing(time, data["v(clamp)"], threshold, rising=True)
    release = measure.crossing(time, data["v(clamp)"], threshold, rising=False)
    hold_edge = measure.crossing(time, data["v(track)"], threshold, rising=False)
    ready = measure.crossing(time, data["v(ready)"], threshold, rising=True)
    settled = request + results["settle_us"] * 1e-6
    edges = [("wake rises (request)", request), ("Start: enable, clamp and track rise", start),
             ("Settle: preset and clamp fall", release), ("vout within 0.5% of final", settled),
             ("Hold: track falls", hold_edge), ("Ready: ready rises, enable falls", ready)]
    rows = [[label, f"{(instant - request) * 1e6:.3f}"] for label, instant in edges]
    return list_table(["Event", "Time from the request (us)"], rows), edges


def linearity_results(run, corner):
    folder = run.folder(corner)
    names = [f"held_{current * 1e9:.0f}na_mode{mode}_v" for current in sequenced.LINEARITY_CURRENTS for mode in (0, 1)]
    figures = printed(folder, "command.log", names + ["inl_pct_fs", "trim_code", "span_v_adc_kept", "span_v_adc_open"])
    held = {mode: [figures[f"held_{current * 1e9:.0f}na_mode{mode}_v"] for current in sequenced.LINEARITY_CURRENTS]
            for mode in (0, 1)}
    span = max(abs(figures["span_v_adc_kept"]), abs(figures["span_v_adc_open"]))
    return {"held": held, "inl_pct": figures["inl_pct_fs"], "inl_v": figures["inl_pct_fs"] / 100 * span,
            "span": span, "trim_code": figures["trim_code"], "source": source(folder)}


def linearity_table(linearity):
    rows = []
    for corner in CORNERS:
        results = linearity[corner]
        rows.append([corner, f"{results['trim_code']:.0f}", f"{results['span']:.5g}",
                     f"{results['span'] / (6e-6 - 60e-9) / 1e3:.2f}", number(results["inl_pct"]),
                     f"{results['inl_v'] * 1e6:.1f}"])
    header = ["Corner", "Trim code", "Span, 60 nA to 6 uA (V)", "Transimpedance from the span (kOhm)",
              "Nonlinearity (% FS)", "Nonlinearity (uV)"]
    return list_table(header, rows)


def transimpedance_results(runs, mismatch_run):
    names = ["trim_code"] + [f"rf_{kind}_{temp}c_kohm" for kind in ("untrimmed", "trimmed") for temp in TEMPERATURES]
    corners = {}
    for corner in CORNERS:
        folder = runs[corner].folder(corner)
        figures = transimpedance_figures(folder, names)
        figures["temperature"] = temperature(folder)
        figures["source"] = source(folder)
        corners[corner] = figures
    samples = [transimpedance_figures(folder, names) for folder in mismatch_run.samples("tt")]
    return corners, samples


def corner_value(figures, kind):
    temp = figures["temperature"]
    if temp not in TEMPERATURES:
        raise MeasureError(f"no run at the corner's {temp:g} C")
    return figures[f"rf_{kind}_{temp:.0f}c_kohm"]


def kohm(value):
    return f"{value:.2f} ({value - 100:+.1f}%)"


def spread_text(figures):
    return (f"{figures['mean']:.2f} mean, {figures['sigma']:.2f} sigma, "
            f"{figures['least']:.2f} to {figures['greatest']:.2f}")


def transimpedance_table(corners, samples):
    rows = []
    for corner in CORNERS:
        figures = corners[corner]
        rows.append([f"{corner}, {figures['temperature']:g} C", kohm(figures["rf_untrimmed_27c_kohm"]),
                     kohm(corner_value(figures, "untrimmed")), f"{figures['trim_code']:.0f}",
                     kohm(figures["rf_trimmed_27c_kohm"]), kohm(corner_value(figures, "trimmed"))])
    for kind in ("untrimmed", "trimmed"):
        values = np.array([sample[f"rf_{kind}_27c_kohm"] for sample in samples])
        figures = {"mean": values.mean(), "sigma": values.std(ddof=1), "least": values.min(), "greatest": values.max()}
        corners.setdefault("mismatch", {})[kind] = figures
    codes = [int(sample["trim_code"]) for sample in samples]
    code_text = ", ".join(f"{code} in {codes.count(code)}" for code in sorted(set(codes)))
    spread = corners["mismatch"]
    rows.append([f"tt, {len(samples)} mismatch samples", spread_text(spread["untrimmed"]), "as at 27 C", code_text,
                 spread_text(spread["trimmed"]), "as at 27 C"])
    header = ["Corner", f"Untrimmed (code {MID_CODE}) at 27 C, kOhm", "Untrimmed at the corner, kOhm", "Trim code",
              "Trimmed at 27 C, kOhm", "Trimmed at the corner, kOhm"]
    return list_table(header, rows)


def drift_table(corners):
    rows = []
    for corner in CORNERS:
        figures = corners[corner]
        values = [figures[f"rf_trimmed_{temp}c_kohm"] for temp in TEMPERATURES]
        slope = (values[-1] - values[0]) / (TEMPERATURES[-1] - TEMPERATURES[0]) / values[1] * 1e6
        rows.append([corner, f"{figures['trim_code']:.0f}"] + [f"{value:.2f}" for value in values]
                    + [f"{(values[-1] - values[0]) / values[1] * 100:+.1f}", f"{slope:+.0f}"])
    header = ["Process corner and supply", "Trim code"] + [f"{temp} C (kOhm)" for temp in TEMPERATURES] + [
        "0 to 70 C (%)", "Mean slope (ppm/K)"]
    return list_table(header, rows)


def loop_results(run, corner):
    folder = run.folder(corner)
    names = [f"phase_margin_adc_{load}_{current}_deg" for load in LOADS for current in LOOP_CURRENTS]
    figures = printed(folder, "post.log", names + ["phase_margin_least_deg"])
    figures["source"] = source(folder)
    return figures


def loop_results_or_failure(run, corner):
    """The loop figures of a corner, or None where the run ended with a simulator error and its post
    script never ran. Every other fault of the run is refused."""
    folder = run.folder(corner)
    if not (folder / "post.log").is_file() and re.search(r"^exit = [1-9]", (run.spec.parent.parent.parent /
                                                                              f"{corner}.log").read_text(), re.MULTILINE):
        return None
    return loop_results(run, corner)


def loop_table(loop):
    rows = []
    for corner in CORNERS:
        for load, label in LOADS.items():
            if loop[corner] is None:
                rows.append([corner, label] + ["no figure"] * len(LOOP_CURRENTS))
                continue
            rows.append([corner, label] + [f"{loop[corner][f'phase_margin_adc_{load}_{current}_deg']:.1f}"
                                           for current in LOOP_CURRENTS])
    header = ["Corner", "ADC sampling capacitor"] + [f"{value:g} uA (deg)" for value in LOOP_CURRENTS.values()]
    return list_table(header, rows)


def offset_results(run):
    values = np.array([printed(folder, "post.log", ["vos_mv"])["vos_mv"] for folder in run.samples("tt")])
    return {"values": values, "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "count": len(values), "source": source(run.samples("tt")[0])}


# trimmed part: the same mismatch samples at 60 nA, 3 uA and 6 uA, each trimmed at 3 uA

def ideal_output(current):
    return post.REFERENCE + post.TRANSIMPEDANCE * current


def worse_held(figures, ideal):
    """The held output of the ADC case farther from the ideal output, as the wake bench picks it."""
    return max((figures[mode]["held"] for mode in MODES), key=lambda value: abs(value - ideal))


def trimmed_sample(figures, current):
    """Errors of one sample at one photocurrent after the trim at 3 uA, in volts: the trim's rounding
    (its held output at 3 uA less the ideal), the tracked final value less the ideal (offset and gain
    left by the trim), the held output less the final value (settling, pedestal and droop) and the
    held output less the ideal."""
    ideal = ideal_output(current)
    held = worse_held(figures, ideal)
    return {"code": int(figures["trim_code"]), "rounding": figures["trim_held_v"] - ideal_output(TRIM_CURRENT),
            "tracked": figures["final_v"] - ideal, "dynamic": held - figures["final_v"], "held": held - ideal}


def spread(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "worst": float(values[np.argmax(np.abs(values))]), "count": len(values)}


def trimmed_results(samples):
    """{bench: [errors of each sample]} to the spread of each term, refused unless every run holds the
    same samples trimmed to the same codes."""
    if set(samples) != set(TRIMMED_CURRENTS):
        raise MeasureError(f"trimmed runs {sorted(samples)}, expected {sorted(TRIMMED_CURRENTS)}")
    counts = {bench: len(values) for bench, values in samples.items()}
    if len(set(counts.values())) != 1:
        raise MeasureError(f"the trimmed runs hold different numbers of samples: {counts}")
    reference = [sample["code"] for sample in samples[TRIMMED_REFERENCE]]
    for bench, values in samples.items():
        codes = [sample["code"] for sample in values]
        for index, (code, wanted) in enumerate(zip(codes, reference), start=1):
            if code != wanted:
                raise MeasureError(f"{bench} trims sample {index} to code {code} and {TRIMMED_REFERENCE} to {wanted}: "
                                   "not the same sample or trim")
    results = {}
    for bench, values in samples.items():
        results[bench] = {name: spread([sample[name] for sample in values])
                          for name in ("rounding", "tracked", "dynamic", "held")}
        if not np.allclose([sample["rounding"] for sample in values],
                           [sample["rounding"] for sample in samples[TRIMMED_REFERENCE]], rtol=0, atol=2e-6):
            raise MeasureError(f"{bench} reads another trim than {TRIMMED_REFERENCE} over the same samples")
    results["codes"] = reference
    return results


def trimmed_run_results(runs):
    """The trimmed terms from the mismatch runs {bench: Run} of TRIMMED_CURRENTS, with their view, over the
    samples that every run holds (sample N draws the same mismatch in every run)."""
    samples, views = {}, set()
    count = min(run.count for run in runs.values())
    for bench, run in runs.items():
        folders = run.samples("tt")[:count]
        samples[bench] = [trimmed_sample(wake_folder_results(folder), TRIMMED_CURRENTS[bench]) for folder in folders]
        views |= {source(folder) for folder in folders}
    return trimmed_results(samples), views


def current_label(current):
    return f"{current * 1e9:g} nA" if current < 1e-6 else f"{current * 1e6:g} uA"


def spread_cell(figures):
    return f"{figures['mean'] * 1e6:+.1f} / {figures['sigma'] * 1e6:.1f} / {figures['worst'] * 1e6:+.1f}"


def trimmed_table(results, runs):
    benches = list(TRIMMED_CURRENTS)
    count = results[TRIMMED_REFERENCE]["held"]["count"]
    codes = results["codes"]
    rows = [["Run"] + [f"{runs[bench].name}, {count} of its {runs[bench].count} samples"
                       if runs[bench].count != count else f"{runs[bench].name}, {count} samples" for bench in benches],
            ["Trim codes, the same in every run"] + [f"{min(codes)} to {max(codes)}"] * len(benches),
            ["Trim rounding at 3 uA (the trim's held output less 0.600 V)"]
            + [spread_cell(results[bench]["rounding"]) if TRIMMED_CURRENTS[bench] == TRIM_CURRENT else ""
               for bench in benches]]
    for name, label in (("tracked", "Offset and gain left by the trim (final tracked output less ideal)"),
                        ("dynamic", "Settling, pedestal and droop (held output less final)"),
                        ("held", "Held output less ideal")):
        rows.append([label] + [spread_cell(results[bench][name]) for bench in benches])
    rows.append(["**Held output less ideal, magnitude of the mean plus 3 sigma**"]
                + [f"**{(abs(results[bench]['held']['mean']) + 3 * results[bench]['held']['sigma']) * 1e6:.0f}**"
                   for bench in benches])
    rows.append(["**0.5% of the held output**"]
                + [f"**{BAND * ideal_output(TRIMMED_CURRENTS[bench]) * 1e6:.0f}**" for bench in benches])
    header = [f"Error after the trim at 3 uA, tt, mean / sigma / worst of {count} samples (uV)"] + [
        current_label(TRIMMED_CURRENTS[bench]) for bench in benches]
    return list_table(header, rows, [40, 20, 20, 20])


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def transfer_plot(linearity, path):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    currents = np.array(sequenced.LINEARITY_CURRENTS) * 1e6
    for corner, colour in zip(CORNERS, ["C0", "C1", "C2"]):
        held = np.array(linearity[corner]["held"][0])
        upper.plot(currents, held, marker="o", color=colour, label=corner)
        for mode, style in ((0, "-"), (1, "--")):
            values = np.array(linearity[corner]["held"][mode])
            line = values[0] + (values[-1] - values[0]) * (currents - currents[0]) / (currents[-1] - currents[0])
            label = f"{corner}, ADC {'kept' if mode == 0 else 'open'}"
            lower.plot(currents, (values - line) / (values[-1] - values[0]) * 100, style, color=colour, marker=".",
                       label=label)
    upper.set_ylabel("held vout (V)")
    upper.legend()
    upper.grid(True, alpha=0.3)
    lower.set_ylabel("from the end-point line (% FS)")
    lower.set_xlabel("photocurrent (uA)")
    lower.legend(fontsize=7, ncol=2)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def wake_plot(results, edges, path):
    plt = pyplot()
    data = sequenced.window(results["data"], 0, sequenced.CYCLE_LENGTH)
    request = edges[0][1]
    time = (data["axis"] - request) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time, data["v(vout)"], label="vout")
    upper.plot(time, data["v(xdut.ota_out)"], label="amplifier output", alpha=0.7)
    upper.plot(time, data["v(iin)"], label="iin", alpha=0.7)
    upper.axhline(results["final_v"], color="k", linewidth=0.5, linestyle=":")
    upper.set_ylim(-0.05, float(np.max(data["v(vout)"])) + 0.1)
    upper.set_ylabel("V")
    upper.legend(fontsize=8)
    upper.grid(True, alpha=0.3)
    for offset, name in enumerate(["v(wake)", "v(clamp)", "v(track)", "v(ready)"]):
        lower.plot(time, data[name] / np.max(data[name]) * 0.8 + 1.2 * offset, label=name[2:-1])
    lower.set_yticks([1.2 * index for index in range(4)], ["wake", "clamp", "track", "ready"])
    lower.set_xlabel("time from the request (us)")
    lower.grid(True, alpha=0.3)
    upper.set_xlim(-0.5, (edges[-1][1] - request) * 1e6 + 2.5)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def offset_plot(offset, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.hist(offset["values"], bins=10)
    axes.set_xlabel("vout - vref at zero photocurrent (mV)")
    axes.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# datasheet

def replace_block(text, name, block):
    begin = f".. begin of the {name}, generated by python3 -m doc.datasheet_figures"
    end = f".. end of the {name}"
    pattern = re.compile(re.escape(begin) + r"\n.*?\n" + re.escape(end), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"the datasheet has no single place for the {name}")
    return pattern.sub(lambda _: f"{begin}\n\n{block}\n\n{end}", text)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m doc.datasheet_figures RUNS DOC", file=sys.stderr)
        return 2
    root, doc = Path(argv[1]), Path(argv[2])
    sheet = doc / "datasheet.rst"
    try:
        wake_runs = {bench: {corner: Run(root, bench, corner) for corner in CORNERS} for bench in PHOTOCURRENTS}
        wake = {bench: {corner: wake_results(runs[corner], corner) for corner in CORNERS}
                for bench, runs in wake_runs.items()}
        linearity_runs = {corner: Run(root, "linearity", corner) for corner in CORNERS}
        linearity = {corner: linearity_results(linearity_runs[corner], corner) for corner in CORNERS}
        noise_runs = {corner: Run(root, "noise", corner) for corner in CORNERS}
        noise = {corner: printed(noise_runs[corner].folder(corner), "post.log", ["vn_uvrms"])["vn_uvrms"] * 1e-6
                 for corner in CORNERS}
        offset_run = Run(root, "offset", "tt_mismatch")
        offset = offset_results(offset_run)
        loop_runs = {corner: Run(root, "loop_load", corner) for corner in CORNERS}
        loop = {corner: loop_results_or_failure(loop_runs[corner], corner) for corner in CORNERS}
        rf_runs = {corner: Run(root, "transimpedance", corner) for corner in CORNERS}
        rf_mismatch = Run(root, "transimpedance", "tt_mismatch")
        rf_corners, rf_samples = transimpedance_results(rf_runs, rf_mismatch)
        trimmed_runs = {bench: Run(root, bench, TRIMMED_CASE) for bench in TRIMMED_CURRENTS}
        trimmed, trimmed_views = trimmed_run_results(trimmed_runs)

        views = {wake[bench][corner]["source"] for bench in wake for corner in CORNERS}
        views |= {linearity[corner]["source"] for corner in CORNERS} | {offset["source"]}
        views |= {loop[corner]["source"] for corner in CORNERS if loop[corner]}
        views |= {rf_corners[corner]["source"] for corner in CORNERS}
        views |= trimmed_views
        if len(views) != 1:
            raise MeasureError(f"the runs mix netlist views: {sorted(views)}")
        view = views.pop()

        inl = {corner: linearity[corner]["inl_v"] for corner in CORNERS}
        budget, sums = budget_table(wake, offset, inl, noise)
        edges_text, edges = edge_table(wake["wake"]["tt"])
        all_wake = [run for runs in wake_runs.values() for run in runs.values()]
        blocks = {
            "error budget": budget + "\n\n" + run_note(all_wake + list(linearity_runs.values())
                                                       + list(noise_runs.values()) + [offset_run], view)
                            + "\n\n" + trimmed_table(trimmed, trimmed_runs) + "\n\n"
                            + run_note(list(trimmed_runs.values()), view)
                            + " The runs are named by their folders under build/datasheet.",
            "hold table": hold_table(wake) + "\n\n" + run_note(all_wake, view),
            "wake table": wake_table(wake) + "\n\n" + run_note(all_wake, view),
            "edge table": edges_text + "\n\n" + run_note([wake_runs["wake"]["tt"]], view),
            "linearity table": linearity_table(linearity) + "\n\n" + run_note(list(linearity_runs.values()), view),
            "transimpedance table": transimpedance_table(rf_corners, rf_samples) + "\n\n"
                                    + run_note(list(rf_runs.values()) + [rf_mismatch], view),
            "drift table": drift_table(rf_corners) + "\n\n" + run_note(list(rf_runs.values()), view),
            "phase margin table": loop_table(loop) + "\n\n" + run_note(list(loop_runs.values()), view),
        }

        # figures named in the text
        print(f"view = {view}")
        for bench in PHOTOCURRENTS:
            for name, value in sums[bench].items():
                print(f"budget_{bench}_{name}_uv = {value * 1e6:.4g}")
        print(f"offset_mean_mv = {offset['mean']:.4g}")
        print(f"offset_sigma_mv = {offset['sigma']:.4g}")
        for bench, current in TRIMMED_CURRENTS.items():
            for name, figures in trimmed[bench].items():
                for statistic in ("mean", "sigma", "worst"):
                    print(f"trimmed_{current * 1e9:.0f}na_{name}_{statistic}_uv = {figures[statistic] * 1e6:.4g}")
        for corner in CORNERS:
            print(f"noise_{corner}_uvrms = {noise[corner] * 1e6:.4g}")
            print(f"inl_{corner}_pct = {linearity[corner]['inl_pct']:.4g}")
            if loop[corner]:
                print(f"phase_margin_least_{corner}_deg = {loop[corner]['phase_margin_least_deg']:.4g}")
            else:
                print(f"phase_margin_least_{corner}_deg: no figure, the loop_load run ended with a simulator error")
        for label, instant in edges:
            print(f"edge {label} = {(instant - edges[0][1]) * 1e6:.4g} us")
        for kind, figures in rf_corners["mismatch"].items():
            for name, value in figures.items():
                print(f"rf_mismatch_{kind}_{name}_kohm = {value:.4g}")
        for name, block in blocks.items():
            print(f"\n{name}\n\n{block}")

        text = sheet.read_text()
        for name, block in blocks.items():
            text = replace_block(text, name, block)
        transfer_plot(linearity, doc / "datasheet_transfer.png")
        wake_plot(wake["wake"]["tt"], edges, doc / "datasheet_wake.png")
        offset_plot(offset, doc / "datasheet_offset.png")
        sheet.write_text(text)
    except (MeasureError, OSError, KeyError) as error:
        print(f"no datasheet figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
