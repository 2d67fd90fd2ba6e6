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
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

VIA = 0.19
WIRE = 0.26
PITCH = 0.6
GAP = 0.6
LEFT = -1.2

# metal3 tracks of the channels under each row and over the pair, bottom to top; nets that
# share a slot lie apart along it
CHANNELS = [
    ["vssa", "vbp", "source2", "source1", "vbn", "rbottom", "kick"],
    ["enable", "bias_enable_b", "ota_enable_b", "vbn", "vdda", "vbp", "kick", "inject",
     "psource1", "psource2", "tailsource", "tail", "outsource", "out"],
    ["vbp", "bias_enable_b", "ota_enable_b", "enable", "kick", "out", "vssa", "first"],
    ["mirror", "vssa ota_enable_b", "first", "tail", "ccmid"],
    ["inn", "inp"],
]
BIAS, UNITS, LOAD, PAIR = range(4)
UNDER_BIAS, BIAS_UNITS, UNITS_LOAD, LOAD_PAIR, OVER_PAIR = range(5)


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

    def __init__(self, cell, pins, rotate=False, name=None):
        self.cell, self.pins, self.rotate, self.name = cell, pins, rotate, name
        self.extra = []
        self.lift = 0.0
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bounds = (-y1, x0, -y0, x1) if rotate else (x0, y0, x1, y1)

    def place(self, top, x, y):
        self.origin = (x, y)
        top.add(gdstk.Reference(self.cell, (x, y), rotation=1.5707963267948966 if self.rotate else 0))
        for layer, (x0, y0, x1, y1) in self.extra:
            box(top, layer, x + x0, y + y0, x + x1, y + y1)

    def pin(self, net):
        """Absolute place of the first pin on a net."""
        for px, py, name, side in self.pins:
            if name == net:
                if self.rotate:
                    px, py = -py, px
                return self.origin[0] + px, self.origin[1] + py
        raise KeyError(f"{self.name} has no pin on {net}")


def mos(cell, stripes, gate, name=None, up=False):
    """A transistor with one net per source or drain stripe, left to right, and one gate net.

    Source and drain vias sit at the stripe's lower end, or at its upper end with up. A dummy
    (gate None) has its gate tied to its left stripe on Metal1.
    """
    strips = boxes(cell, METAL1)
    fingers = boxes(cell, GATPOLY)
    top = max(b[3] for b in boxes(cell, ACTIV))
    assert len(strips) == len(stripes), cell.name
    level, side = (top - 0.15, "up") if up else (0.15, "down")
    pins = [((x0 + x1) / 2, level, net, side) for (x0, _, x1, _), net in zip(strips, stripes)]
    item = Item(cell, pins, name=name)

    # gate contacts on a poly bar above the active area
    left, right = fingers[0][0], fingers[-1][2]
    centre = (left + right) / 2
    half = max(right - left, 0.36) / 2
    item.extra.append((GATPOLY, (centre - half, top + 0.1, centre + half, top + 0.56)))
    for x0, _, x1, _ in fingers:
        middle = (x0 + x1) / 2
        item.extra.append((CONT, (middle - 0.08, top + 0.25, middle + 0.08, top + 0.41)))
    bar = (min(centre - 0.18, left), max(centre + 0.18, right))
    item.extra.append((METAL1, (bar[0], top + 0.2, bar[1], top + 0.46)))
    if gate is None:
        item.extra.append((METAL1, (strips[0][0], top - 0.3, bar[0] + 0.06, top + 0.46)))
    else:
        item.pins.append((centre, top + 0.4, gate, "up"))
    return item


def tap(cell, net, name=None):
    return Item(cell, [(0.5, 0.5, net, "down")], name=name)


def resistor(cell, first, second, name=None):
    """An rhigh laid on its side, first net at the left end."""
    (x0, y0, x1, y1), (_, v0, _, v1) = boxes(cell, METAL1)
    return Item(cell, [((x0 + x1) / 2, (v0 + v1) / 2, first, "down"),
                       ((x0 + x1) / 2, (y0 + y1) / 2, second, "down")], rotate=True, name=name)


def chain(cell, first, last, count, name):
    """Straight resistors side by side in series, joined by Metal1 at alternate ends, both ends down."""
    assert count % 2 == 0, "an odd count leaves the last end at the top"
    (x0, _), (x1, _) = cell.bounding_box()
    bottom, top = boxes(cell, METAL1)
    pitch = x1 - x0 + GAP
    group = gdstk.Cell(name)
    for index in range(count):
        group.add(gdstk.Reference(cell, (index * pitch, 0)))
    for index in range(count - 1):
        pad = top if index % 2 == 0 else bottom
        box(group, METAL1, index * pitch + pad[0], pad[1], (index + 1) * pitch + pad[2], pad[3])
    x, y = (bottom[0] + bottom[2]) / 2, (bottom[1] + bottom[3]) / 2
    return Item(group, [(x, y, first, "down"), ((count - 1) * pitch + x, y, last, "down")], name=name)


def inverter(cell, input_net, output_net, name=None):
    item = Item(cell, [(0.465, 1.685, input_net, "up"), (0.97, 2.9, output_net, "up"),
                       (2.0, 3.78, "vdda", "up"), (0.72, 0.0, "vssa", "down")], name=name)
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
    ntap = lambda: tap(d["ntap"], "vdda")

    # beta multiplier pair, K = 4, common centroid, then its switches, Rbias, start-up and inverters
    small = lambda: mos(d["nmos_bias"], ["vbn", "source1"], "vbn")
    large = lambda: mos(d["nmos_bias"], ["vbp", "source2"], "vbn")
    bias_dummy = lambda: mos(d["nmos_bias"], ["vssa", "vssa"], None)
    bias = [ptap(), bias_dummy(), large(), large(), small(), large(), large(), ptap(),
            large(), large(), small(), large(), large(), bias_dummy(), ptap(),
            mos(d["nmos_switch"], ["source1", "vssa"], "enable", "xms1"),
            chain(d["rppd_bias"], "source2", "rbottom", 8, "xrbias"),
            mos(d["nmos_switch"], ["rbottom", "vssa"], "enable", "xms2"),
            mos(d["nmos_small"], ["vbn", "vssa"], "bias_enable_b", "xmpd"),
            mos(d["nmos_small"], ["kick", "vssa"], "bias_enable_b", "xmsc"),
            mos(d["nmos_sink"], ["kick", "vssa"], "vbn", "xmsb"), ptap(),
            inverter(inv, "enable", "bias_enable_b", "bias_inverter"),
            inverter(inv, "enable", "ota_enable_b", "ota_inverter"), ptap()]

    # pmos units on vbp: ten of xmsrc, the tail and bias mirror, ten of xmsrc; then switches and start-up
    unit = lambda drain, source, name=None: mos(d["pmos_unit"], [drain, source], "vbp", name)
    unit_dummy = lambda: mos(d["pmos_unit"], ["vdda", "vdda"], None)
    units = [ntap(), unit_dummy(), *[unit("out", "outsource") for _ in range(10)], ntap(),
             unit("tail", "tailsource", "xmtail"), unit("vbp", "psource1", "xmp1"),
             unit("vbn", "psource2", "xmp2"), unit("tail", "tailsource"), ntap(),
             *[unit("out", "outsource") for _ in range(10)], unit_dummy(), ntap(),
             mos(d["pmos_switch"], ["psource1", "vdda"], "bias_enable_b", "xmsp1"),
             mos(d["pmos_switch"], ["psource2", "vdda"], "bias_enable_b", "xmsp2"),
             mos(d["pmos_tail_switch"], ["tailsource", "vdda"], "ota_enable_b", "xmswt"),
             mos(d["pmos_source_switch"], ["vdda", "outsource", "vdda"], "ota_enable_b", "xmsws"),
             mos(d["pmos_small"], ["vbp", "vdda"], "enable", "xmpu"),
             mos(d["pmos_small"], ["kick", "vdda"], "vbp", "xmsa"),
             mos(d["pmos_small"], ["inject", "vdda"], "bias_enable_b", "xmsw"),
             mos(d["pmos_inject"], ["vbn", "inject"], "kick", "xmsi"), ntap()]

    # mirror load A B B A between dummies, each unit half of xmld1 (A) or xmld2 (B), drains left
    load_unit = lambda drain, name=None: mos(d["nmos_load"], [drain, "vssa"], "mirror", name, up=True)
    load_dummy = lambda: mos(d["nmos_load"], ["vssa", "vssa"], None, up=True)
    mirror_load = [ptap(), load_dummy(), load_unit("mirror", "ld1a"), load_unit("first", "ld2a"),
                   tap(d["ptap"], "vssa", "load_centre"),
                   load_unit("first", "ld2b"), load_unit("mirror", "ld1b"), load_dummy(), ptap()]
    stage = [mos(d["nmos_small"], ["first", "vssa"], "ota_enable_b", "xmoff"),
             mos(d["nmos_stage"], ["vssa", "out", "vssa", "out", "vssa"], "first", "xmcs"), ptap()]

    # input pair A B B A in its own well on tail, drains left
    pair_dummy = lambda: mos(d["pmos_pair"], ["tail", "tail"], None)
    pair = [tap(d["ntap"], "tail", "well_tie"), pair_dummy(),
            mos(d["pmos_pair"], ["mirror", "tail"], "inn", "in1a"),
            mos(d["pmos_pair"], ["first", "tail"], "inp", "in2a"),
            mos(d["pmos_pair"], ["first", "tail"], "inp", "in2b"),
            mos(d["pmos_pair"], ["mirror", "tail"], "inn", "in1b"),
            pair_dummy(), tap(d["ntap"], "tail")]
    return bias, units, mirror_load, stage, pair, resistor(d["rhigh_comp"], "first", "ccmid", "xrc")


class Core:
    def __init__(self, device, inv):
        self.top = gdstk.Cell("lismon_core")
        self.pins = []
        self.named = {}
        self.device = device
        self.inv = inv
        self.base = []

    def track(self, channel, net):
        for slot, names in enumerate(CHANNELS[channel]):
            if net in names.split():
                return self.base[channel] + PITCH * (slot + 1)
        raise KeyError(f"no track for {net} in channel {channel}")

    def row(self, index, groups):
        """Places groups of items, each group from its own x, just clear of the channel below."""
        channel = CHANNELS[index]
        items = [item for _, group in groups for item in group]
        bottom = min(item.bounds[1] + item.lift for item in items)
        y = self.base[index] + PITCH * (len(channel) + 1) - bottom
        for x, group in groups:
            for item in group:
                x -= item.bounds[0]
                item.place(self.top, x, y + item.lift)
                for px, py, net, side in item.pins:
                    if item.rotate:
                        px, py = -py, px
                    facing = index if side == "down" else index + 1
                    self.pins.append((x + px, y + item.lift + py, net, facing))
                if item.name:
                    self.named[item.name] = item
                x += item.bounds[2] + GAP
        self.base.append(y + max(item.bounds[3] + item.lift for item in items))
        return y

    def end(self, group):
        last = group[-1]
        return last.origin[0] + last.bounds[2]

    def x(self, name, net=None):
        item = self.named[name]
        if net is None:
            return item.pin(next(p[2] for p in item.pins if p[3] == "up"))[0]
        return item.pin(net)[0]

    # drawing helpers

    def comb(self, net, channel, reach=()):
        """Vias and a Metal2 riser from every pin of net facing the channel to its Metal3 track."""
        y = self.track(channel, net)
        xs = list(reach)
        landed = []
        for px, py, name, facing in self.pins:
            if (name, facing) != (net, channel):
                continue
            square(self.top, VIA1, px, py, VIA)
            square(self.top, METAL1, px, py, 0.31)
            low, high = sorted((py, y))
            box(self.top, METAL2, px - WIRE / 2, low - 0.145, px + WIRE / 2, high + 0.145)
            # risers closer than a via merge on Metal2 and share the first one's via
            if all(abs(px - x) > 0.4 for x in landed):
                square(self.top, VIA2, px, y, VIA)
                landed.append(px)
            xs.append(px)
        # at least the minimum Metal3 area
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        grow = max(0.0, 0.6 - (x1 - x0)) / 2
        box(self.top, METAL3, x0 - grow, y - WIRE / 2, x1 + grow, y + WIRE / 2)
        return y

    def link(self, net, x, *channels):
        """A Metal4 line at x joining the net's tracks in the given channels."""
        ys = [self.track(channel, net) for channel in channels]
        for y in ys:
            square(self.top, VIA3, x, y, VIA)
        box(self.top, METAL4, x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)

    def port(self, net, channel, edge):
        y = self.track(channel, net)
        x0, x1 = sorted((edge, edge + (0.5 if edge == LEFT else -0.5)))
        box(self.top, METAL3_PIN, x0, y - WIRE / 2, x1, y + WIRE / 2)
        self.top.add(gdstk.Label(net, ((x0 + x1) / 2, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))


def place(core):
    bias, units, mirror_load, stage, pair, rc = rows(core.device, core.inv)
    core.base.append(0.0)
    core.row(BIAS, [(0.0, bias)])
    core.row(UNITS, [(0.0, units)])

    # the load's tops line up with the second stage's, so its wires to the pair stay short
    for item in mirror_load:
        item.lift = stage[1].bounds[3] - mirror_load[1].bounds[3]
    load_start = 0.0
    stage_start = load_start + sum(i.bounds[2] - i.bounds[0] + GAP for i in mirror_load)
    core.row(LOAD, [(load_start, mirror_load), (stage_start, stage)])

    # the pair centred over the load, Rc to its right
    centre = core.named["load_centre"].origin[0] + 0.5
    width = sum(i.bounds[2] - i.bounds[0] + GAP for i in pair) - GAP
    pair_start = centre - width / 2
    core.row(PAIR, [(pair_start, pair), (pair_start + width + 1.0, [rc])])

    # wells: the bias units and switches on vdda, the input pair on tail
    for group in (units, pair):
        x0 = min(item.origin[0] + item.bounds[0] for item in group)
        x1 = max(item.origin[0] + item.bounds[2] for item in group)
        y1 = max(item.origin[1] + max(b[3] for b in boxes(item.cell, NWELL)) for item in group)
        box(core.top, NWELL, x0, group[0].origin[1] - 0.31, x1, y1)

    # Miller capacitor right of the load and Rc
    cap_x = max(core.end(stage), rc.origin[0] + rc.bounds[2]) + 3.0
    cap_y = core.base[UNITS_LOAD] + 0.6
    core.top.add(gdstk.Reference(core.device["cmim_comp"], (cap_x, cap_y)))
    core.cap = (cap_x, cap_y)
    core.right = max(cap_x + core.device["cmim_comp"].bounding_box()[1][0], core.end(units), core.end(bias)) + 0.6


# nets, one function each

def first(core):
    # load and pair drains, Rc and the stage's gate on one track, a stub down to the clamp
    x = core.x("xmoff", "first") - 0.8
    core.comb("first", LOAD_PAIR, reach=[x])
    core.comb("first", UNITS_LOAD, reach=[x])
    core.link("first", x, UNITS_LOAD, LOAD_PAIR)


def mirror(core):
    core.comb("mirror", LOAD_PAIR)


def out(core):
    x = core.x("xmcs", "out")
    plate_x, plate_y = core.cap[0] + 2.0, core.cap[1] + 2.0
    core.comb("out", BIAS_UNITS, reach=[x])
    y = core.comb("out", UNITS_LOAD, reach=[x, plate_x, core.right - 0.2])
    core.link("out", x, BIAS_UNITS, UNITS_LOAD)

    # down or up to the bottom plate of Cc
    low, high = sorted((y, plate_y))
    box(core.top, METAL4, plate_x - WIRE / 2, low - 0.2, plate_x + WIRE / 2, high + 0.2)
    square(core.top, VIA3, plate_x, y, VIA)
    square(core.top, METAL4, plate_x, plate_y, 0.4)
    square(core.top, VIA4, plate_x, plate_y, VIA)
    core.port("out", UNITS_LOAD, core.right)


def ccmid(core):
    # Rc's right end to a pad left of Cc, up to the top plate
    pad = core.cap[0] - 1.9
    y = core.comb("ccmid", LOAD_PAIR, reach=[pad])
    square(core.top, VIA3, pad, y, VIA)
    square(core.top, METAL4, pad, y, 0.4)
    square(core.top, VIA4, pad, y, VIA)
    square(core.top, METAL5, pad, y, 0.62)
    square(core.top, TOPVIA1, pad, y, 0.42)
    box(core.top, TOPMETAL1, pad - 0.82, y - 0.82, core.cap[0] + 2.0, y + 0.82)


def tail(core):
    x = core.x("xmtail")
    core.comb("tail", BIAS_UNITS, reach=[x])
    core.comb("tail", LOAD_PAIR, reach=[x])
    core.link("tail", x, BIAS_UNITS, LOAD_PAIR)


def vbp(core):
    x = core.x("xmp1")
    core.comb("vbp", UNDER_BIAS, reach=[x])
    core.comb("vbp", BIAS_UNITS, reach=[x])
    core.comb("vbp", UNITS_LOAD, reach=[x])
    core.link("vbp", x, UNDER_BIAS, BIAS_UNITS, UNITS_LOAD)


def vbn(core):
    x = core.x("xmp2")
    core.comb("vbn", UNDER_BIAS, reach=[x])
    core.comb("vbn", BIAS_UNITS, reach=[x])
    core.link("vbn", x, UNDER_BIAS, BIAS_UNITS)


def bias_sources(core):
    core.comb("source1", UNDER_BIAS)
    core.comb("source2", UNDER_BIAS)
    core.comb("rbottom", UNDER_BIAS)


def unit_sources(core):
    core.comb("psource1", BIAS_UNITS)
    core.comb("psource2", BIAS_UNITS)
    core.comb("tailsource", BIAS_UNITS)
    core.comb("outsource", BIAS_UNITS)
    core.comb("inject", BIAS_UNITS)


def kick(core):
    x = core.x("xmsa", "kick")
    core.comb("kick", UNDER_BIAS, reach=[x])
    core.comb("kick", BIAS_UNITS, reach=[x])
    core.comb("kick", UNITS_LOAD, reach=[x])
    core.link("kick", x, UNDER_BIAS, BIAS_UNITS, UNITS_LOAD)


def enable(core):
    x = core.x("xmpu")
    core.comb("enable", BIAS_UNITS, reach=[x, core.right - 0.2])
    core.comb("enable", UNITS_LOAD, reach=[x])
    core.link("enable", x, BIAS_UNITS, UNITS_LOAD)
    core.port("enable", BIAS_UNITS, core.right)


def bias_enable_b(core):
    x = core.x("xmsp1")
    core.comb("bias_enable_b", BIAS_UNITS, reach=[x])
    core.comb("bias_enable_b", UNITS_LOAD, reach=[x])
    core.link("bias_enable_b", x, BIAS_UNITS, UNITS_LOAD)


def ota_enable_b(core):
    # switches right of the units, then xmoff's gate above the load row
    x = core.x("xmswt")
    clamp = core.x("xmoff") + 0.6
    core.comb("ota_enable_b", BIAS_UNITS, reach=[x])
    core.comb("ota_enable_b", UNITS_LOAD, reach=[x, clamp])
    core.comb("ota_enable_b", LOAD_PAIR, reach=[clamp])
    core.link("ota_enable_b", x, BIAS_UNITS, UNITS_LOAD)
    core.link("ota_enable_b", clamp, UNITS_LOAD, LOAD_PAIR)


def inputs(core):
    for net in ("inp", "inn"):
        core.comb(net, OVER_PAIR, reach=[LEFT + 0.2])
        core.port(net, OVER_PAIR, LEFT)


def vdda(core):
    core.comb("vdda", BIAS_UNITS, reach=[LEFT + 0.2])
    core.port("vdda", BIAS_UNITS, LEFT)


def vssa(core):
    # under the bias row, and up the left edge to the load row
    x = LEFT + 0.6
    core.comb("vssa", UNDER_BIAS, reach=[LEFT + 0.2])
    core.comb("vssa", UNITS_LOAD, reach=[x])
    core.comb("vssa", LOAD_PAIR, reach=[x])
    core.link("vssa", x, UNDER_BIAS, UNITS_LOAD, LOAD_PAIR)
    core.port("vssa", UNDER_BIAS, LEFT)


NETS = [first, mirror, out, ccmid, tail, vbp, vbn, bias_sources, unit_sources, kick, enable,
        bias_enable_b, ota_enable_b, inputs, vdda, vssa]


def main():
    if not os.path.exists(DEVICES):
        sys.exit(f"{DEVICES} is missing: run layout/devices.py first")
    core = Core(*load())
    place(core)
    for net in NETS:
        net(core)
    library = gdstk.Library("lismon", unit=1e-6, precision=1e-9)
    library.add(core.top, *core.top.dependencies(True))
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = core.top.bounding_box()
    print(f"lismon_core {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
