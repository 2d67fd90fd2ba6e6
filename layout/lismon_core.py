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

# tracks of each channel, bottom to top, from the cell's lower edge up; the channels
# alternate with the rows bias, units, load and pair. Nets named in one slot lie apart along it.
CHANNELS = [
    ["vssa", "vbp", "source2", "source1", "vbn", "rbottom", "kick"],
    ["enable", "bias_enable_b", "ota_enable_b", "vbn", "vdda", "vbp", "kick", "inject",
     "psource1", "psource2", "tailsource", "tail", "outsource", "out"],
    ["vbp", "bias_enable_b", "ota_enable_b", "enable", "kick", "out", "vssa", "first"],
    ["mirror", "vssa ota_enable_b", "first", "tail", "ccmid"],
    ["inn", "inp"],
]
BIAS, UNITS, LOAD, PAIR = range(4)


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
            resistor(d["rhigh_bias"], "source2", "rbottom", "xrbias"),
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
        """Places groups of items, each from its own x, with their lowest bound just clear of the channel below."""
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
    for group, index in ((units, UNITS), (pair, PAIR)):
        x0 = min(item.origin[0] + item.bounds[0] for item in group)
        x1 = max(item.origin[0] + item.bounds[2] for item in group)
        y1 = max(item.origin[1] + max(b[3] for b in boxes(item.cell, NWELL)) for item in group)
        box(core.top, NWELL, x0, group[0].origin[1] - 0.31, x1, y1)

    # Miller capacitor right of the load and Rc
    cap_x = max(core.end(stage), rc.origin[0] + rc.bounds[2]) + 3.0
    cap_y = core.base[LOAD] + 0.6
    core.top.add(gdstk.Reference(core.device["cmim_comp"], (cap_x, cap_y)))
    core.cap = (cap_x, cap_y)
    core.right = max(cap_x + 23.6, core.end(units), core.end(bias)) + 0.6


def wires(core):
    top = core.top
    cap_x, cap_y = core.cap

    # first: load drains, pair drains, Rc and the second-stage gate on one track between load and pair,
    # and a short stub under the load row to the power-down clamp
    first_link = core.x("xmoff", "first") - 0.8
    core.comb("first", 3, reach=[first_link])
    core.comb("first", 2, reach=[first_link])
    core.link("first", first_link, 2, 3)

    # mirror: drains and gates of the load with the other pair drains, on the track next to the load
    core.comb("mirror", 3)

    # out: second-stage sources and the stage's drains, up to the capacitor's bottom plate
    out_link = core.x("xmcs", "out")
    core.comb("out", 1, reach=[out_link])
    core.comb("out", 2, reach=[out_link, cap_x + 2.0, core.right - 0.2])
    core.link("out", out_link, 1, 2)
    y = core.track(2, "out")
    low, high = sorted((y, cap_y + 2.0))
    box(top, METAL4, cap_x + 2.0 - WIRE / 2, low - 0.2, cap_x + 2.0 + WIRE / 2, high + 0.2)
    square(top, VIA3, cap_x + 2.0, y, VIA)
    square(top, METAL4, cap_x + 2.0, cap_y + 2.0, 0.4)
    square(top, VIA4, cap_x + 2.0, cap_y + 2.0, VIA)
    core.port("out", 2, core.right)

    # ccmid: Rc's right end to a pad left of the capacitor, up to its top plate
    pad = cap_x - 1.9
    y = core.comb("ccmid", 3, reach=[pad])
    square(top, VIA3, pad, y, VIA)
    square(top, METAL4, pad, y, 0.4)
    square(top, VIA4, pad, y, VIA)
    square(top, METAL5, pad, y, 0.62)
    square(top, TOPVIA1, pad, y, 0.42)
    box(top, TOPMETAL1, pad - 0.82, y - 0.82, cap_x + 2.0, y + 0.82)

    # tail: the two tail units below, the pair's sources, dummies and well ties above
    tail_link = core.x("xmtail")
    core.comb("tail", 1, reach=[tail_link])
    core.comb("tail", 3, reach=[tail_link])
    core.link("tail", tail_link, 1, 3)

    # vbp: drains of the wide bias NMOS, xmp1 and the clamp, gates of every unit
    vbp_link = core.x("xmp1")
    for channel in (0, 1, 2):
        core.comb("vbp", channel, reach=[vbp_link])
    core.link("vbp", vbp_link, 0, 1, 2)

    # vbn: the narrow bias NMOS, gates of the bias row, xmp2 and the start-up devices
    vbn_link = core.x("xmp2")
    core.comb("vbn", 0, reach=[vbn_link])
    core.comb("vbn", 1, reach=[vbn_link])
    core.link("vbn", vbn_link, 0, 1)

    # bias sources and Rbias, under the bias row
    for net in ("source1", "source2", "rbottom"):
        core.comb(net, 0)

    # switched sources of the units, under the units row
    for net in ("psource1", "psource2", "tailsource", "outsource", "inject"):
        core.comb(net, 1)

    # start-up: kick from its sink below the bias row to xmsa and the injector's gate
    kick_link = core.x("xmsa", "kick")
    for channel in (0, 1, 2):
        core.comb("kick", channel, reach=[kick_link])
    core.link("kick", kick_link, 0, 1, 2)

    # enable and its complements, all at the right end
    enable_link = core.x("xmpu")
    core.comb("enable", 1, reach=[enable_link, core.right - 0.2])
    core.comb("enable", 2, reach=[enable_link])
    core.link("enable", enable_link, 1, 2)
    core.port("enable", 1, core.right)

    bias_enable_link = core.x("xmsp1")
    core.comb("bias_enable_b", 1, reach=[bias_enable_link])
    core.comb("bias_enable_b", 2, reach=[bias_enable_link])
    core.link("bias_enable_b", bias_enable_link, 1, 2)

    ota_enable_link = core.x("xmswt")
    clamp_link = core.x("xmoff") + 0.6
    core.comb("ota_enable_b", 1, reach=[ota_enable_link])
    core.comb("ota_enable_b", 2, reach=[ota_enable_link, clamp_link])
    core.comb("ota_enable_b", 3, reach=[clamp_link])
    core.link("ota_enable_b", ota_enable_link, 1, 2)
    core.link("ota_enable_b", clamp_link, 2, 3)

    # inputs, out at the left edge
    for net in ("inp", "inn"):
        core.comb(net, 4, reach=[LEFT + 0.2])
        core.port(net, 4, LEFT)

    # supplies: vdda in the channel under the units, vssa under the bias row and along the left edge
    core.comb("vdda", 1, reach=[LEFT + 0.2])
    core.port("vdda", 1, LEFT)
    strap = LEFT + 0.6
    core.comb("vssa", 0, reach=[LEFT + 0.2])
    core.comb("vssa", 2, reach=[strap])
    core.comb("vssa", 3, reach=[strap])
    core.link("vssa", strap, 0, 2, 3)
    core.port("vssa", 0, LEFT)


def main():
    if not os.path.exists(DEVICES):
        sys.exit(f"{DEVICES} is missing: run layout/devices.py first")
    core = Core(*load())
    place(core)
    wires(core)
    library = gdstk.Library("lismon", unit=1e-6, precision=1e-9)
    library.add(core.top, *core.top.dependencies(True))
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = core.top.bounding_box()
    print(f"lismon_core {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
