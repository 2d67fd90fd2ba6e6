"""Summary of the wake bench over its fixed-seed mismatch samples."""

import math
import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from lismon import measure, post
from lismon.measure import MeasureError

FIGURES = ("trim_code", "trim_held_v", "settle_us", "wake_us", "ready_margin_us", "held_v", "held_v_adc_kept")
TOP_CODE = 63
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
IDEAL_HELD_V = post.REFERENCE + post.TRANSIMPEDANCE * post.PHOTOCURRENT
TRIM_TO_WAKE_BAND_UV = 50


def sample_figures(text, label):
    """The figures that one wake run printed as 'name = number'."""
    printed = {}
    for name, value in PRINTED.findall(text):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name in FIGURES:
        values = printed.get(name)
        if not values:
            raise MeasureError(f"{label} printed no {name}")
        if len(values) > 1:
            raise MeasureError(f"{label} printed {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError as error:
            raise MeasureError(f"{label}: {name} = {values[0]} is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{label}: {name} = {values[0]} is not finite")
        figures[name] = value
    if figures["trim_code"] != round(figures["trim_code"]) or not 0 <= figures["trim_code"] <= TOP_CODE:
        raise MeasureError(f"{label}: trim_code = {figures['trim_code']:g} is not a code of 0 to {TOP_CODE}")
    return figures


def read_samples(folder, count, corner="tt"):
    """Every sample of one corner from a signoff run folder of the wake bench, exactly count of them."""
    folder = Path(folder)
    found = sorted(folder.glob(f"{corner}_sample_*"))
    if len(found) != count:
        raise MeasureError(f"{folder} holds {len(found)} samples of {corner}, expected {count}")
    samples = []
    for index in range(1, count + 1):
        log = folder / f"{corner}_sample_{index}" / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise MeasureError(f"sample {index}: {error}") from error
        samples.append(sample_figures(text, f"sample {index}"))
    return samples


def trim_to_wake_uv(sample):
    """The wake's held output against the trim's, both with the adc kept and read 2 us after ready."""
    return (sample["held_v_adc_kept"] - sample["trim_held_v"]) * 1e6


def sample_table(samples):
    """One line a sample: trim code, the trim's and the wake's held output, and their difference."""
    lines = [f"{'sample':>6} {'code':>4} {'trim_held_v':>11} {'wake_held_v':>11} {'trim_to_wake_uv':>15}"]
    for index, sample in enumerate(samples, start=1):
        lines.append(f"{index:>6} {sample['trim_code']:>4.0f} {sample['trim_held_v']:>11.6f} "
                     f"{sample['held_v_adc_kept']:>11.6f} {trim_to_wake_uv(sample):>15.1f}")
    return "\n".join(lines)


def summary(samples):
    if len(samples) < 2:
        raise MeasureError("a spread needs two samples or more")
    error_mv = np.array([(sample["held_v"] - IDEAL_HELD_V) * 1e3 for sample in samples])
    settle = np.array([sample["settle_us"] for sample in samples])
    trim_to_wake = np.array([trim_to_wake_uv(sample) for sample in samples])
    codes = Counter(int(sample["trim_code"]) for sample in samples)
    return {
        "samples": len(samples),
        "held_error_mean_mv": float(np.mean(error_mv)),
        "held_error_sigma_mv": float(np.std(error_mv, ddof=1)),
        "held_error_worst_mv": float(error_mv[np.argmax(np.abs(error_mv))]),
        "held_error_3sigma_mv": float(3 * np.std(error_mv, ddof=1)),
        "trim_to_wake_mean_uv": float(np.mean(trim_to_wake)),
        "trim_to_wake_worst_uv": float(trim_to_wake[np.argmax(np.abs(trim_to_wake))]),
        "trim_to_wake_outside_50uv": int(np.sum(np.abs(trim_to_wake) > TRIM_TO_WAKE_BAND_UV)),
        "settle_mean_us": float(np.mean(settle)),
        "settle_sigma_us": float(np.std(settle, ddof=1)),
        "settle_min_us": float(np.min(settle)),
        "settle_max_us": float(np.max(settle)),
        "wake_worst_us": measure.worst([sample["wake_us"] for sample in samples], lowest=False),
        "ready_margin_worst_us": measure.worst([sample["ready_margin_us"] for sample in samples]),
        "trim_code_min": min(codes),
        "trim_code_max": max(codes),
        "end_code_samples": codes[0] + codes[TOP_CODE],
        "trim_codes": " ".join(f"{code}:{codes[code]}" for code in sorted(codes)),
    }


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m lismon.mismatch RUN_FOLDER SAMPLES [CORNER]", file=sys.stderr)
        return 2
    try:
        count = int(argv[2])
        samples = read_samples(argv[1], count, *argv[3:])
        figures = summary(samples)
    except (MeasureError, ValueError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    print(sample_table(samples))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
