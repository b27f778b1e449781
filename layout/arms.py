import os
import subprocess
import sys
from pathlib import Path

import gdstk

# every size of the three arms, in um
# A period holds two fingers of each stacked device. Blocks and compensation caps are square cap_cmim sides,
# resistors are lengths at w = 0.5 um, and the bypasses are total width and fingers at l = 0.45 um.
# bootstrap is the side of the TX arm's cap from g1 to n0, or None.
# shared = False draws the stack from abutted nmosHV PCells, with every strip contacted over the whole finger.
# channel_bypasses lists the channel nodes that carry a pMOS bypass with its gate and well resistors.
# bias network sizes that all three arms share
BIAS = {
    "finger": 10.0,
    "shared": True,
    "drain_source": 18.4,
    "gate": 1.7,
    "gate_bus": 20.8,
    "bypass_gate": 7.4,
    "bypass_well": 36.8,
    "gate_bypass": (20.0, 4),
    "nmos_gate_bypass": (20.0, 4),
    "inner_bypass": (20.0, 4),
    "channel_bypasses": ("n0", "n1", "n2", "n3"),
    "bootstrap": None,
}
ARMS = {
    "trsw_arm_rx": {**BIAS, "periods": 45, "block": 63.2, "compensation": [31.2, 18.2], "feed": 10.6,
                    "feed_bypass": (160.0, 32)},
    "trsw_arm_tx": {**BIAS, "periods": 42, "block": 63.2, "compensation": [30.1, 17.6], "feed": 10.6,
                    "feed_bypass": (160.0, 32), "bootstrap": 18.3},
    "trsw_arm_sh": {**BIAS, "periods": 2, "block": 57.7, "compensation": [], "feed": 18.4,
                    "feed_bypass": (20.0, 4)},
}

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "nwell": (31, 0), "thickgateox": (44, 0),
}
PIN = 2
TEXT = 25

# cut, size, space, space inside arrays of more than three by three, enclosure
VIAS = {
    "cont": ("cont", 0.16, 0.18, 0.20, 0.07),
    "via1": ("via1", 0.19, 0.22, 0.29, 0.05),
    "via2": ("via2", 0.19, 0.22, 0.29, 0.05),
    "via3": ("via3", 0.19, 0.22, 0.29, 0.05),
    "via4": ("via4", 0.19, 0.22, 0.29, 0.05),
    "topvia1": ("topvia1", 0.42, 0.42, 0.42, 0.42),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

GRID = 0.005
GATE_LENGTH = 0.45
CONTACTED_GAP = 0.38
# Gat.d keeps the island's neck 0.07 from both gate end caps, and the neck is at least 0.15 wide.
SHARED_GAP = 0.29
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8
BUS_HEIGHT = 5.0
BLOCK_GAP = 1.0
RING_WIDTH = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, kind, x0, y0, x1, y1, margin=None):
        layer, size, space, wide_space, enclosure = VIAS[kind]
        margin = enclosure if margin is None else margin
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))

        def count(length, gap):
            return max(1, int((length - 2 * margin + gap) / (size + gap) + 1e-6))

        columns, rows = count(x1 - x0, space), count(y1 - y0, space)
        if columns > 3 and rows > 3:
            space = wide_space
            columns, rows = count(x1 - x0, space), count(y1 - y0, space)
        pitch = size + space
        left = snap((x0 + x1) / 2 - (columns * pitch - space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * pitch - space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def stack_vias(self, lower, upper, x0, y0, x1, y1):
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.box(METALS[index], x0, y0, x1, y1)
        for index in range(first, last):
            self.cuts(CUTS[index], x0, y0, x1, y1)

    def label(self, layer, text, x0, y0, x1, y1):
        number, _ = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN))
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=TEXT))

    def place(self, name, x, y):
        self.cell.add(gdstk.Reference(name, (snap(x), snap(y))))


class Kit:
    """the kit's PCells that a drawing asks for, drawn later in KLayout."""

    def __init__(self):
        self.requests = {}

    def cell(self, device, **parameters):
        values = "_".join(f"{key}{value}" for key, value in parameters.items())
        name = f"{device}_{values}".replace(".", "p")
        self.requests[name] = (device, {key: f"{value}u" if key in ("w", "l") else str(value)
                                        for key, value in parameters.items()})
        return name

    def build(self, path):
        python = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
        os.environ["TMPDIR"] = str(path.parent)
        import klayout.db as db
        sys.modules["pya"] = db
        import sg13g2_pycell_lib  # noqa: F401

        layout = db.Layout()
        layout.dbu = 0.001
        for name, (device, parameters) in sorted(self.requests.items()):
            variant = layout.create_cell(device, "SG13_dev", parameters)
            static = layout.convert_cell_to_static(variant.cell_index())
            layout.cell(static).name = name
            layout.delete_cell(variant.cell_index())
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(path), options)
        return gdstk.read_gds(str(path), unit=1e-6).cells


# stack of three

def stack_order(periods):
    order = [("strip", "n0")]
    for _ in range(periods):
        order += [("gate", "g1"), ("island", "n1"), ("gate", "g2"), ("island", "n2"), ("gate", "g3"), ("strip", "n3"),
                  ("gate", "g3"), ("island", "n2"), ("gate", "g2"), ("island", "n1"), ("gate", "g1"), ("strip", "n0")]
    return order


def draw_stack(drawing, kit, periods, finger, shared):
    """fingers from x = 0 (the first n0 contact) to the right, active area from y = 0 to the finger width."""
    order = stack_order(periods)
    island = SHARED_GAP if shared else CONTACTED_GAP
    top = finger

    places = []
    cursor = -CONTACTED_GAP / 2
    for kind, net in order:
        width = GATE_LENGTH if kind == "gate" else island if kind == "island" else CONTACTED_GAP
        places.append((kind, net, cursor, cursor + width))
        cursor += width
    right = cursor - CONTACTED_GAP / 2

    # g1 and g2 are contacted on the n0 side of the row, between the island tabs, and g3 on the n3 side.
    # Caps from n3 to n0, n1, n2, g1 or g2 bypass the uncompensated device m3, whereas the compensation caps
    # already tie n0, n1 and n2, so the n3 strips leave the row past the g3 line alone.
    # n1 and n2 are 3 um apart with the gate lines between, as a closer pair couples n1 to n2 by several fF.
    lines = {"n1": top + 1.05, "g1": top + 2.05, "g2": top + 3.05, "n2": top + 4.05, "g3": -0.75}
    pads = {"n0": top + 5.05, "n3": -1.45}

    # The kit's nmosHV contacts every strip, so the shared islands are drawn here from the kit's layers.
    # Every island keeps a DC path through a contact tab above the row, because an off stack biases its
    # inner nodes only through the drain-source resistors.
    if shared:
        drawing.box("activ", -0.15, 0, right + 0.15, top)
        for kind, net, left, end in places:
            if kind == "gate":
                low, high = (-0.37, top + 0.18) if net == "g3" else (-0.18, top + 0.37)
                drawing.box("gatpoly", left, low, end, high)
    else:
        device = kit.cell("nmosHV", w=finger, l=GATE_LENGTH, ng=1)
        for kind, net, left, end in places:
            if kind == "gate":
                drawing.place(device, left - 0.34, 0)
                if net == "g3":
                    drawing.box("gatpoly", left, -0.37, end, 0)
                else:
                    drawing.box("gatpoly", left, top, end, top + 0.37)
    drawing.box("thickgateox", -0.42, -0.64, right + 0.42, top + 1.01)

    strips = {"n0": [], "n3": []}
    for kind, net, left, end in places:
        middle = (left + end) / 2
        if kind == "strip":
            # Each strip is contacted and covered with Metal1 only over the half of the finger nearer its
            # own bus, so the Metal1 of neighbouring n0 and n3 strips never faces along the row.
            strips[net].append(middle)
            pad = pads[net]
            low, high = 0.02, top - 0.02
            if shared:
                low, high = (top / 2, top) if net == "n0" else (0, top / 2)
                drawing.cuts("cont", middle - 0.08, low, middle + 0.08, high)
            drawing.box("metal1", middle - 0.105, min(low, pad - 0.25), middle + 0.105, max(high, pad + 0.25))
            drawing.box("metal2", middle - 0.15, pad - 0.25, middle + 0.15, pad + 0.25)
            drawing.box("via1", middle - 0.095, pad - 0.095, middle + 0.095, pad + 0.095)
            drawing.box("via2", middle - 0.095, pad - 0.095, middle + 0.095, pad + 0.095)
            continue

        line = lines[net]
        if net == "g3":
            drawing.box("cont", middle - 0.08, -0.30, middle + 0.08, -0.14)
            drawing.box("metal1", middle - 0.105, line - 0.145, middle + 0.105, -0.09)
        elif kind == "gate":
            # gate and island stubs alternate at 0.37 um, so they are 0.16 wide except at their vias
            drawing.box("cont", middle - 0.08, top + 0.14, middle + 0.08, top + 0.30)
            drawing.box("metal1", middle - 0.08, top + 0.09, middle + 0.08, line)
            drawing.box("metal1", middle - 0.105, line - 0.145, middle + 0.105, line + 0.145)
        else:
            if shared:
                drawing.box("activ", middle - 0.075, top, middle + 0.075, top + 0.44)
                drawing.box("activ", middle - 0.15, top + 0.44, middle + 0.15, top + 0.74)
                drawing.box("cont", middle - 0.08, top + 0.51, middle + 0.08, top + 0.67)
                drawing.box("metal1", middle - 0.08, top + 0.46, middle + 0.08, line)
            else:
                drawing.box("metal1", middle - 0.08, top - 0.5, middle + 0.08, line)
            drawing.box("metal1", middle - 0.105, line - 0.145, middle + 0.105, line + 0.145)
        drawing.box("via1", middle - 0.095, line - 0.095, middle + 0.095, line + 0.095)

    for centre in lines.values():
        drawing.box("metal2", -0.5, centre - 0.15, right + 0.5, centre + 0.15)
    return {"strips": strips, "lines": lines, "pads": pads, "right": right}


def draw_ring(drawing, kit, x0, y0, x1, y1):
    """a ptap ring whose inner edge is the box given."""
    across = kit.cell("ptap1", w=round(x1 - x0 + 2 * RING_WIDTH, 3), l=RING_WIDTH)
    # the sides stop short of the corners, where the PCells' contact grids would clash
    side = kit.cell("ptap1", w=RING_WIDTH, l=round(y1 - y0 - 0.6, 3))
    drawing.place(across, x0 - RING_WIDTH, y0 - RING_WIDTH)
    drawing.place(across, x0 - RING_WIDTH, y1)
    drawing.place(side, x0 - RING_WIDTH, y0 + 0.3)
    drawing.place(side, x1, y0 + 0.3)
    for a, b, c, d in ((x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y0), (x0 - RING_WIDTH, y1, x1 + RING_WIDTH, y1 + RING_WIDTH),
                       (x0 - RING_WIDTH, y0, x0, y1), (x1, y0, x1 + RING_WIDTH, y1)):
        drawing.box("psd", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
    outer = (x0 - RING_WIDTH + 0.08, y0 - RING_WIDTH + 0.08, x1 + RING_WIDTH - 0.08, y1 + RING_WIDTH - 0.08)
    drawing.box("metal1", outer[0], outer[1], outer[2], y0 - 0.08)
    drawing.box("metal1", outer[0], y1 + 0.08, outer[2], outer[3])
    drawing.box("metal1", outer[0], outer[1], x0 - 0.08, outer[3])
    drawing.box("metal1", x1 + 0.08, outer[1], outer[2], outer[3])


def draw_block(drawing, kit, side, x, y):
    """two cap_cmim in parallel, side by side from (x, y), with their plates joined."""
    # The PCell insets its top plate on large caps, so both plates are covered here to take a feed from outside.
    cap = kit.cell("cmim", w=side, l=side)
    drawing.place(cap, x, y)
    drawing.place(cap, x + side + BLOCK_GAP, y)
    right = x + 2 * side + BLOCK_GAP
    drawing.box("topmetal1", x - 0.04, y - 0.04, right + 0.04, y + side + 0.04)
    drawing.box("metal5", x - 0.6, y - 0.6, right + 0.6, y + side + 0.6)
    return right


# bias devices, each with its terminals as (net, side, x, y) from the device's origin

def resistor(kit, kind, length, top, bottom):
    name = kit.cell(kind, w=0.5, l=length, b=0)

    def draw(drawing, x, y):
        drawing.place(name, x, y)
    return {"draw": draw, "box": (-0.2, -0.61, 0.7, length + 0.61),
            "terminals": [(top, "top", 0.25, length + 0.28), (bottom, "bottom", 0.25, -0.28)]}


def bypass(kit, width, fingers, drain, gate, source, well, flipped=False):
    """a pMOS bypass in its own well, or with no well an nMOS on the substrate beside a ptap: drain and gate
    terminals above, source and well below, or mirrored."""
    finger = width / fingers
    name = kit.cell("pmosHV" if well else "nmosHV", w=width, l=GATE_LENGTH, ng=fingers)
    strips = [0.15 + 0.83 * k for k in range(fingers + 1)]
    active = 0.3 + 0.83 * fingers
    end = active + 1.0
    contact = active + 0.65
    tap = kit.cell("ntap1" if well else "ptap1", w=round(end - 0.9, 3), l=1.0)
    sign = -1 if flipped else 1

    def draw(drawing, x, y):
        def box(layer, x0, y0, x1, y1):
            drawing.box(layer, x + x0, y + sign * y0, x + x1, y + sign * y1)

        drawing.cell.add(gdstk.Reference(name, (snap(x), snap(y)), x_reflection=flipped))
        box("gatpoly", 0.34, finger + 0.10, end, finger + 0.50)
        box("cont", contact - 0.08, finger + 0.22, contact + 0.08, finger + 0.38)
        box("metal1", contact - 0.105, finger + 0.17, contact + 0.105, finger + 0.43)
        for k, centre in enumerate(strips):
            if k % 2:
                box("metal1", centre - 0.08, finger - 0.1, centre + 0.08, finger + 0.8)
            else:
                box("metal1", centre - 0.08, -0.5, centre + 0.08, 0.1)
        box("metal1", strips[1] - 0.08, finger + 0.75, strips[-2] + 0.08, finger + 1.05)
        box("metal1", strips[0] - 0.08, -0.75, strips[-1] + 0.08, -0.45)
        if well:
            box("nwell", -0.62, -2.62, end + 0.62, finger + 0.62)
        if flipped:
            drawing.cell.add(gdstk.Reference(tap, (snap(x + 0.9), snap(y + 2.0)), x_reflection=True))
        else:
            drawing.place(tap, x + 0.9, y - 2.0)

    middle = strips[2 * (fingers // 4) + 1]
    terminals = [(drain, "top", middle, finger + 0.9), (gate, "top", contact, finger + 0.3),
                 (source, "bottom", strips[0], -0.6)]
    if well:
        terminals.append((well, "bottom", end - 0.5, -1.5))
    if flipped:
        flip = {"top": "bottom", "bottom": "top"}
        terminals = [(net, flip[side], tx, -ty) for net, side, tx, ty in terminals]
        return {"draw": draw, "box": (-0.62, -finger - 1.05, end + 0.62, 2.62), "terminals": terminals}
    return {"draw": draw, "box": (-0.62, -2.62, end + 0.62, finger + 1.05), "terminals": terminals}


def compensation(kit, side, top, bottom):
    name = kit.cell("cmim", w=side, l=side)
    middle = side / 2

    def draw(drawing, x, y):
        drawing.place(name, x, y)
        drawing.box("topmetal1", x - 0.04, y - 0.04, x + side + 0.04, y + side + 0.04)
        drawing.box("topmetal1", x + middle - 1.0, y + side, x + middle + 1.0, y + side + 3.4)
        drawing.stack_vias("metal1", "topmetal1", x + middle - 1.0, y + side + 1.4, x + middle + 1.0, y + side + 3.4)
        drawing.box("metal5", x + middle - 1.0, y - 3.4, x + middle + 1.0, y - 0.6)
        drawing.stack_vias("metal1", "metal5", x + middle - 1.0, y - 3.4, x + middle + 1.0, y - 1.4)
    return {"draw": draw, "box": (-0.6, -3.4, side + 0.6, side + 3.4),
            "terminals": [(top, "top", middle, side + 2.4), (bottom, "bottom", middle, -2.4)]}


def channel_bypass(kit, sizes, node):
    """a channel node's bypass with its gate and well resistors, mirrored at n3 so that n3 is routed below."""
    index = node[1]
    width, fingers = sizes["feed_bypass"] if node in ("n0", "n3") else sizes["inner_bypass"]
    if node == "n3":
        return [
            resistor(kit, "rhigh", sizes["bypass_gate"], "cbypassb", "pcg3"),
            bypass(kit, width, fingers, "n3", "pcg3", "cbus", "pcw3", flipped=True),
            resistor(kit, "rhigh", sizes["bypass_well"], "pcw3", "vdd"),
        ]
    return [
        resistor(kit, "rhigh", sizes["bypass_gate"], f"pcg{index}", "cbypassb"),
        bypass(kit, width, fingers, node, f"pcg{index}", "cbus", f"pcw{index}"),
        resistor(kit, "rhigh", sizes["bypass_well"], "vdd", f"pcw{index}"),
    ]


def bias_devices(kit, sizes):
    devices = [
        resistor(kit, "rhigh", sizes["drain_source"], "n0", "n1"),
        resistor(kit, "rhigh", sizes["drain_source"], "n1", "n2"),
        resistor(kit, "rppd", sizes["gate"], "xg", "g1"),
        resistor(kit, "rppd", sizes["gate"], "xg", "g2"),
        resistor(kit, "rppd", sizes["gate"], "xg", "g3"),
        resistor(kit, "rppd", sizes["gate_bus"], "xg", "gbus"),
        resistor(kit, "rhigh", sizes["bypass_gate"], "pgg", "gbypassb"),
        bypass(kit, *sizes["gate_bypass"], "xg", "pgg", "gbus", "pgw"),
        resistor(kit, "rhigh", sizes["bypass_well"], "vdd", "pgw"),
        resistor(kit, "rhigh", sizes["bypass_gate"], "ngg", "gbypass"),
        bypass(kit, *sizes["nmos_gate_bypass"], "xg", "ngg", "gbus", None),
    ]
    for node in ("n1", "n2"):
        if node in sizes["channel_bypasses"]:
            devices += channel_bypass(kit, sizes, node)

    # every device on n3 stands at the end, so that the n3 track below the row stays short
    devices.append(resistor(kit, "rppd", sizes["feed"], "n0", "cbus"))
    if "n0" in sizes["channel_bypasses"]:
        devices += channel_bypass(kit, sizes, "n0")
    devices += [
        resistor(kit, "rhigh", sizes["drain_source"], "n2", "n3"),
        resistor(kit, "rppd", sizes["feed"], "cbus", "n3"),
    ]
    if "n3" in sizes["channel_bypasses"]:
        devices += channel_bypass(kit, sizes, "n3")
    nets = ["n0", "n1", "n2"]
    for side, top, bottom in zip(sizes["compensation"], nets, nets[1:]):
        devices.append(compensation(kit, side, top, bottom))
    return devices


def draw_bank(drawing, devices, x, top, bottom):
    """devices in a row from x with their tops at top, and a channel of tracks above and below them."""
    stubs = {"top": [], "bottom": []}
    low = bottom
    for device in devices:
        x0, y0, x1, y1 = device["box"]
        origin_x, origin_y = x - x0, top - y1
        device["draw"](drawing, origin_x, origin_y)
        low = min(low, origin_y + y0)
        for net, side, tx, ty in device["terminals"]:
            stubs[side].append((net, origin_x + tx, origin_y + ty))
        x = origin_x + x1 + 1.6

    tracks = {}
    for side, start, step in (("top", top + 0.8, TRACK_PITCH), ("bottom", low - 0.8, -TRACK_PITCH)):
        # local nets tie on the index, so the name breaks the tie; set order follows the hash seed
        nets = sorted({net for net, _, _ in stubs[side]}, key=lambda net: ((TRACKS + [net]).index(net), net))
        tracks[side] = {net: [start + step * index, None, None] for index, net in enumerate(nets)}
        for net, sx, sy in stubs[side]:
            entry = tracks[side][net]
            entry[1] = sx if entry[1] is None else min(entry[1], sx)
            entry[2] = sx if entry[2] is None else max(entry[2], sx)
            line = entry[0]
            drawing.box("metal1", sx - 0.105, min(sy, line - 0.145), sx + 0.105, max(sy, line + 0.145))
            drawing.box("via1", sx - 0.095, line - 0.095, sx + 0.095, line + 0.095)
    return tracks, x


# the arm

PORTS = ["gbus", "cbus", "gbypass", "gbypassb", "cbypassb", "vdd"]
# The channel nodes are kept apart by bias nets, which are quiet at 2.4 GHz, because wiring across the off
# stack adds to its off capacitance. n0 and n3 may share a side, since their trunks never overlap in height.
# The n1 and n2 tracks come last, so that below the devices the quiet tracks lie between them and n3.
TRUNKS = ["n3", "n0", "cbus", "n1", "gbus", "n2", "gbypass", "gbypassb", "cbypassb", "g1", "g2", "g3", "vdd"]
TRACKS = ["n0", "n3", "cbus", "gbus", "gbypass", "gbypassb", "cbypassb", "vdd", "g1", "g2", "g3", "n1", "n2"]


def draw_arm(name, sizes, kit):
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    finger = sizes["finger"]

    # stack, ring and series buses
    stack = draw_stack(drawing, kit, sizes["periods"], finger, sizes["shared"])
    right = stack["right"]
    inner = (-1.6, stack["pads"]["n3"] - 0.75, right + 1.6, stack["pads"]["n0"] + 0.75)
    draw_ring(drawing, kit, *inner)
    ring_right = inner[2] + RING_WIDTH
    drawing.label("metal1", "vss", inner[0] - 0.9, inner[1] - 0.9, inner[2] + 0.9, inner[1] - 0.1)

    above = inner[3] + RING_WIDTH + 1.0
    below = inner[1] - RING_WIDTH - 1.0
    for xm in stack["strips"]["n0"]:
        drawing.box("metal3", xm - 0.3, stack["pads"]["n0"] - 0.25, xm + 0.3, above + 1.0)
    for xm in stack["strips"]["n3"]:
        drawing.box("metal3", xm - 0.3, below - 1.0, xm + 0.3, stack["pads"]["n3"] + 0.25)

    # dc blocks, pulled left where they or the bootstrap cap beside them would pass the ring
    side = sizes["block"]
    width = 2 * side + BLOCK_GAP
    bootstrap = sizes["bootstrap"]
    reserve = bootstrap + 2 * BLOCK_GAP if bootstrap else 0.0
    left = min(right / 2 - width / 2, ring_right - width - reserve)
    bus_left, bus_right = min(-0.5, left - 0.6), max(right + 0.5, left + width + reserve + 0.6)
    drawing.stack_vias("metal3", "metal5", bus_left, above, bus_right, above + BUS_HEIGHT)
    drawing.stack_vias("metal3", "topmetal1", bus_left, below - BUS_HEIGHT, bus_right, below)

    top_block = above + BUS_HEIGHT + 0.1
    draw_block(drawing, kit, side, left, top_block)
    drawing.label("topmetal1", "a", left + side / 2 - 2, top_block + side / 2 - 2, left + side / 2 + 2, top_block + side / 2 + 2)
    bottom_block = below - BUS_HEIGHT - 1.6 - side
    draw_block(drawing, kit, side, left, bottom_block)
    drawing.box("topmetal1", left - 0.04, bottom_block + side, left + width + 0.04, below - BUS_HEIGHT + 1.0)
    drawing.label("metal5", "b", left - 0.6, bottom_block - 0.6, left + 3, bottom_block + 3)

    # trunk column between the ring and the bias devices
    trunk_x = {net: ring_right + 1.5 + TRUNK_PITCH * index for index, net in enumerate(TRUNKS)}
    reach = {net: [] for net in TRUNKS}
    ends = {net: [] for net in TRUNKS}

    # bootstrap cap beside the A block
    # Its bottom plate sits on the n0 bus, and its top plate reaches the g1 trunk on TopMetal1 above the bus,
    # so nothing of n3 runs near it.
    if bootstrap:
        boot_x = left + width + 2 * BLOCK_GAP
        drawing.place(kit.cell("cmim", w=bootstrap, l=bootstrap), boot_x, top_block)
        link = (top_block - 0.04, top_block + 1.96)
        drawing.box("topmetal1", boot_x - 0.04, top_block - 0.04, boot_x + bootstrap + 0.04, top_block + bootstrap + 0.04)
        drawing.box("topmetal1", boot_x + bootstrap - 1.0, link[0], trunk_x["g1"] + 1.0, link[1])
        for layer in ("metal4", "metal5"):
            drawing.box(layer, trunk_x["g1"] - 1.0, link[0], trunk_x["g1"] + 1.0, link[1])
        drawing.cuts("via3", trunk_x["g1"] - 0.2, link[0], trunk_x["g1"] + 0.2, link[1])
        drawing.cuts("via4", trunk_x["g1"] - 1.0, link[0], trunk_x["g1"] + 1.0, link[1])
        drawing.cuts("topvia1", trunk_x["g1"] - 1.0, link[0], trunk_x["g1"] + 1.0, link[1])
        ends["g1"] += [link[0] + 0.3, link[1] - 0.3]

    # bias devices to the right of the trunks
    bank_x = ring_right + 1.5 + TRUNK_PITCH * len(TRUNKS) + 1.5
    devices = bias_devices(kit, sizes)
    tallest = max(device["box"][3] - device["box"][1] for device in devices)
    bank_top = max(finger / 2 + tallest / 2, finger + 3.0)
    tracks, _ = draw_bank(drawing, devices, bank_x, bank_top, -3.0)

    # trunks, with the stack lines, buses and bank tracks brought to them
    for net, line in stack["lines"].items():
        drawing.box("metal2", right + 0.5, line - 0.15, trunk_x[net] + 0.2, line + 0.15)
        reach[net].append(line)
    for net, low, high in (("n0", above, above + BUS_HEIGHT), ("n3", below - BUS_HEIGHT, below)):
        centre = (low + high) / 2
        drawing.box("metal4", right + 0.5, centre - 1.0, trunk_x[net] + 0.2, centre + 1.0)
        drawing.cuts("via3", trunk_x[net] - 0.2, centre - 1.0, trunk_x[net] + 0.2, centre + 1.0)
        ends[net] += [centre - 0.8, centre + 0.8]
    for channel in tracks.values():
        for net, (line, first, last) in channel.items():
            if net in reach:
                first = trunk_x[net] - 0.2
                reach[net].append(line)
            drawing.box("metal2", first - 0.105, line - 0.15, last + 0.105, line + 0.15)
    for net, lines in reach.items():
        xt = trunk_x[net]
        low, high = min(lines + ends[net]), max(lines + ends[net])
        if net in PORTS:
            high += 3.0
            drawing.label("metal3", net, xt - 0.2, high - 1.0, xt + 0.2, high)
        drawing.box("metal3", xt - 0.2, low - 0.3, xt + 0.2, high + 0.3)
        for line in lines:
            drawing.box("via2", xt - 0.095, line - 0.095, xt + 0.095, line + 0.095)
    return cell


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    arguments = sys.argv[1:]
    draw_only = "--draw-only" in arguments
    names = [name for name in arguments if name != "--draw-only"] or list(ARMS)
    kit = Kit()
    cells = {name: draw_arm(name, ARMS[name], kit) for name in names}
    kit_cells = {cell.name: cell for cell in kit.build(BUILD / "kit_cells.gds")}
    for name, cell in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        for reference in cell.references:
            if reference.cell_name in kit_cells and kit_cells[reference.cell_name] not in library.cells:
                library.add(kit_cells[reference.cell_name])
        library.write_gds(str(BUILD / f"{name}.gds"))
    if draw_only:
        return

    failed = []
    for name in names:
        run = subprocess.run(["signoff", "run", f"signoff/{name}.toml", "--only", "drc,lvs,pex"], cwd=ROOT)
        if run.returncode:
            failed.append(name)
    if failed:
        sys.exit(f"layout checks failed: {', '.join(failed)}")

    # the macro's benches simulate this netlist, with Magic's parallel fingers joined
    for name in names:
        for command in (["signoff", "extract", f"signoff/{name}.toml", name],
                        [sys.executable, "-m", "trswitch.fingers", f"build/extracted/{name}.spice", f"build/merged/{name}.spice"]):
            if subprocess.run(command, cwd=ROOT).returncode:
                sys.exit(f"extraction of {name} failed: {' '.join(command)}")


if __name__ == "__main__":
    main()
