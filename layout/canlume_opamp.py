# Canlume op-amp layout

import os
from collections import namedtuple

import pya

LIBRARY = "SG13_dev"
CELL = "canlume_opamp_drawn"

GATPOLY, CONT, PSD, NWELL = (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
LABEL = 25

WIDTH = 48.0
GAP = 0.4
PITCH = 0.55
RING = 1.0
RAIL = 1.2
TOP_RAIL = 1.8

# Devices: kind, finger width, length, gate, source, drain
DEVICES = {
    "XMB1": ("nmos", 2, 1, "ib", "vss", "vbp"),
    "XMB3": ("nmos", 0.5, 1, "ib", "vss", "vcp"),
    "XMB6": ("nmos", 2, 1, "vcn", "biasn", "vcn"),
    "XMB8": ("nmos", 0.5, 2, "vcn", "vss", "biasn"),
    "XMN0": ("nmos", 2, 1, "ib", "vss", "tailn"),
    "XMN1": ("nmos", 5, 1, "inp", "tailn", "foldp1"),
    "XMN2": ("nmos", 5, 1, "inn", "tailn", "foldp2"),
    "XMN3": ("nmos", 4, 1, "vcn", "foldn1", "mirror"),
    "XMN4": ("nmos", 4, 1, "vcn", "foldn2", "out"),
    "XMN5": ("nmos", 4, 2, "mirror", "vss", "foldn1"),
    "XMN6": ("nmos", 4, 2, "mirror", "vss", "foldn2"),
    "XMB2": ("pmos", 4, 2, "vbp", "vdd", "vbp"),
    "XMB4": ("pmos", 5, 1, "vcp", "biasp", "vcp"),
    "XMB5": ("pmos", 4, 2, "vbp", "vdd", "vcn"),
    "XMB7": ("pmos", 1, 1, "vcp", "vdd", "biasp"),
    "XMP0": ("pmos", 4, 2, "vbp", "vdd", "tailp"),
    "XMP1": ("pmos", 5, 1, "inp", "tailp", "foldn1"),
    "XMP2": ("pmos", 5, 1, "inn", "tailp", "foldn2"),
    "XMP3": ("pmos", 6, 2, "vbp", "vdd", "foldp1"),
    "XMP4": ("pmos", 6, 2, "vbp", "vdd", "foldp2"),
    "XMP5": ("pmos", 5, 1, "vcp", "foldp1", "mirror"),
    "XMP6": ("pmos", 5, 1, "vcp", "foldp2", "out"),
    "DN2": ("nmos", 2, 1, "vss", "vss", "vss"),
    "DN4": ("nmos", 4, 1, "vss", "vss", "vss"),
    "DN4L": ("nmos", 4, 2, "vss", "vss", "vss"),
    "DN5": ("nmos", 5, 1, "vss", "vss", "vss"),
    "DP5": ("pmos", 5, 1, "vdd", "vdd", "vdd"),
    "DP6": ("pmos", 6, 2, "vdd", "vdd", "vdd"),
}
BOTTOM_GATES = {"XMN2", "XMP2"}
SUPPLIES = {"vdd", "vss"}

# Rows from the bottom, each as left edge, strap place and units, with None at the well boundary
N1, N2, P1, P2 = "XMN1 2", "XMN2 2", "XMP1 2", "XMP2 2"
ROWS = [
    (8.0, "below", ["DN2", "XMB1", "XMN0 2", "XMN0 2", "XMN0 2", "XMB3", "XMB6", "XMB8", "DN2"]),
    (4.0, "over", ["DN4L", "XMN5", "XMN6", "XMN6", "XMN5", "DN4L", "DN4", "XMN3", "XMN4", "XMN4", "XMN3", "DN4"]),
    (4.0, "over", ["DN5", N1, N2, N2, N1, N1, N2, N2, N1, N1, N2, "DN5"]),
    (4.0, "over", ["DN5", N2, N1, N1, N2, N2, N1, N1, N2, N2, N1, "DN5"]),
    None,
    (4.0, "over", ["DP5", P1, P2, P2, P1, "DP5", "XMB4 2", "XMP5 2", "XMP6 2", "XMP6 2", "XMP5 2", "DP5"]),
    (4.0, "over", ["DP5", P2, P1, P1, P2, "DP5", "XMB4 2", "XMP6 2", "XMP5 2", "XMP5 2", "XMP6 2", "XMB7", "DP5"]),
    (4.0, "over", ["DP6", "XMB2", "XMP0", "XMP3", "XMP4", "XMP3", "XMP4", "XMP3", "XMP4", "XMP3", "XMP0", "XMB5", "DP6"]),
    (4.0, "over", ["DP6", "XMB2", "XMP0", "XMP4", "XMP3", "XMP4", "XMP3", "XMP4", "XMP3", "XMP4", "XMB2", "DP6"]),
]

# Metal3 trunks by net, as x in um
TRUNKS = {
    "vss": [0.75, WIDTH - 0.75], "vdd": [1.5, WIDTH - 1.5],
    "vbp": [8.0], "inp": [10.5], "tailp": [12.5], "inn": [15.0], "mirror": [17.0], "foldn1": [19.0],
    "tailn": [20.5], "foldn2": [22.0], "ib": [23.2], "vcp": [24.8], "biasp": [26.2], "vcn": [27.6],
    "foldp1": [30.8], "out": [32.5], "foldp2": [34.2],
}
EDGE_PORTS = ["inp", "inn", "ib", "out"]

# Strap tracks are handed out in this order, which keeps each differential pair of nets apart
STRAP_ORDER = ["foldp1", "foldn1", "tailn", "tailp", "vdd", "vss", "mirror", "vbp", "vcp", "vcn", "biasp", "biasn",
               "out", "foldn2", "foldp2"]

Stripe = namedtuple("Stripe", "x net bottom diode")
Gate = namedtuple("Gate", "left right net below bottom")


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell, self.variants = layout, cell, {}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, LIBRARY, params)
        self.cell.insert(pya.DCellInstArray(self.variants[key].cell_index(), pya.DTrans(snap(x), snap(y))))

    # stack vias between two metals, inner pads large enough for the area rule
    def stack(self, x, y, lower, upper):
        for level in range(lower, upper):
            self.square(CUTS[level - 1], x, y, 0.19)
            self.square(METALS[level - 1], x, y, 0.29 if level == lower else 0.4)
        self.square(METALS[upper - 1], x, y, 0.29)

    def label(self, layer, text, box):
        self.cell.shapes(self.layout.layer(layer[0], LABEL)).insert(pya.DText(text, box.center().x, box.center().y))


class Row:
    def __init__(self, left, straps, units):
        self.straps, self.units, self.top = straps, [], 0
        x = left
        for entry in units:
            name, _, count = entry.partition(" ")
            fingers = int(count or 1)
            self.units.append((name, x, fingers))
            x += 0.3 + fingers * (DEVICES[name][2] + 0.38) + GAP
        self.left, self.right = left, x - GAP
        self.height = max(DEVICES[name][1] for name, _, _ in self.units)
        self.bottom_gates = any(name in BOTTOM_GATES for name, _, _ in self.units)
        self.tracks = self.assign()

    def stripes(self):
        found = []
        for name, x, fingers in self.units:
            kind, finger, length, gate, source, drain = DEVICES[name]
            for k in range(fingers + 1):
                net = drain if k % 2 else source
                diode = net == gate and name not in BOTTOM_GATES
                found.append(Stripe(x + 0.15 + k * (length + 0.38), net, self.top - finger, diode))
        return found

    def gates(self):
        found = []
        for name, x, fingers in self.units:
            kind, finger, length, gate, source, drain = DEVICES[name]
            for k in range(fingers):
                left = x + 0.34 + k * (length + 0.38)
                found.append(Gate(left, left + length, gate, name in BOTTOM_GATES, self.top - finger))
        return found

    def spans(self):
        """Strapped columns by net, and each strap's reach out to the net's trunks."""
        columns = {}
        for stripe in self.stripes():
            if not stripe.diode or stripe.net in SUPPLIES:
                columns.setdefault(stripe.net, []).append(stripe.x)
        return {net: (xs, min(xs + TRUNKS.get(net, [])) - 0.2, max(xs + TRUNKS.get(net, [])) + 0.2)
                for net, xs in columns.items()}

    def assign(self):
        """Track of each strap; nets whose straps do not overlap share one, and the used ones are spread out."""
        tracks, taken = {}, []
        for net, (xs, left, right) in sorted(self.spans().items(), key=lambda item: STRAP_ORDER.index(item[0])):
            index = 0
            while any(i == index and not (right + 0.4 < l or r + 0.4 < left) for i, l, r in taken):
                index += 1
            taken.append((index, left, right))
            tracks[net] = index
        used = max(tracks.values()) + 1
        room = int((self.height - 0.7) / PITCH + 1e-6) + 1
        if self.straps == "over":
            if used > room:
                raise ValueError(f"row at {self.left} needs {used} tracks and has {room}")
            tracks = {net: round(index * (room - 1) / max(used - 1, 1)) for net, index in tracks.items()}
        return tracks

    def track_y(self, net):
        index = self.tracks[net]
        if self.straps == "below":
            return self.top - self.height - 0.65 - PITCH * index
        return self.top - 0.35 - PITCH * index

    # depth below the finger tops, with the buses or straps drawn there
    def depth(self):
        if self.straps == "below":
            return self.height + 0.5 + PITCH * (max(self.tracks.values()) + 1)
        return self.height + (0.5 if self.bottom_gates else 0.2)


def tap_length(length):
    """The next side length at which a tap PCell's end contacts keep 0.18 um from the abutting side's.

    The PCell centres its contacts, so at some lengths its end row sits only 0.07 um inside the diffusion.
    """
    length = snap(length)
    while not 0.06 <= round((length + 0.04) % 0.34, 3) <= 0.3:
        length = snap(length + 0.01)
    return length


def arrange():
    """Rows with their finger tops set, the substrate tie and n-well edges between the halves, and the cell height."""
    rows, y = [], RAIL + 0.55
    for spec in ROWS:
        if spec is None:
            tie = 0.25 + RING + tap_length(y - 0.25 - RING)
            boundary = (tie, tie + RING + 0.3)
            y = tie + 2 * RING + 0.3 + 0.24 + 0.6
            continue
        row = Row(*spec)
        row.top = y + row.depth()
        rows.append(row)
        y = row.top + 0.8
    low = boundary[1] + 0.24 + RING
    return rows, boundary, low + tap_length(y + 0.3 - low) + RING + 1.0


def pin_boxes():
    height = arrange()[2]
    found = {"vdd": (METAL2, pya.DBox(0, height - TOP_RAIL, WIDTH, height)), "vss": (METAL2, pya.DBox(0, 0, WIDTH, RAIL))}
    for net in EDGE_PORTS:
        x = TRUNKS[net][0]
        found[net] = (METAL3, pya.DBox(x - 0.15, 0, x + 0.15, RAIL))
    return found


def draw_devices(canvas, rows):
    for row in rows:
        for name, x, fingers in row.units:
            kind, finger, length, *_ = DEVICES[name]
            canvas.place(kind, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, row.top - finger)
        if kind == "pmos":
            canvas.box(PSD, row.left - 0.18, row.top - row.height - 0.3, row.right + 0.18, row.top + 0.3)


def draw_gates(canvas, rows, reach):
    for row in rows:
        diodes = [stripe for stripe in row.stripes() if stripe.diode]
        for below in (False, True):
            gates = sorted(gate for gate in row.gates() if gate.below == below)
            if not gates:
                continue
            y = min(gate.bottom for gate in gates) - 0.35 if below else row.top + 0.35

            # extend each finger past the diffusion to a contact
            for gate in gates:
                edge = gate.bottom if below else row.top
                canvas.box(GATPOLY, gate.left, edge, gate.right, y + (-0.15 if below else 0.15))
                canvas.square(CONT, (gate.left + gate.right) / 2, y, 0.16)

            # join neighbouring fingers of one net, and the drains of diodes, in a Metal1 bus
            runs = [[gates[0]]]
            for gate in gates[1:]:
                if gate.net == runs[-1][-1].net:
                    runs[-1].append(gate)
                else:
                    runs.append([gate])
            for run in runs:
                net, xs = run[0].net, [run[0].left, run[-1].right]
                for stripe in diodes if not below else []:
                    if stripe.net == net and xs[0] - 1.0 < stripe.x < xs[1] + 1.0:
                        canvas.box(METAL1, stripe.x - 0.08, row.top, stripe.x + 0.08, y + 0.13)
                        xs.append(stripe.x)
                left, right = min(xs) - 0.08, max(xs) + 0.08
                canvas.box(METAL1, left, y - 0.13, right, y + 0.13)
                for x in TRUNKS.get(net, []):
                    if left + 0.2 < x < right - 0.2:
                        canvas.stack(x, y, 1, 3)
                        canvas.box(METAL2, x - 0.3, y - 0.145, x + 0.3, y + 0.145)
                        reach.setdefault(net, []).append(y)


def draw_straps(canvas, rows, reach):
    for row in rows:
        stripes = row.stripes()
        for net, (xs, left, right) in row.spans().items():
            y = row.track_y(net)
            canvas.box(METAL2, left, y - 0.15, right, y + 0.15)

            # drop each column onto its strap, lengthening it where the strap runs below the diffusion
            for x in xs:
                bottom = min(stripe.bottom for stripe in stripes if stripe.x == x)
                if y < bottom:
                    canvas.box(METAL1, x - 0.08, y, x + 0.08, bottom)
                canvas.stack(x, y, 1, 2)
            for x in TRUNKS.get(net, []):
                canvas.stack(x, y, 2, 3)
                reach.setdefault(net, []).append(y)


def draw_rings(canvas, boundary, height):
    canvas.box(METAL2, 0, 0, WIDTH, RAIL)
    canvas.box(METAL2, 0, height - TOP_RAIL, WIDTH, height)
    tie, well = boundary
    canvas.box(NWELL, 0.31, well, WIDTH - 0.31, height - 0.31)

    # Keep the ntap ring 1 um inside the edges, since its PCell draws nBuLay and two abutted cells need 1.5 um
    # between their buried layers (NBL.b). The vdd rail is widened to reach the ring's top side.

    # ring the nmos half with ptap and the pmos half with ntap, with one Metal1 strip over each side
    for kind, inset, bottom, top in (("ptap1", 0.25, 0.25, tie + RING), ("ntap1", 1.0, well + 0.24, height - 1.0)):
        right = WIDTH - inset
        for x in (inset, right - RING):
            canvas.place(kind, {"w": f"{RING:g}u", "l": f"{top - bottom - 2 * RING:g}u"}, x, bottom + RING)
            canvas.box(METAL1, x + 0.08, bottom + 0.08, x + RING - 0.08, top - 0.08)
        for y in (bottom, top - RING):
            canvas.place(kind, {"w": f"{right - inset:g}u", "l": f"{RING:g}u"}, inset, y)
            canvas.box(METAL1, inset + 0.08, y + 0.08, right - 0.08, y + RING - 0.08)

    # join the outer ring sides to the rails
    for k in range(int((WIDTH - 2.4) / 0.6) + 1):
        canvas.stack(1.2 + 0.6 * k, 0.75, 1, 2)
        canvas.stack(1.2 + 0.6 * k, height - 1.5, 1, 2)


def draw_trunks(canvas, reach, height):
    for net, xs in TRUNKS.items():
        if net not in reach:
            raise ValueError(f"nothing reaches the {net} trunk")
        low, high = min(reach[net]) - 0.2, max(reach[net]) + 0.2
        for x in xs:
            if net == "vss" or net in EDGE_PORTS:
                low = 0
            if net == "vss":
                canvas.stack(x, 0.75, 2, 3)
            if net == "vdd":
                high = height - 0.6
                canvas.stack(x, height - 0.75, 2, 3)
            canvas.box(METAL3, x - 0.15, low, x + 0.15, high)


# Lay the capacitor over the devices, where its Metal5 plate on vss also shields them
def draw_capacitor(canvas, reach, height):
    left, bottom = (WIDTH - 46) / 2, height - 47.0
    canvas.place("cmim", {"w": "46u", "l": "46u"}, left, bottom)
    for x in TRUNKS["vss"]:
        for y in range(int(bottom) + 1, int(max(reach["vss"])), 2):
            canvas.stack(x, y, 3, 5)

    # step out of the plate on TopMetal1 and down to the out trunk
    x, y = TRUNKS["out"][0], bottom - 1.91
    canvas.square(METAL5, x, y, 0.62)
    canvas.square(TOPVIA1, x, y, 0.42)
    canvas.box(TOPMETAL1, x - 0.82, y - 0.63, x + 0.82, bottom + 2.0)
    canvas.stack(x, y, 3, 5)


# The pins are vdd along the top edge and vss along the bottom edge on Metal2, and inp, inn, ib and out on Metal3
# at the bottom edge
def draw_opamp(layout):
    pins = {net: (pya.LayerInfo(*layer), box.to_itype(layout.dbu)) for net, (layer, box) in pin_boxes().items()}
    if layout.has_cell(CELL):
        return layout.cell(CELL), pins
    canvas = Canvas(layout, layout.create_cell(CELL))
    rows, boundary, height = arrange()
    reach = {}
    draw_devices(canvas, rows)
    draw_gates(canvas, rows, reach)
    draw_straps(canvas, rows, reach)
    draw_rings(canvas, boundary, height)
    draw_trunks(canvas, reach, height)
    draw_capacitor(canvas, reach, height)
    for net, (layer, box) in pin_boxes().items():
        canvas.label(layer, net, box)
    return canvas.cell, pins


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    print("canlume_opamp: drawing the cell")
    cell, pins = draw_opamp(layout)
    box = cell.dbbox()
    print(f"canlume_opamp: {box.width():.2f} x {box.height():.2f} um")
    for net, (layer, pin) in pins.items():
        print(f"canlume_opamp: pin {net} on {layer} at {pin.to_dtype(layout.dbu)}")
    path = os.path.join(root, "build", "gds", "canlume_opamp.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"canlume_opamp: wrote {os.path.relpath(path, root)}")
