"""Latch-up and wide-metal spacing rules of SG13G2, measured on a GDS with KLayout."""

import math
import os
import re
import sys

import klayout.db as db

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH = 20.0

# layer, width above which a line is wide, run above which the rule applies, spacing
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    pass


def layer_numbers(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set")
    path = os.path.join(root, LAYER_MAP)
    try:
        text = open(path).read()
    except OSError as error:
        raise RulesError(f"cannot read the layer map {path}: {error}") from error
    found = {}
    for name, source in re.findall(r"<name>([^<]*)\.drawing</name>\s*<source>(\d+/\d+)</source>", text):
        number, datatype = source.split("/")
        found[name] = (int(number), int(datatype))
    block = re.search(r"<name>nSD\.block</name>\s*<source>(\d+)/(\d+)</source>", text)
    if block:
        found["nSD.block"] = (int(block[1]), int(block[2]))
    needed = ["Activ", "pSD", "NWell", "nSD.block", *{rule[0] for rule in WIDE_SPACING}]
    missing = [name for name in needed if name not in found]
    if missing:
        raise RulesError(f"the layer map has no {', '.join(missing)}")
    return found


def load(path):
    if not os.path.isfile(path):
        raise RulesError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latch_up(layout, top, layers):
    """Parts of N+ active outside NWell that lie beyond reach of a substrate tie."""
    activ = region(layout, top, layers["Activ"])
    psd = region(layout, top, layers["pSD"])
    nwell = region(layout, top, layers["NWell"])
    block = region(layout, top, layers["nSD.block"])
    n_plus = (activ - psd - block) - nwell
    ties = (activ & psd) - nwell

    # A 720-gon inside the circle falls short of the radius by under 1 nm.
    reach = db.Polygon([db.Point(round(TIE_REACH / layout.dbu * math.cos(k * math.pi / 360)),
                                 round(TIE_REACH / layout.dbu * math.sin(k * math.pi / 360))) for k in range(720)])
    covered = ties.minkowski_sum(reach).merged() if not ties.is_empty() else db.Region()
    far = (n_plus - covered).merged()
    return [f"LU.b: N+ active at {box_text(p.bbox(), layout.dbu)} is more than {TIE_REACH:g} um from a substrate tie"
            for p in far.each()]


def wide_spacing(layout, top, layers):
    """Spacing beside wide lines over a long parallel run."""
    found = []
    for name, width, run, space in WIDE_SPACING:
        metal = region(layout, top, layers[name])
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Unshielded, because in a shielded check the wide part's own edge hides a neighbour that is
        # wide too or part of the same polygon. Between two wide lines each violation then comes
        # twice, once from either side, and is kept once.
        pairs = metal.separation_check(wide, round(space / layout.dbu), metrics=db.Metrics.Projection,
                                       min_projection=round(run / layout.dbu) + 1, shielded=False)
        seen = set()
        for pair in pairs.each():
            key = (pair.bbox(), pair.distance())
            if key in seen:
                continue
            seen.add(key)
            found.append(f"{name}: {pair.distance() * layout.dbu:.3f} um beside a line wider than {width:g} um "
                         f"over a run above {run:g} um at {box_text(pair.bbox(), layout.dbu)}, at least {space:g} um needed")
    return found


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check(path, pdk_root=None):
    layers = layer_numbers(pdk_root)
    layout, top = load(path)
    return latch_up(layout, top, layers) + wide_spacing(layout, top, layers)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m lismon.rules LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        found = check(argv[0])
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    print(f"rules: {len(found)} violations of LU.b and wide-metal spacing in {argv[0]}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
