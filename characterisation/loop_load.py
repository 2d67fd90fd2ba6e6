"""Phase margins of the loop_load deck, in the deck's order of cases."""

import sys

from lismon import measure, post
from lismon.measure import MeasureError

LOADS = ["none", "2pf", "4pf"]
CURRENTS = ["0ua", "1p5ua", "3ua", "4p5ua", "6ua"]


def main():
    folder = post.run_folder()
    margins = []
    index = 0
    for load in LOADS:
        for current in CURRENTS:
            margin = post.loop_margin(folder, index)
            print(f"phase_margin_adc_{load}_{current}_deg = {margin:.4g}")
            margins.append(margin)
            index += 1
    print(f"phase_margin_least_deg = {measure.worst(margins):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        sys.exit(1)
