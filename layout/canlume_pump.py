# Canlume charge pump layout

import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = [None, "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [None, "Via1", "Via2", "Via3", "Via4", "TopVia1"]
TEXT = 25

# Gate bar under each row, in the row's own frame
BAR_POLY = (-0.64, -0.18)
BAR_METAL = (-0.56, -0.24)
BAR_Y = -0.40
TRACK = 0.3
WIRE = 0.3


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, level, x0, y0, x1, y1, width=WIRE):
        half = width / 2
        self.box(METALS[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.square(CUTS[level], x, y, 0.42 if level == 5 else 0.19)
        for level in range(low, high + 1):
            self.square(METALS[level], x, y, 0.4)

    def link(self, x, y0, low0, y1, low1, level=3):
        """A vertical wire on level from (x, y0) to (x, y1), with stacks to the given metals."""
        self.wire(level, x, y0, x, y1)
        self.stack(x, y0, min(low0, level), max(low0, level))
        self.stack(x, y1, min(low1, level), max(low1, level))

    def run(self, y, x0, low0, x1, low1, level=4):
        """A horizontal wire on level from (x0, y) to (x1, y), with stacks to the given metals."""
        self.wire(level, x0, y, x1, y)
        self.stack(x0, y, min(low0, level), max(low0, level))
        self.stack(x1, y, min(low1, level), max(low1, level))

    def label(self, level, text, x, y):
        index = self.layout.layer(LAYERS[METALS[level]][0], TEXT)
        self.cell.shapes(index).insert(pya.DText(text, x, y))


class Device:
    """A kit PCell variant and the places of its strips and gates."""

    cache = {}

    def __init__(self, layout, kind, w, l, ng):
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": f"{round(w * ng, 3):g}u", "l": f"{l:g}u", "ng": ng})
        boxes = {}
        for name in ("Activ", "GatPoly", "Metal1"):
            index = layout.layer(*LAYERS[name])
            found = set()
            shapes = self.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                found.add(shapes.shape().dbbox().transformed(shapes.dtrans()))
                shapes.next()
            boxes[name] = sorted(found, key=lambda b: b.left)
        self.activ = max(boxes["Activ"], key=lambda b: b.area())
        self.strips = [b for b in boxes["Metal1"] if b.height() >= self.activ.height() - 0.01]
        self.gates = [b for b in boxes["GatPoly"] if b.bottom < 0]
        assert len(self.strips) == ng + 1 and len(self.gates) == ng, (kind, w, l, ng)

    @classmethod
    def get(cls, layout, kind, w, l, ng):
        key = (id(layout), kind, w, l, ng)
        if key not in cls.cache:
            cls.cache[key] = Device(layout, kind, w, l, ng)
        return cls.cache[key]


class Unit:
    def __init__(self, kind, w, l, ng, nets, gate, x=None):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.nets = nets.split() if isinstance(nets, str) else nets
        self.gate = gate
        self.x = x


class Row:
    """Units side by side on one line, gates joined by poly bars, strips tied to Metal2 tracks by Via1."""

    def __init__(self, sheet, units, x0, y0, tracks, flip=False, gap=0.5, reach=None):
        self.sheet, self.x0, self.y0, self.flip = sheet, x0, y0, flip
        self.units, self.tracks = units, tracks
        layout = sheet.layout
        spans = {}
        self.centers, self.bars = [], []
        cursor = 0.0
        placed = []

        # place the units
        for unit in units:
            device = Device.get(layout, unit.kind, unit.w, unit.l, unit.ng)
            width = device.activ.width()
            left = cursor if unit.x is None else unit.x - x0 - width / 2
            trans = pya.DTrans(pya.DTrans.M0 if flip else pya.DTrans.R0, pya.DVector(x0 + left, y0))
            sheet.cell.insert(pya.DCellInstArray(device.cell.cell_index(), trans))
            placed.append((unit, device, left))
            self.centers.append(x0 + left + width / 2)
            cursor = left + width + gap
        self.height = max(device.activ.height() for _, device, _ in placed)

        # Cover a PMOS row with one pSD. The PCells' own pSD leaves gaps under pSD.b between units.
        if units[0].kind == "pmos":
            self.local("pSD", placed[0][2] - 0.18, -0.3, cursor - gap + 0.18, self.height + 0.3)

        # join gates in groups of equal nets
        groups = []
        for unit, device, left in placed:
            if groups and groups[-1][0] == unit.gate:
                groups[-1][1].append((unit, device, left))
            else:
                groups.append((unit.gate, [(unit, device, left)]))
        for net, members in groups:
            start = members[0][2]
            end = members[-1][2] + members[-1][1].activ.width()
            self.local("GatPoly", start, BAR_POLY[0], end, BAR_POLY[1])
            self.local("Metal1", start, BAR_METAL[0], end, BAR_METAL[1])
            for unit, device, left in members:
                for gate in device.gates:
                    self.local("Cont", left + gate.center().x - 0.08, BAR_Y - 0.08, left + gate.center().x + 0.08, BAR_Y + 0.08)
            self.bars.append((net, x0 + start, x0 + end, self.y(BAR_Y)))

        # tie the strips to their tracks
        for unit, device, left in placed:
            for net, strip in zip(unit.nets, device.strips):
                x = left + strip.center().x
                if net == unit.gate:
                    self.local("Metal1", left + strip.left, BAR_METAL[1] - 0.05, left + strip.right, 0.1)
                if net not in tracks:
                    assert net == unit.gate, f"{net} has no track"
                    continue
                y = tracks[net]
                if y > device.activ.height() - 0.3:
                    self.local("Metal1", left + strip.left, device.activ.height() - 0.1, left + strip.right, y + 0.2)
                assert y >= 0.3, f"track {net} runs into the gate bar"
                self.local("Metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
                self.local("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))

        # draw the tracks
        self.spans = {}
        for net, (low, high) in spans.items():
            for x in (reach or {}).get(net, []):
                low, high = min(low, x - x0), max(high, x - x0)
            low, high = low - 0.3, high + 0.3
            self.local("Metal2", low, tracks[net] - TRACK / 2, high, tracks[net] + TRACK / 2)
            self.spans[net] = (x0 + low, x0 + high, self.y(tracks[net]))
        for net, (low, high, y) in self.spans.items():
            for other, (low2, high2, y2) in self.spans.items():
                if other != net and abs(y - y2) < TRACK + 0.21:
                    assert high + 0.21 <= low2 or high2 + 0.21 <= low, f"tracks {net} and {other} overlap"
        self.left = x0
        self.right = x0 + cursor - gap

    def y(self, local):
        return self.y0 - local if self.flip else self.y0 + local

    def local(self, layer, x0, y0, x1, y1):
        self.sheet.box(layer, self.x0 + x0, self.y(y0), self.x0 + x1, self.y(y1))

    def track(self, net):
        return self.spans[net][2]

    def bar(self, net, index=0):
        return [bar for bar in self.bars if bar[0] == net][index]

    def extent(self):
        """The row's bounds, bar and strips included."""
        low, high = self.y(BAR_POLY[0]), self.y(max([self.height] + list(self.tracks.values())) + 0.3)
        return self.left, min(low, high), self.right, max(low, high)


def ring(sheet, x0, y0, x1, y1, tie, width=0.6):
    """A tap ring of Activ, contacts and Metal1 on the box's inner edge; tie is ptap or ntap."""
    for layer in ("Activ", "Metal1"):
        sheet.box(layer, x0, y0, x1, y0 + width)
        sheet.box(layer, x0, y1 - width, x1, y1)
        sheet.box(layer, x0, y0, x0 + width, y1)
        sheet.box(layer, x1 - width, y0, x1, y1)
    if tie == "ptap":
        outer = pya.DBox(x0, y0, x1, y1).enlarged(0.18, 0.18)
        inner = pya.DBox(x0, y0, x1, y1).enlarged(-width - 0.18, -width - 0.18)
        region = pya.Region(outer.to_itype(sheet.layout.dbu)) - pya.Region(inner.to_itype(sheet.layout.dbu))
        sheet.cell.shapes(sheet.layout.layer(*LAYERS["pSD"])).insert(region)
    middle = width / 2
    horizontal = [(x0 + 0.5 + step * 0.5, y) for y in (y0 + middle, y1 - middle) for step in range(int((x1 - x0 - 1.0) / 0.5) + 1)]
    vertical = [(x, y0 + width + 0.4 + step * 0.5) for x in (x0 + middle, x1 - middle)
                for step in range(int((y1 - y0 - 2 * width - 0.8) / 0.5) + 1)]
    for x, y in horizontal + vertical:
        sheet.square("Cont", x, y, 0.16)


def mirror_pattern(count):
    """Common-centroid order of two devices, count units each: ABBA ABBA ..."""
    return ["ABBA"[index % 4] for index in range(2 * count)]


def draw_core(layout):
    """The pump core: stacks, switches, replicas, bias and servo compensation."""
    cell = layout.create_cell("canlume_pump_core")
    sheet = Sheet(layout, cell)
    pins = {}

    # set the rings, the row origin and the bias columns
    outer = (0.0, 0.0, 124.6, 43.6)
    nwell = (1.6, 24.3, 123.0, 42.0)
    pwell = (1.6, 1.6, 123.0, 19.0)
    left_ring, right_ring = nwell[0] + 0.3, nwell[2] - 0.3
    x0 = 3.5
    bias_column = {"vbp": 100.0, "vbpc": 102.0, "pref": 104.0, "vbnc": 116.5, "ibq": 120.5}

    # draw the up mirror and replica array
    # Give each array unit a fixed slot, so that a unit of another width leaves its neighbours in place.
    unit = lambda nets, gate, ng=2, x=None: Unit("pmos", 4, 2, ng, nets, gate, x)
    dummy = lambda: unit("vdd vdd", "vdd", 1)
    width = Device.get(layout, "pmos", 4, 2, 2).activ.width()
    start = x0 + Device.get(layout, "pmos", 4, 2, 1).activ.width() + 0.5 + width / 2
    drains = {"A": "pu1", "B": "pr1"}
    array = [unit(f"vdd {drains[side]} vdd", "vbp", x=start + (width + 0.5) * index) for index, side in enumerate(mirror_pattern(8))]

    # add the dummies and the vbp reference and bias fingers
    units = [dummy()] + array + [dummy()]
    units += [unit("vdd pref vdd", "vbp"), unit("vdd pref vdd", "vbp"), unit("vdd vbnc vdd", "vbp"), unit("vdd ibq", "vbp", 1), dummy()]
    mirror = Row(sheet, units, x0, 36.4, {"vdd": 0.5, "pu1": 1.3, "pr1": 2.1, "pref": 2.9, "vbnc": 2.9, "ibq": 2.9},
                 reach={"vdd": [left_ring, right_ring], "vbnc": [bias_column["vbnc"]], "ibq": [bias_column["ibq"]]})

    # draw the up cascodes under their mirror units
    centers = mirror.centers
    unit = lambda nets, gate, x, ng=2: Unit("pmos", 4, 0.5, ng, nets, gate, x)
    drains = {"A": ("pu1", "pu"), "B": ("pr1", "pr")}
    units = [unit("vdd vdd", "vdd", centers[0], 1)]
    units += [unit("{0} {1} {0}".format(*drains[side]), "vbpc", x) for side, x in zip(mirror_pattern(8), centers[1:17])]
    units += [unit("vdd vdd", "vdd", centers[17], 1)]
    units += [unit("pref vbp pref", "vbpc", centers[18]), unit("pref vbp pref", "vbpc", centers[19])]
    units += [Unit("pmos", 1, 2, 1, "vdd vbpc", "vbpc", centers[20])]
    cascode = Row(sheet, units, x0, 31.0, {"vdd": 0.5, "pu1": 1.1, "pr1": 1.7, "pu": 2.3, "vbp": 2.3, "pr": 2.9, "pref": 2.9},
                  reach={"vdd": [left_ring, right_ring], "pu": [6.5], "vbp": [bias_column["vbp"]]})

    # join mirror drains to cascode sources
    for x in (40.0, 60.0, 80.0):
        sheet.link(x, mirror.track("pu1"), 2, cascode.track("pu1"), 2)
        sheet.link(x + 2.0, mirror.track("pr1"), 2, cascode.track("pr1"), 2)
    sheet.link(bias_column["pref"], mirror.track("pref"), 2, cascode.track("pref"), 2)

    # join the split vbp and vbpc bars
    for row in (mirror, cascode):
        net = row.bars[1][0]
        first, second = row.bar(net, 0), row.bar(net, 1)
        sheet.run(first[3], first[2] - 0.4, 1, second[1] + 0.4, 1, level=2)

    # place the switches and their columns
    pitch = 3.0
    drive = [8.0 + pitch * index for index in range(4)]
    replica = [23.0, 26.0]
    column = {"pu": 6.5, "vctrl": 9.5, "nd": 12.5, "dump": 15.5, "shield": 20.0, "pr": 21.5, "rep": 24.5, "nr": 27.5}

    # draw the PMOS switches, bars towards the drive bus
    unit = lambda nets, gate, x: Unit("pmos", 3, 0.13, 2, nets, gate, x)
    units = [unit("pu vctrl pu", "upb", drive[0]), unit("pu dump pu", "up", drive[1]),
             unit("nd vctrl nd", "dnb", drive[2]), unit("nd dump nd", "dn", drive[3]),
             unit("pr rep pr", "vss", replica[0]), unit("nr rep nr", "vss", replica[1])]
    switch_tracks = {"pu": 0.5, "nd": 1.1, "vctrl": 1.7, "dump": 2.3, "pr": 0.5, "nr": 1.1, "rep": 1.7}
    switch_reach = {"pu": [column["pu"]], "nd": [column["nd"]], "pr": [column["pr"]], "nr": [column["nr"]]}
    pswitch = Row(sheet, units, x0, 26.6, switch_tracks, reach=switch_reach)

    # draw the NMOS switches, bars towards the drive bus
    unit = lambda nets, gate, x: Unit("nmos", 3, 0.13, 1, nets, gate, x)
    units = [unit("pu vctrl", "up", drive[0]), unit("pu dump", "upb", drive[1]),
             unit("nd vctrl", "dn", drive[2]), unit("nd dump", "dnb", drive[3]),
             unit("pr rep", "vdd", replica[0]), unit("nr rep", "vdd", replica[1])]
    nswitch = Row(sheet, units, x0, 16.8, switch_tracks, flip=True, reach=switch_reach)

    # draw the down mirror and replica array
    unit = lambda nets, gate, l: Unit("nmos", 4, l, 1, nets, gate)
    drains = {"A": "nd1", "B": "nr1"}
    units = [unit("vss vss", "vss", 3)] + [unit(f"vss {drains[side]}", "vgn", 3) for side in mirror_pattern(6)] + [unit("vss vss", "vss", 3)]
    nmirror = Row(sheet, units, x0, 7.0, {"vss": 0.6, "nd1": 1.6, "nr1": 2.6}, flip=True, reach={"vss": [left_ring]})

    unit = lambda nets, gate, x: Unit("nmos", 4, 0.5, 1, nets, gate, x)
    drains = {"A": "nd1 nd", "B": "nr1 nr"}
    units = [unit("vss vss", "vss", nmirror.centers[0])]
    units += [unit(drains[side], "vbnc", x) for side, x in zip(mirror_pattern(6), nmirror.centers[1:13])]
    units += [unit("vss vss", "vss", nmirror.centers[13])]

    # draw the down cascodes over their mirror units
    ncascode = Row(sheet, units, x0, 12.4, {"nd1": 0.5, "nr1": 1.2, "nd": 1.9, "nr": 2.6, "vss": 3.3}, flip=True,
                   reach={"vss": [left_ring]})
    for x in (32.0, 42.0, 52.0):
        sheet.link(x, nmirror.track("nd1"), 2, ncascode.track("nd1"), 2)
        sheet.link(x + 2.0, nmirror.track("nr1"), 2, ncascode.track("nr1"), 2)

    # draw the cascode gate and servo bias references
    units = [Unit("nmos", 1, 8, 1, "vss vbp", "ib_pump"), Unit("nmos", 1, 8, 1, "vss vbp", "ib_pump"),
             Unit("nmos", 1, 8, 1, "vss vbpc", "ib_pump"), Unit("nmos", 1, 4, 1, "vss vbnc", "vbnc"),
             Unit("nmos", 2, 1, 1, "vss ibq", "ibq")]
    bias = Row(sheet, units, 87.0, 7.0, {"vss": 0.5, "vbp": 1.3, "vbpc": 1.9}, flip=True,
               reach={"vss": [right_ring], "vbp": [bias_column["vbp"]], "vbpc": [bias_column["vbpc"]]})

    # run the drive bus between the wells, vss tracks between its pairs
    bus = {"vss": [19.8, 21.6, 23.4], "dn": 20.4, "dnb": 21.0, "up": 22.2, "upb": 22.8}
    drive_end = drive[3] + 0.6
    for net, y in bus.items():
        for level_y in (y if isinstance(y, list) else [y]):
            sheet.wire(2, 0.0, level_y, 30.0 if net == "vss" else drive_end, level_y)
    for row, offset in ((pswitch, -0.3), (nswitch, 0.3)):
        for net, low, high, y in row.bars:
            x = (low + high) / 2 + offset
            if net in bus and net != "vss":
                sheet.link(x, y, 1, bus[net], 2)
    vss_bar = pswitch.bar("vss")
    sheet.link((vss_bar[1] + 0.6), vss_bar[3], 1, bus["vss"][2], 2)
    vdd_bar = nswitch.bar("vdd")
    sheet.link((vdd_bar[2] - 0.6), vdd_bar[3], 1, nwell[1] + 0.3, 1)

    # join the pump nodes across both switch rows
    sheet.link(column["pu"], cascode.track("pu"), 2, nswitch.track("pu"), 2)
    sheet.stack(column["pu"], pswitch.track("pu"), 2, 3)
    sheet.link(column["nd"], ncascode.track("nd"), 2, pswitch.track("nd"), 2)
    sheet.stack(column["nd"], nswitch.track("nd"), 2, 3)
    sheet.link(column["pr"], cascode.track("pr"), 2, nswitch.track("pr"), 2)
    sheet.stack(column["pr"], pswitch.track("pr"), 2, 3)
    sheet.link(column["nr"], ncascode.track("nr"), 2, pswitch.track("nr"), 2)
    sheet.stack(column["nr"], nswitch.track("nr"), 2, 3)
    rep_y = 14.0
    sheet.link(column["rep"], pswitch.track("rep"), 2, rep_y, 3)
    sheet.stack(column["rep"], nswitch.track("rep"), 2, 3)

    # take the outputs down through the NMOS rows
    for net in ("vctrl", "dump"):
        sheet.link(column[net], pswitch.track(net), 2, -1.0, 3)
        sheet.stack(column[net], nswitch.track(net), 2, 3)
        pins[net] = [(3, column[net], -0.8)]

    # shield the replica switches from the drive switches
    sheet.link(column["shield"], nswitch.extent()[1], 3, pswitch.extent()[3], 3)
    for y in bus["vss"]:
        sheet.stack(column["shield"], y, 2, 3)
    sheet.stack(column["shield"], pwell[3] - 0.3, 1, 3)
    sheet.link(4.0, pwell[3] - 0.3, 1, bus["vss"][2], 2)
    for y in bus["vss"][:2]:
        sheet.stack(4.0, y, 2, 3)

    # run the bias lines down the right side
    sheet.link(bias_column["vbp"], mirror.bar("vbp", 1)[3], 1, bias.track("vbp"), 2)
    sheet.stack(bias_column["vbp"], cascode.track("vbp"), 2, 3)
    sheet.link(bias_column["vbpc"], cascode.bar("vbpc", 1)[3], 1, bias.track("vbpc"), 2)
    sheet.link(bias_column["vbnc"], mirror.track("vbnc"), 2, bias.bar("vbnc")[3], 1)
    sheet.link(bias_column["ibq"], mirror.track("ibq"), 2, bias.bar("ibq")[3], 1)
    sheet.wire(3, bias_column["ibq"], bias.bar("ibq")[3], bias_column["ibq"], -1.0)
    nc_bar = ncascode.bar("vbnc")
    sheet.run(nc_bar[3], nc_bar[2] - 0.4, 1, bias_column["vbnc"], 3)
    pins["ibq"] = [(3, bias_column["ibq"], -0.8)]
    ib_bar = bias.bar("ib_pump")
    sheet.link(ib_bar[1] + 0.6, ib_bar[3], 1, -1.0, 3)
    pins["ib_pump"] = [(3, ib_bar[1] + 0.6, -0.8)]

    # ring the wells and the core
    ring(sheet, *nwell, "ntap")
    sheet.box("NWell", nwell[0] - 0.3, nwell[1] - 0.3, nwell[2] + 0.3, nwell[3] + 0.3)
    ring(sheet, *pwell, "ptap")
    ring(sheet, *outer, "ptap")
    for row, net, x in ((mirror, "vdd", left_ring), (mirror, "vdd", right_ring), (cascode, "vdd", left_ring),
                        (cascode, "vdd", right_ring), (nmirror, "vss", left_ring), (ncascode, "vss", left_ring),
                        (bias, "vss", right_ring)):
        sheet.stack(x, row.track(net), 1, 2)
    sheet.box("Metal1", 0.3, 10.0, 1.9, 10.6)
    sheet.box("Metal1", 60.0, 0.3, 60.6, 1.9)
    for x in (left_ring, right_ring):
        sheet.link(x, nwell[1] + 0.3, 1, -1.0, 3)
    pins["vdd"] = [(3, left_ring, -0.8), (3, right_ring, -0.8)]
    pins["vss"] = [(1, x, 0.3) for x in (30.0, 50.0, 100.0, 115.0)]
    for net in ("up", "upb", "dn", "dnb"):
        pins[net] = [(2, 0.3, bus[net])]

    # lay the nulling resistor between the rows and the capacitor
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "30u"})
    trans = pya.DTrans(pya.DTrans.R90, pya.DVector(97.5, 9.8))
    cell.insert(pya.DCellInstArray(resistor.cell_index(), trans))
    ends = sorted((shape.dbbox().transformed(trans) for shape in resistor.shapes(layout.layer(8, 0)).each()), key=lambda b: b.left)
    vgn_end, vz_end = ends[0].center(), ends[-1].center()
    nm_bar = nmirror.bar("vgn")
    sheet.link(nm_bar[2] - 0.4, nm_bar[3], 1, vgn_end.y, 4)
    sheet.run(vgn_end.y, nm_bar[2] - 0.4, 3, vgn_end.x, 1)
    sheet.wire(3, nm_bar[2] - 0.4, nm_bar[3], nm_bar[2] - 0.4, -1.0)
    pins["vgn"] = [(3, nm_bar[2] - 0.4, -0.8)]

    # lay the Miller capacitor, rep on the bottom plate
    cap_x, cap_y = 127.0, 0.0
    capacitor = layout.create_cell("cmim", "SG13_dev", {"w": "58u", "l": "58u"})
    cell.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(pya.DVector(cap_x, cap_y + 0.6))))
    landing = cap_x - 2.2
    sheet.run(vgn_end.y, vz_end.x, 1, landing, 4)
    sheet.stack(landing, vgn_end.y, 4, 5)
    sheet.square("TopVia1", landing, vgn_end.y, 0.42)
    sheet.square("Metal5", landing, vgn_end.y, 0.7)
    sheet.wire(6, landing, vgn_end.y, cap_x + 2.0, vgn_end.y, width=1.7)
    sheet.run(rep_y, column["rep"], 3, cap_x - 0.3, 4)
    sheet.stack(cap_x - 0.3, rep_y, 4, 5)
    sheet.wire(4, cap_x - 1.5, rep_y, cap_x - 1.5, -0.8)
    sheet.stack(cap_x - 1.5, -0.8, 3, 4)
    sheet.wire(3, cap_x - 1.5, -0.8, cap_x - 1.5, -1.0)
    pins["rep"] = [(3, cap_x - 1.5, -0.8)]
    return cell, pins


def draw_preset(sheet, x0, top):
    """Preset inverter, buffer input mux, preset join and the sense resistor, with their rings."""
    pins = {}

    # draw the PMOS row, gates down
    unit = lambda w, ng, nets, gate, x: Unit("pmos", w, 0.13, ng, nets, gate, x0 + x)
    units = [unit(4, 4, "vctrl dump vctrl dump vctrl", "presetb", 5.0), unit(1, 1, "vmid bufin", "presetb", 8.5),
             unit(1, 1, "vdd presetb", "preset", 11.5), unit(1, 1, "vsense bufin", "preset", 14.5)]
    tracks = {"vdd": 0.5, "presetb": 1.2, "vsense": 1.8, "bufin": 2.4, "vmid": 3.0, "vctrl": 3.6, "dump": 4.2}
    column = {"vctrl": 3.0, "presetb": 8.5, "preset": 11.5, "vsense": 13.5, "bufin": 16.0, "vmid": 17.5, "dump": 19.0}
    column = {net: x0 + x for net, x in column.items()}
    reach = {net: [x] for net, x in column.items()}
    ring_left, ring_right = x0, x0 + 24.0
    reach["vdd"] = [ring_left + 0.3]
    pmos = Row(sheet, units, x0, top - 7.0, tracks, reach=reach)

    # draw the NMOS row, gates up
    unit = lambda w, ng, nets, gate, x: Unit("nmos", w, 0.13, ng, nets, gate, x0 + x)
    units = [unit(0.5, 1, "vsense bufin", "presetb", 8.5), unit(0.5, 1, "vss presetb", "preset", 11.5),
             unit(0.5, 1, "vmid bufin", "preset", 14.5), unit(4, 2, "vctrl dump vctrl", "preset", 18.0)]
    reach["vss"] = [ring_left + 0.3]
    tracks["vss"] = tracks.pop("vdd")
    nmos = Row(sheet, units, x0, top - 12.6, tracks, flip=True, reach=reach)

    # join the gates
    sheet.link(column["presetb"], nmos.track("presetb"), 2, pmos.track("presetb"), 2)
    sheet.stack(column["presetb"], nmos.bar("presetb")[3], 1, 3)
    sheet.stack(column["presetb"], pmos.bar("presetb")[3], 1, 3)
    sheet.link(column["preset"], nmos.bar("preset")[3], 1, top + 1.0, 3)
    sheet.stack(column["preset"], pmos.bar("preset")[3], 1, 3)

    # lay the sense resistor in four straight pieces
    pieces = [x0 + 27.0 + 2.5 * index for index in range(4)]
    bottom = top - 12.6 - 26.0
    resistor = sheet.layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "25u"})
    for index, x in enumerate(pieces):
        sheet.cell.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(pya.DVector(x, bottom))))
        if index % 2 == 0:
            sheet.box("Metal1", x + 0.02, bottom - 0.43, x + 2.5 + 0.98, bottom - 0.13)
        elif index < 3:
            sheet.box("Metal1", x + 0.02, bottom + 25.13, x + 2.5 + 0.98, bottom + 25.43)
    ends = {"vctrl": pieces[0] + 0.5, "vsense": pieces[3] + 0.5}
    for net, x in ends.items():
        sheet.link(x, bottom + 25.28, 1, top + 1.0, 3)

    # ring the rows and tie the supplies
    ring(sheet, ring_left, top - 9.5, ring_right, top, "ntap")
    sheet.box("NWell", ring_left - 0.3, top - 9.8, ring_right + 0.3, top + 0.3)
    ring(sheet, ring_left, bottom - 3.0, x0 + 38.0, top - 10.4, "ptap")
    sheet.stack(ring_left + 0.3, pmos.track("vdd"), 1, 2)
    sheet.stack(ring_left + 0.3, nmos.track("vss"), 1, 2)
    for net in ("vsense", "bufin", "vmid", "vctrl", "dump"):
        sheet.link(column[net], nmos.track(net), 2, top + 1.0, 3)
        sheet.stack(column[net], pmos.track(net), 2, 3)
    pins = {net: (column[net], top + 1.0) for net in ("vsense", "bufin", "vmid", "vctrl", "dump", "preset")}
    pins["vctrl_rs"] = (ends["vctrl"], top + 1.0)
    pins["vsense_rs"] = (ends["vsense"], top + 1.0)
    sheet.link(ring_left + 2.0, top - 0.3, 1, top + 1.0, 3)
    sheet.link(ring_left + 0.3, top - 10.7, 1, top + 1.0, 3)
    pins["vdd"] = (ring_left + 2.0, top + 1.0)
    pins["vss"] = (ring_left + 0.3, top + 1.0)
    return pins


def place_opamp(sheet, cell, pins, left, top):
    """An op-amp turned over, pins up; gives each pin's centre x, top and box."""
    width = cell.dbbox().width()
    height = cell.dbbox().height()
    trans = pya.DTrans(pya.DTrans.R180, pya.DVector(left + width, top))
    sheet.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
    found = {}
    for net, (layer, box) in pins.items():
        box = box.to_dtype(sheet.layout.dbu).transformed(trans)
        found[net] = (box.center().x, box.top, box)
    return found, height


def draw_pump(layout):
    cell = layout.create_cell("canlume_pump")
    sheet = Sheet(layout, cell)
    core, core_pins = draw_core(layout)
    cell.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
    from canlume_opamp import draw_opamp
    opamp, opamp_pins = draw_opamp(layout)

    # lay the rails and the signal channel under the core
    width = core.dbbox().right
    vss_y, vdd_y = -2.2, -3.8
    channel = ["vctrl", "dump", "vsense", "bufin", "vgn", "ibq", "rep", "ib_pump", "ib_amp", "preset", "vmid"]
    track = {net: -5.2 - 0.8 * index for index, net in enumerate(channel)}
    sheet.wire(4, 0.0, vss_y, width, vss_y, width=1.0)
    sheet.wire(4, 0.0, vdd_y, width, vdd_y, width=1.0)
    top = track[channel[-1]] - 1.8
    taps = {net: [] for net in channel}

    # take the core pins down to the channel
    for net in ("vctrl", "dump", "vgn", "ibq", "rep", "ib_pump"):
        level, x, y = core_pins[net][0]
        sheet.link(x, -1.0, 3, track[net], 4)
        taps[net].append(x)
    for level, x, y in core_pins["vdd"]:
        sheet.link(x, -1.0, 3, vdd_y, 4)
    for level, x, y in core_pins["vss"]:
        sheet.link(x, y, 1, vss_y, 4)

    # place the preset logic and the sense resistor
    preset = draw_preset(sheet, 3.5, top)
    for net in ("vsense", "bufin", "vmid", "vctrl", "dump", "preset"):
        x, y = preset[net]
        sheet.link(x, y, 3, track[net], 4)
        taps[net].append(x)
    for name, net in (("vctrl_rs", "vctrl"), ("vsense_rs", "vsense")):
        x, y = preset[name]
        sheet.link(x, y, 3, track[net], 4)
        taps[net].append(x)
    sheet.link(preset["vdd"][0], preset["vdd"][1], 3, vdd_y, 4)
    sheet.link(preset["vss"][0], preset["vss"][1], 3, vss_y, 4)

    # place the dump buffer and the servo amplifier
    nets = {"dump_amp": {"inp": "bufin", "inn": "dump", "out": "dump", "ib": "ib_amp"},
            "servo": {"inp": "rep", "inn": "vsense", "out": "vgn", "ib": "ibq"}}
    for name, left in (("dump_amp", 44.0), ("servo", 130.0)):
        found, height = place_opamp(sheet, opamp, opamp_pins, left, top)
        for pin, net in nets[name].items():
            x, y, box = found[pin]
            sheet.link(x, y - 0.6, 3, track[net], 4)
            taps[net].append(x)
        vss_box, vdd_box = found["vss"][2], found["vdd"][2]
        sheet.box("Metal2", vss_box.left - 1.2, vss_box.bottom, vss_box.left, vss_box.top)
        sheet.link(vss_box.left - 0.8, vss_box.center().y, 2, vss_y, 4)
        sheet.box("Metal2", vdd_box.right, vdd_box.bottom, vdd_box.right + 1.2, vdd_box.top)
        sheet.link(vdd_box.right + 0.8, vdd_box.center().y, 2, vdd_y, 4)

    # lay the dump capacitor, its top plate on dump
    cap_x, cap_top = 97.0, top - 0.6
    capacitor = layout.create_cell("cmim", "SG13_dev", {"w": "25u", "l": "25u"})
    cell.insert(pya.DCellInstArray(capacitor.cell_index(), pya.DTrans(pya.DVector(cap_x, cap_top - 25.0))))
    landing_x, landing_y = cap_x + 25.0 + 2.2, cap_top - 5.0
    sheet.square("TopVia1", landing_x, landing_y, 0.42)
    sheet.square("Metal5", landing_x, landing_y, 0.7)
    sheet.wire(6, cap_x + 23.0, landing_y, landing_x, landing_y, width=1.7)
    sheet.stack(landing_x, landing_y, 3, 5)
    sheet.link(landing_x, landing_y, 3, track["dump"], 4)
    taps["dump"].append(landing_x)
    sheet.stack(cap_x - 0.3, cap_top - 5.0, 3, 5)
    sheet.link(cap_x - 0.3, cap_top - 5.0, 3, vss_y, 4)

    # ring the whole block
    bounds = cell.dbbox()
    edge = bounds.left - 2.4
    ring(sheet, edge, bounds.bottom - 2.4, bounds.right + 2.4, bounds.top + 2.4, "ptap")
    for x in (edge + 0.3, bounds.right + 2.1):
        sheet.stack(x, vss_y, 1, 4)
    sheet.wire(4, edge + 0.3, vss_y, bounds.right + 2.1, vss_y, width=1.0)
    sheet.wire(4, edge, vdd_y, 0.0, vdd_y, width=1.0)

    # draw the channel tracks, ports out to the left edge
    ports = ("vctrl", "ib_pump", "ib_amp", "preset", "vmid")
    for net in channel:
        xs = taps[net] + ([edge] if net in ports else [])
        sheet.wire(4, min(xs), track[net], max(xs), track[net])
        if net in ports:
            sheet.label(4, net, edge + 0.2, track[net])

    # bring the switch drives to the left edge
    for net in ("up", "upb", "dn", "dnb"):
        level, x, y = core_pins[net][0]
        sheet.wire(level, edge, y, x, y)
        sheet.label(level, net, edge + 0.2, y)
    sheet.label(4, "vdd", edge + 0.5, vdd_y)
    sheet.label(4, "vss", edge + 0.5, vss_y)
    return cell


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    name = globals().get("part", "canlume_pump")
    if name == "canlume_pump_core":
        top, pins = draw_core(layout)
        sheet = Sheet(layout, top)
        for net, places in pins.items():
            for level, x, y in places:
                sheet.label(level, net, x, y)
    else:
        top = draw_pump(layout)
    folder = os.path.join(ROOT, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    print(f"{name}: wrote {path}")

    # save a picture for the documents
    image = globals().get("image")
    if image:
        view = pya.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
        view.max_hier()
        view.zoom_fit()
        view.save_image(os.path.join(ROOT, image), 900, 640)
        print(f"{name}: wrote {image}")


main()
