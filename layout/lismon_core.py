import os
import sys

import gdstk

DEVICES = "build/gds/lismon_devices.gds"
STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
OUTPUT = "build/gds/lismon_core.gds"

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
NWELL = (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_TEXT = (30, 25)

VIA = 0.19
WIRE = 0.26
PITCH = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    corners = (snap(x0), snap(y0)), (snap(x1), snap(y1))
    cell.add(gdstk.rectangle(*corners, layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def boxes(cell, layer):
    found = {tuple(round(v, 3) for point in p.bounding_box() for v in point)
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found)


class Item:
    """A placed device with its pins in its own coordinates."""

    def __init__(self, cell, pins, rotate=False):
        self.cell, self.pins, self.rotate = cell, pins, rotate
        self.extra = []
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bounds = (-y1, x0, -y0, x1) if rotate else (x0, y0, x1, y1)

    def place(self, top, x, y):
        self.origin = (x, y)
        top.add(gdstk.Reference(self.cell, (x, y), rotation=1.5707963267948966 if self.rotate else 0))
        for layer, (x0, y0, x1, y1) in self.extra:
            box(top, layer, x + x0, y + y0, x + x1, y + y1)
        for px, py, net, side in self.pins:
            if self.rotate:
                px, py = -py, px
            yield x + px, y + py, net, side


def mos(cell, stripes, gate):
    """A transistor with one net per source or drain stripe, left to right, and one gate net."""
    strips = [b for b in boxes(cell, METAL1)]
    fingers = boxes(cell, GATPOLY)
    top = max(b[3] for b in boxes(cell, ACTIV))
    assert len(strips) == len(stripes), cell.name
    pins = [((x0 + x1) / 2, 0.15, net, "down") for (x0, _, x1, _), net in zip(strips, stripes)]
    item = Item(cell, pins)

    # gate contacts on a poly bar above the active area
    left, right = fingers[0][0], fingers[-1][2]
    centre = (left + right) / 2
    half = max(right - left, 0.36) / 2
    item.extra.append((GATPOLY, (centre - half, top + 0.1, centre + half, top + 0.56)))
    for x0, _, x1, _ in fingers:
        middle = (x0 + x1) / 2
        item.extra.append((CONT, (middle - 0.08, top + 0.25, middle + 0.08, top + 0.41)))
    item.extra.append((METAL1, (min(centre - 0.18, left), top + 0.2, max(centre + 0.18, right), top + 0.46)))
    item.pins.append((centre, top + 0.4, gate, "up"))
    return item


def tap(cell, net):
    return Item(cell, [(0.5, 0.5, net, "down")])


def resistor(cell, first, second):
    """An rhigh laid on its side, first net at the left end."""
    (x0, y0, x1, y1), (_, v0, _, v1) = boxes(cell, METAL1)
    return Item(cell, [((x0 + x1) / 2, (v0 + v1) / 2, first, "down"),
                       ((x0 + x1) / 2, (y0 + y1) / 2, second, "down")], rotate=True)


def inverter(cell, input_net, output_net):
    item = Item(cell, [(0.465, 1.685, input_net, "up"), (0.97, 2.9, output_net, "up"),
                       (2.0, 3.78, "vdda", "up"), (0.72, 0.0, "vssa", "down")])
    # the supply via sits past the cell, clear of the input and output wires
    item.extra.append((METAL1, (1.4, 3.56, 2.3, 4.0)))
    item.bounds = (item.bounds[0], item.bounds[1], 2.3, item.bounds[3])
    return item


def load():
    devices = {c.name: c for c in gdstk.read_gds(DEVICES).cells}
    library = gdstk.read_gds(STDCELLS)
    cells = {c.name: c for c in library.cells}
    return devices, cells["sg13g2_inv_1"]


def rows(device, inv):
    d = device
    ptap = lambda: tap(d["ptap"], "vssa")

    # mirror load, second stage, switches and the two enable inverters
    load_dummy = lambda: mos(d["nmos_load"], ["vssa", "vssa"], "vssa")
    row0 = [ptap(), load_dummy(),
            mos(d["nmos_load"], ["mirror", "vssa"], "mirror"),
            mos(d["nmos_load"], ["vssa", "first"], "mirror"),
            load_dummy(), ptap(),
            mos(d["nmos_stage"], ["vssa", "out", "vssa", "out", "vssa"], "first"), ptap(),
            mos(d["nmos_switch"], ["source1", "vssa"], "enable"),
            mos(d["nmos_switch"], ["rbottom", "vssa"], "enable"),
            mos(d["nmos_small"], ["vbn", "vssa"], "bias_enable_b"),
            mos(d["nmos_small"], ["kick", "vssa"], "bias_enable_b"),
            mos(d["nmos_small"], ["first", "vssa"], "ota_enable_b"),
            mos(d["nmos_sink"], ["kick", "vssa"], "vbn"), ptap(),
            inverter(inv, "enable", "bias_enable_b"),
            inverter(inv, "enable", "ota_enable_b"), ptap()]

    # beta multiplier pair, K = 4, common centroid
    small = lambda: mos(d["nmos_bias"], ["vbn", "source1"], "vbn")
    large = lambda: mos(d["nmos_bias"], ["vbp", "source2"], "vbn")
    bias_dummy = lambda: mos(d["nmos_bias"], ["vssa", "vssa"], "vssa")
    row1 = [ptap(), bias_dummy(), large(), large(), small(), large(), large(), ptap(),
            large(), large(), small(), large(), large(), bias_dummy(), ptap()]

    # pmos bias units on vbp, then switches and start-up
    unit = lambda drain, source: mos(d["pmos_unit"], [drain, source], "vbp")
    unit_dummy = lambda: mos(d["pmos_unit"], ["vdda", "vdda"], "vdda")
    ntap = lambda: tap(d["ntap"], "vdda")
    units = ([unit("out", "outsource") for _ in range(10)] + [ntap()]
             + [unit("tail", "tailsource"), unit("vbp", "psource1"), unit("vbn", "psource2"), unit("tail", "tailsource")]
             + [ntap()] + [unit("out", "outsource") for _ in range(10)])
    row2 = [ntap(), unit_dummy(), *units, unit_dummy(), ntap(),
            mos(d["pmos_switch"], ["psource1", "vdda"], "bias_enable_b"),
            mos(d["pmos_switch"], ["psource2", "vdda"], "bias_enable_b"),
            mos(d["pmos_tail_switch"], ["tailsource", "vdda"], "ota_enable_b"),
            mos(d["pmos_source_switch"], ["vdda", "outsource", "vdda"], "ota_enable_b"),
            mos(d["pmos_small"], ["vbp", "vdda"], "enable"),
            mos(d["pmos_small"], ["kick", "vdda"], "vbp"),
            mos(d["pmos_small"], ["inject", "vdda"], "bias_enable_b"),
            mos(d["pmos_inject"], ["vbn", "inject"], "kick"), ntap()]

    # input pair ABBA in its own well on tail
    pair_dummy = lambda: mos(d["pmos_pair"], ["tail", "tail"], "tail")
    row3 = [tap(d["ntap"], "tail"), pair_dummy(),
            mos(d["pmos_pair"], ["mirror", "tail"], "inn"),
            mos(d["pmos_pair"], ["tail", "first"], "inp"),
            mos(d["pmos_pair"], ["first", "tail"], "inp"),
            mos(d["pmos_pair"], ["tail", "mirror"], "inn"),
            pair_dummy(), tap(d["ntap"], "tail")]

    # Rbias and Rc
    row4 = [resistor(d["rhigh_bias"], "source2", "rbottom"),
            resistor(d["rhigh_comp"], "first", "ccmid")]
    return [(row0, 0.6), (row1, 0.6), (row2, 0.6), (row3, 0.8), (row4, 2.0)]


def main():
    if not os.path.exists(DEVICES):
        sys.exit(f"{DEVICES} is missing: run layout/devices.py first")
    device, inv = load()
    top = gdstk.Cell("lismon_core")
    library = gdstk.Library("lismon", unit=1e-6, precision=1e-9)

    # rows and channels, bottom to top
    layout = rows(device, inv)
    pins, wells, y = [], [], 0.0
    channel_top = 0.0
    placed_rows = []
    for index, (items, gap) in enumerate(layout):
        down = sorted({p[2] for item in items for p in item.pins if p[3] == "down"})
        bottom = min(item.bounds[1] for item in items)
        y = max(channel_top + PITCH * (len(down) + 1) - bottom, y)
        if index:
            y = max(y, placed_rows[-1][2] + 3.0 - bottom)
        x = 0.0
        row_pins = []
        for item in items:
            x -= item.bounds[0]
            row_pins += [(*pin, index) for pin in item.place(top, x, y)]
            x += item.bounds[2] + gap
        top_edge = y + max(max(item.bounds[3] for item in items), 0.6)
        up = sorted({p[2] for p in row_pins if p[3] == "up"})
        placed_rows.append((items, y, top_edge, down, up))
        pins += row_pins
        channel_top = top_edge + PITCH * (len(up) + 1)

    # tracks, one per net and channel side
    tracks = {}
    for index, (items, base, top_edge, down, up) in enumerate(placed_rows):
        for order, net in enumerate(down):
            tracks[(index, "down", net)] = base + min(item.bounds[1] for item in items) - PITCH * (len(down) - order)
        for order, net in enumerate(up):
            tracks[(index, "up", net)] = top_edge + PITCH * (order + 1)

    # wells: the bias units and switches on vdda, the input pair on tail
    for index in (2, 3):
        items, base = placed_rows[index][0], placed_rows[index][1]
        wells_of = [item for item in items if item.cell.name.startswith(("pmos", "ntap"))]
        x0 = min(item.origin[0] + item.bounds[0] for item in wells_of)
        x1 = max(item.origin[0] + item.bounds[2] for item in wells_of)
        y1 = max(item.origin[1] + max(b[3] for b in boxes(item.cell, NWELL)) for item in wells_of)
        box(top, NWELL, x0, base - 0.31, x1, y1)

    # pins: via1, a metal2 riser and via2 onto the track
    for px, py, net, side, index in pins:
        ty = tracks[(index, side, net)]
        square(top, VIA1, px, py, VIA)
        square(top, METAL1, px, py, 0.31)
        low, high = sorted((py, ty))
        box(top, METAL2, px - WIRE / 2, low - 0.145, px + WIRE / 2, high + 0.145)
        square(top, VIA2, px, ty, VIA)

    # spines on metal4 join the tracks of one net
    width = max(x for px, *_ in pins for x in [px]) + 3.0
    by_net = {}
    for (index, side, net), ty in tracks.items():
        by_net.setdefault(net, []).append((index, side, ty))
    spines = {}
    for net in sorted(by_net):
        if len(by_net[net]) > 1 or net in ("out", "ccmid"):
            spines[net] = width + PITCH * len(spines)
    for (index, side, net), ty in tracks.items():
        xs = [px for px, py, n, s, i in pins if (i, s, n) == (index, side, net)]
        if net in spines:
            xs.append(spines[net])
            square(top, VIA3, spines[net], ty, VIA)
        box(top, METAL3, min(xs) - 0.2, ty - WIRE / 2, max(xs) + 0.2, ty + WIRE / 2)

    # Miller capacitor right of the spines, bottom plate on out, top plate on ccmid
    cap = device["cmim_comp"]
    cap_x = width + PITCH * len(spines) + 3.0
    cap_y = placed_rows[0][1]
    top.add(gdstk.Reference(cap, (cap_x, cap_y)))
    straps = {"out": (cap_x + 2.0, cap_y + 2.0), "ccmid": (cap_x - 1.9, placed_rows[1][1] + 2.0)}
    for net, (sx, sy) in straps.items():
        box(top, METAL3, spines[net] - 0.2, sy - WIRE / 2, sx + 0.2, sy + WIRE / 2)
        square(top, VIA3, spines[net], sy, VIA)
        square(top, VIA3, sx, sy, VIA)
        square(top, METAL4, sx, sy, 0.4)
        square(top, VIA4, sx, sy, VIA)
    sx, sy = straps["ccmid"]
    square(top, METAL5, sx, sy, 0.62)
    square(top, TOPVIA1, sx, sy, 0.42)
    box(top, TOPMETAL1, sx - 0.82, sy - 0.82, cap_x + 2.0, sy + 0.82)

    for net, x in spines.items():
        ys = [ty for (i, s, n), ty in tracks.items() if n == net] + ([straps[net][1]] if net in straps else [])
        box(top, METAL4, x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)

    # port labels on the first track of each port
    for port in ("vdda", "vssa", "inp", "inn", "out", "enable"):
        key = min(k for k in tracks if k[2] == port)
        xs = [px for px, py, n, s, i in pins if (i, s, n) == key]
        top.add(gdstk.Label(port, (min(xs), tracks[key]), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    library.add(top, *top.dependencies(True))
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lismon_core {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
