"""Bias check of the transimpedance bench: no figure of a run whose bias did not start."""

import sys

import numpy as np

from lismon import measure, post
from lismon.measure import MeasureError


def main():
    folder = post.run_folder()
    data = measure.read_raw(folder / "transimpedance_bias.raw", ["vrbias"])
    window = data["axis"] >= data["axis"][-1] - 0.5e-6
    post.check_bias(float(np.mean(data["vrbias"][window])))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        sys.exit(1)
