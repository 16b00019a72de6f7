# LNA core layout

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "cells"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"


# Netlist parameters

sys.path.insert(0, str(ROOT / "scripts"))
from sizing_core import netlist_params  # noqa: E402


def capacitor_nodes(name):
    """The (top plate, bottom plate) nodes of a cap_mim_m3_1 instance in lna_core."""
    for line in (ROOT / "netlist" / "lna_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            return words[1], words[2]
    sys.exit(f"lna_core: no instance {name} in netlist/lna_core.spice")


P = netlist_params(ROOT)

# Device sizes
# Totals as in the schematic. The numeric .params come from the netlists, and the rest are
# the schematic's literal sizes. M1 and M2 are drawn as two halves with their mirror diode
# finger between them, and LVS merges the halves. M2's halves carry a dummy finger at their
# outer ends. M1 and the cascodes go without, because Magic gives a dummy's shorted terminals
# the whole node's diffusion area, which would count the junctions on S1, d1 and d2 twice in
# the extracted netlist. M2's dummies sit on VSS.
M1 = {"w": P["m1_wf"] * P["m1_nf"], "l": P["m1_l"], "nf": int(P["m1_nf"])}
M2 = {"w": 30 * 4.0, "l": 0.15, "nf": 30}
CASCODE = {"w": 30 * 1.55, "l": 0.15, "nf": 30}
REFERENCE = {"w": 64.0, "l": 2.0, "nf": 16}
MIRROR = {"w": 480.0, "l": 1.0, "nf": 96}
SWITCH = {"w": 240.0, "l": 0.15, "nf": 60}
BOOST_SWITCH = {"w": 10.0, "l": 0.15, "nf": 2}
INVERTER_P = {"w": 4.0, "l": 0.15, "nf": 2}
INVERTER_N = {"w": 2.0, "l": 0.15, "nf": 2}
DECAP_SIDE = 22.3

# Folded arrays
# The reference pair and the four mirror copies share one finger cell a row, with a dummy
# finger at each end. Every drain stripe serves two fingers, and each row reads the same
# both ways, so every copy has its centroid at the middle of the array.
REFERENCE_ROWS = 4
REFERENCE_ROW_ORDER = ["nref", "pgate", "pgate", "nref"]
MIRROR_ROWS = 8
MIRROR_NETS = ["pdrain", "gate1", "gate2", "vc"]
MIRROR_ROW_ORDER = (MIRROR_NETS + MIRROR_NETS[::-1]) * 3

# Load array order
# N and P units interleaved and mirrored about the centre, with a dummy at each end
LOAD_HALF = ["na", "pa", "na", "pb", "nb", "pa", "na", "pa"]
LOAD_ORDER = ["dummy"] + LOAD_HALF + LOAD_HALF[::-1] + ["dummy"]


def finger(size, fingers=None):
    fingers = size.get("nf", 1) if fingers is None else fingers
    return {"w": size["w"] / size.get("nf", 1), "l": size["l"], "nf": fingers}


if any(REFERENCE_ROWS * 2 * REFERENCE_ROW_ORDER.count(net) != REFERENCE["nf"] for net in ("nref", "pgate")) \
        or any(MIRROR_ROWS * 2 * MIRROR_ROW_ORDER.count(net) != MIRROR["nf"] for net in MIRROR_NETS):
    sys.exit("lna_core: the reference and mirror rows do not add up to the schematic's fingers")
if M1["nf"] % 2 or M2["nf"] % 2 or CASCODE["nf"] % 2:
    sys.exit("lna_core: M1, M2, M3 and M4 need an even number of fingers to be drawn in halves")

DEVICES = {
    "m1_half": ("nfet_01v8", finger(M1, M1["nf"] // 2)),
    "m1_diode": ("nfet_01v8", finger(M1, 1)),
    "m2_half": ("nfet_01v8", finger(M2, M2["nf"] // 2 + 1)),
    "m2_diode": ("nfet_01v8", finger(M2, 1)),
    "cascode_half": ("nfet_01v8", finger(CASCODE, CASCODE["nf"] // 2)),
    "cascode_unit": ("nfet_01v8", finger(CASCODE, 1)),
    "reference": ("nfet_01v8", finger(REFERENCE, 2 * len(REFERENCE_ROW_ORDER) + 2)),
    "mirror": ("pfet_01v8", finger(MIRROR, 2 * len(MIRROR_ROW_ORDER) + 2)),
    "switch": ("pfet_01v8", finger(SWITCH)),
    "boost_switch": ("nfet_01v8", finger(BOOST_SWITCH)),
    "inverter_p": ("pfet_01v8", finger(INVERTER_P)),
    "inverter_n": ("nfet_01v8", finger(INVERTER_N)),
    "load_unit": ("res_high_po_5p73", {"l": P["rload_unit_l"]}),
    "rb1": ("res_high_po_0p69", {"l": P["rb1_l"]}),
    "rb2": ("res_high_po_0p69", {"l": P["rb2_l"]}),
    "rvc": ("res_high_po_0p69", {"l": P["rvc_l"]}),
    "rboost": ("res_high_po_0p69", {"l": P["rboost_l"]}),
    "rdrain_n": ("res_high_po_0p69", {"l": P["rdrain_n_l"]}),
    "rdrain_p": ("res_high_po_0p69", {"l": P["rdrain_p_l"]}),
    "cc": ("cap_mim_m3_1", {"w": P["cc_side"], "l": P["cc_side"]}),
    "decap": ("cap_mim_m3_1", {"w": DECAP_SIDE, "l": DECAP_SIDE}),
}


# Layers

LI, M1, M2, M3, M4 = 0, 1, 2, 3, 4
METAL = {LI: (67, 20), M1: (68, 20), M2: (69, 20), M3: (70, 20), M4: (71, 20)}
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
NWELL, DIFF, TAP, POLY, LICON, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 44)
NSDM, PSDM, CAPM = (93, 44), (94, 20), (89, 44)

# Via rules: cut layer, size, spacing, enclosure below, enclosure above
VIA = {
    LI: (MCON, 0.17, 0.19, 0.0, 0.06),
    M1: ((68, 44), 0.15, 0.17, 0.085, 0.085),
    M2: ((69, 44), 0.20, 0.20, 0.085, 0.065),
    M3: ((70, 44), 0.20, 0.20, 0.09, 0.065),
}
MIN_WIDTH = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# Device generation

def generate_cells():
    shutil.rmtree(CELLS, ignore_errors=True)
    CELLS.mkdir(parents=True)
    script = []
    for name, (device, params) in DEVICES.items():
        script.append(f"load {name}")
        script.append(f"set p [sky130::sky130_fd_pr__{device}_defaults]")
        for key, value in params.items():
            text = str(value) if isinstance(value, int) else f"{value:.4f}"
            script.append(f"dict set p {key} {text}")
        if not device.startswith("cap"):
            script.append("dict set p guard 0")
        script.append(f"sky130::sky130_fd_pr__{device}_draw $p")
        script.append(f"gds write {CELLS / name}.gds")
    script.append("quit -noprompt")
    tcl = BUILD / "devices.tcl"
    tcl.write_text("\n".join(script) + "\n")
    print(f"lna_core: generating {len(DEVICES)} device cells with Magic")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(tcl)],
                            cwd=CELLS, capture_output=True, text=True, timeout=300)
    (BUILD / "devices.log").write_text(result.stdout + result.stderr)
    missing = [name for name in DEVICES if not (CELLS / f"{name}.gds").exists()]
    if result.returncode != 0 or missing:
        sys.exit(f"lna_core: Magic failed to draw {missing or 'the devices'}, see {BUILD / 'devices.log'}")
    cells = {}
    for name in DEVICES:
        library = gdstk.read_gds(str(CELLS / f"{name}.gds"), unit=1e-6)
        cells[name] = next(cell for cell in library.cells if cell.name == name)
    return cells


def layer_boxes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return boxes


def union_box(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


class Placed:
    """A device cell placed in the top cell, with its terminals in top-cell coordinates."""

    def __init__(self, top, cell, x, y, mirror=False, turn=False):
        self.cell = cell
        self.x, self.y, self.mirror, self.turn = x, y, mirror, turn
        if mirror:
            top.add(gdstk.Reference(cell, (x, y), rotation=math.pi, x_reflection=True))
        elif turn:
            top.add(gdstk.Reference(cell, (x, y), rotation=math.pi / 2))
        else:
            top.add(gdstk.Reference(cell, (x, y)))
        self.bbox = self.box(*[v for pair in cell.bounding_box() for v in pair])

    def box(self, x0, y0, x1, y1):
        if self.mirror:
            x0, x1 = -x1, -x0
        elif self.turn:
            x0, y0, x1, y1 = -y1, x0, -y0, x1
        return (snap(x0 + self.x), snap(y0 + self.y), snap(x1 + self.x), snap(y1 + self.y))

    def boxes(self, layer):
        return [self.box(*b) for b in layer_boxes(self.cell, layer)]


class Mos(Placed):
    def __init__(self, top, cell, x, y):
        super().__init__(top, cell, x, y)
        self.diff = union_box(self.boxes(DIFF))
        metal = self.boxes(METAL[M1])
        dy0, dy1 = self.diff[1], self.diff[3]
        self.stripes = sorted((b for b in metal if b[1] >= dy0 - 0.05 and b[3] <= dy1 + 0.05), key=lambda b: b[0])
        self.gate_top = sorted((b for b in metal if b[1] > dy1), key=lambda b: b[0])
        self.gate_bottom = sorted((b for b in metal if b[3] < dy0), key=lambda b: b[0])


def place_mos(top, cell, x, y):
    """Place a transistor with the lower left corner of its diffusion at (x, y)."""
    diff = union_box(layer_boxes(cell, DIFF))
    return Mos(top, cell, snap(x - diff[0]), snap(y - diff[1]))


# Drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        if isinstance(layer, int):
            layer = METAL[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def hwire(self, metal, x0, x1, y, width):
        return self.rect(metal, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, metal, x, y0, y1, width):
        return self.rect(metal, x - width / 2, y0, x + width / 2, y1)

    def cuts(self, lower, x0, y0, x1, y1):
        """Fill a box with as many cuts of the via above `lower` as fit, centred."""
        layer, size, space, _, _ = VIA[lower]
        nx = max(1, int((x1 - x0 + space) // (size + space)))
        ny = max(1, int((y1 - y0 + space) // (size + space)))
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        left = snap((x0 + x1 - span_x) / 2)
        bottom = snap((y0 + y1 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = left + i * (size + space)
                cy = bottom + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)

    def via(self, lower, upper, x, y, width=0.0, height=0.0):
        """Stack vias from metal `lower` to `upper`, centred at (x, y), over at least width x height."""
        for level in range(lower, upper):
            _, size, space, below, above = VIA[level]
            w = max(width, size + 2 * max(below, above))
            h = max(height, size + 2 * max(below, above))
            enclosure = max(below, above)
            box = (x - w / 2, y - h / 2, x + w / 2, y + h / 2)
            self.cuts(level, box[0] + enclosure, box[1] + enclosure, box[2] - enclosure, box[3] - enclosure)
            for metal in (level, level + 1):
                if metal == LI:
                    continue
                pad_w = max(w, MIN_WIDTH.get(metal, 0.3))
                pad_h = max(h, MIN_WIDTH.get(metal, 0.3))
                if metal in (M3, M4):
                    pad_w, pad_h = max(pad_w, 0.5), max(pad_h, 0.5)
                self.rect(metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)

    def label(self, metal, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[metal][0], texttype=LABEL[metal][1]))


def stripe_centre(stripe):
    return (stripe[0] + stripe[2]) / 2


def strap(draw, device, indices, y0, y1, extend_left=0.0, extend_right=0.0):
    """Join the chosen source and drain stripes with a met2 strap between y0 and y1."""
    centres = [stripe_centre(device.stripes[i]) for i in indices]
    for x in centres:
        draw.rect(M1, x - 0.13, y0, x + 0.13, y1)
        draw.cuts(M1, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)
    return draw.rect(M2, min(centres) - 0.13 - extend_left, y0, max(centres) + 0.13 + extend_right, y1)


def gate_bar(draw, pads, side, reach=0.2, x0=None, x1=None):
    """Join gate contact pads on one side with a met1 bar that reaches `reach` further out."""
    left = min(p[0] for p in pads) if x0 is None else x0
    right = max(p[2] for p in pads) if x1 is None else x1
    if side == "top":
        return draw.rect(M1, left, min(p[1] for p in pads), right, max(p[3] for p in pads) + reach)
    return draw.rect(M1, left, min(p[1] for p in pads) - reach, right, max(p[3] for p in pads))


def tap_ring(draw, x0, y0, x1, y1, kind, width=0.29):
    """Draw a tap ring whose inner edge is the box, with li, met1 and contacts all round."""
    implant = PSDM if kind == "p" else NSDM
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        draw.rect(TAP, *side)
        draw.rect(METAL[LI], *side)
        draw.rect(M1, *side)
    draw.rect(implant, outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    draw.rect(implant, outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    draw.rect(implant, outer[0] - 0.125, y0, x0 + 0.125, y1)
    draw.rect(implant, x1 - 0.125, y0, outer[2] + 0.125, y1)
    if kind == "n":
        draw.rect(NWELL, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    pitch = 0.51
    for (a0, b0, a1, b1), horizontal in zip(sides, (True, True, False, False)):
        start, stop = (a0 + 0.3, a1 - 0.3) if horizontal else (b0 + 0.3, b1 - 0.3)
        count = int((stop - start - 0.17) // pitch) + 1
        offset = (stop - start - 0.17 - (count - 1) * pitch) / 2
        for i in range(count):
            p = snap(start + offset + i * pitch)
            if horizontal:
                c = snap((b0 + b1) / 2 - 0.085)
                draw.rect(LICON, p, c, p + 0.17, c + 0.17)
                draw.rect(MCON, p, c, p + 0.17, c + 0.17)
            else:
                c = snap((a0 + a1) / 2 - 0.085)
                draw.rect(LICON, c, p, c + 0.17, p + 0.17)
                draw.rect(MCON, c, p, c + 0.17, p + 0.17)
    return outer


# Amplifying halves

ROW_GAP = 2.4      # diffusion to diffusion between the input and cascode rows
COLUMN_GAP = 1.5   # between a half array and its diode finger, room for one met3 column
MARGIN = 1.6       # device to guard ring


def band(device, where, height=None, inset=0.2):
    """The y span of a met2 strap band inside a device's diffusion."""
    y0, y1 = device.diff[1], device.diff[3]
    if height is None:
        height = min(1.0, (y1 - y0 - 1.0) / 2)
    height = max(height, 0.32)
    if where == "bottom":
        return snap(y0 + inset), snap(y0 + inset + height)
    return snap(y1 - inset - height), snap(y1 - inset)


def spread(device, count, offset=0):
    """Stripe indices for `count` met3 columns spread evenly over a device."""
    n = len(device.stripes)
    return [min(n - 1, int((k + 0.5) * n / count) + offset) for k in range(count)]


def even(device, start):
    return [i for i in range(len(device.stripes)) if i % 2 == start % 2]


def split_stripes(device, side, dummy):
    """Source and drain stripes of a half array with its sources outermost, whose outer end
    finger may be a dummy."""
    odds = list(range(1, len(device.stripes), 2))
    evens = list(range(0, len(device.stripes), 2))
    if side == "left":
        return ([0] + odds, evens[1:]) if dummy else (evens, odds)
    return (odds + [len(device.stripes) - 1], evens[:-1]) if dummy else (odds, evens)


def outer_gate(draw, bar, outer, reach_to):
    """Take a gate bar out to a met2 column at `outer`, past the dummy pad at the bar's end."""
    x_via = snap(bar[0] + 0.16 if outer < bar[0] else bar[2] - 0.16)
    y_bar = strap_y(bar)
    draw.via(M1, M2, x_via, y_bar, 0.32, bar[3] - bar[1])
    draw.rect(M2, min(outer - 0.15, x_via), bar[1], max(outer + 0.15, x_via), bar[3])
    draw.rect(M2, outer - 0.15, min(bar[1], reach_to), outer + 0.15, max(bar[3], reach_to))


def draw_half(top, draw, cells, x, y, lower, diode, dummies):
    """Draw one amplifying half: the input row with its diode finger between two half arrays,
    and the cascode row above with its unit finger over the diode. Returns the ring box and pins."""
    pins = {}

    # place both rows in common slots, so that the cascode row lines up with the input row
    def width(name):
        box = union_box(layer_boxes(cells[name], DIFF))
        return box[2] - box[0]

    slot = max(width(lower), width("cascode_half"))
    slot_diode = max(width(diode), width("cascode_unit"))
    x_left = x
    x_middle = snap(x + slot + COLUMN_GAP)
    x_right = snap(x_middle + slot_diode + COLUMN_GAP)
    left = place_mos(top, cells[lower], snap(x_left + (slot - width(lower)) / 2), y)
    middle = place_mos(top, cells[diode], snap(x_middle + (slot_diode - width(diode)) / 2), y)
    right = place_mos(top, cells[lower], snap(x_right + (slot - width(lower)) / 2), y)
    y_upper = left.diff[3] + ROW_GAP
    cascode_left = place_mos(top, cells["cascode_half"], snap(x_left + (slot - width("cascode_half")) / 2), y_upper)
    unit = place_mos(top, cells["cascode_unit"], snap(x_middle + (slot_diode - width("cascode_unit")) / 2), y_upper)
    cascode_right = place_mos(top, cells["cascode_half"], snap(x_right + (slot - width("cascode_half")) / 2), y_upper)

    gap_left = snap(x_left + slot + COLUMN_GAP / 2)
    gap_right = snap(x_middle + slot_diode + COLUMN_GAP / 2)
    column = snap(x_middle + slot_diode / 2)

    # join input gates
    outer_left = snap(x_left - 0.7)
    outer_right = snap(x_right + slot + 0.7)
    bars = []
    for device, outer, end in ((left, outer_left, 0), (right, outer_right, -1)):
        dummy_pads = end_pads(device, end) if dummies else []
        top_bar = gate_bar(draw, [pad for pad in device.gate_top if pad not in dummy_pads], "top")
        bottom_bar = gate_bar(draw, [pad for pad in device.gate_bottom if pad not in dummy_pads], "bottom")
        for pad in dummy_pads:
            tie_dummy(draw, pad, device.stripes[end])
        outer_gate(draw, top_bar, outer, strap_y(bottom_bar))
        bars.append(bottom_bar)
    gate_y = snap((bars[0][1] + bars[0][3]) / 2)
    for bar in bars:
        for fraction in (0.2, 0.5, 0.8):
            draw.via(M1, M2, snap(bar[0] + fraction * (bar[2] - bar[0])), gate_y, 0.32, bar[3] - bar[1])
    gate_wire = draw.rect(M2, outer_left - 0.15, bars[0][1], outer_right + 0.15, bars[0][3])
    pins["gate"] = gate_wire

    # join the diode gate to the column on the left
    diode_bar = gate_bar(draw, middle.gate_top, "top", x0=gap_left - 0.2)
    gate_bar(draw, middle.gate_bottom, "bottom")
    pins["diode_gate"] = diode_bar

    # strap the input row
    low = band(left, "bottom")
    high = band(left, "top")
    for device, side in ((left, "left"), (right, "right")):
        sources, drains = split_stripes(device, side, dummies)
        pins.setdefault("source", []).append(strap(draw, device, sources, *low))
        pins.setdefault("drain", []).append(strap(draw, device, drains, *high))
    diode_low = band(middle, "bottom")
    diode_high = band(middle, "top")
    strap(draw, middle, [0], *diode_high, extend_right=middle.stripes[1][2] - middle.stripes[0][2])
    strap(draw, middle, [1], *diode_low, extend_right=gap_right - middle.stripes[1][2] + 0.2)

    # join cascode gates
    upper_devices = (cascode_left, unit, cascode_right)
    pads_top = [p for d in upper_devices for p in d.gate_top]
    pads_bottom = [p for d in upper_devices for p in d.gate_bottom]
    cascode_top = gate_bar(draw, pads_top, "top")
    cascode_bottom = gate_bar(draw, pads_bottom, "bottom")
    for outer in (outer_left, outer_right):
        outer_gate(draw, cascode_top, outer, strap_y(cascode_bottom))
        outer_gate(draw, cascode_bottom, outer, strap_y(cascode_top))

    # strap the cascode row
    c_low = band(cascode_left, "bottom")
    c_high = band(cascode_left, "top")
    for device, side in ((cascode_left, "left"), (cascode_right, "right")):
        sources, drains = split_stripes(device, side, False)
        strap(draw, device, sources, *c_low)
        pins.setdefault("output", []).append(strap(draw, device, drains, *c_high))
    strap(draw, unit, [0], *c_low, extend_right=unit.stripes[1][2] - unit.stripes[0][2])
    strap(draw, unit, [1], *c_high, extend_left=unit.stripes[1][0] - gap_left + 0.2)

    # join the diode drain to the unit source
    draw.via(M2, M3, column, (diode_high[0] + diode_high[1]) / 2, 0.5, diode_high[1] - diode_high[0])
    draw.via(M2, M3, column, (c_low[0] + c_low[1]) / 2, 0.5, c_low[1] - c_low[0])
    draw.vwire(M3, column, diode_high[0], c_low[1], 0.5)

    # join the drains to the cascode sources, and both sides together
    link_y = snap((left.diff[3] + cascode_left.diff[1]) / 2)
    for device, strap_high, strap_low in ((left, high, c_low), (right, high, c_low)):
        xs = [stripe_centre(device.stripes[i]) for i in spread(device, 3)]
        for x_wire in xs:
            draw.via(M2, M3, x_wire, (strap_high[0] + strap_high[1]) / 2, 0.5, strap_high[1] - strap_high[0])
            draw.via(M2, M3, x_wire, (strap_low[0] + strap_low[1]) / 2, 0.5, strap_low[1] - strap_low[0])
            draw.vwire(M3, x_wire, strap_high[0], strap_low[1], 0.5)
        draw.via(M3, M4, xs[1], link_y, 0.5, 0.5)
    link_x0 = stripe_centre(left.stripes[spread(left, 3)[1]]) - 0.4
    link_x1 = stripe_centre(right.stripes[spread(right, 3)[1]]) + 0.4
    pins["link"] = draw.hwire(M4, link_x0, link_x1, link_y, 0.8)

    # mark the columns and edges for the caller
    inner = union_box([left.bbox, right.bbox, cascode_left.bbox, cascode_right.bbox,
                       (outer_left - 0.15, cascode_bottom[1], outer_right + 0.15, cascode_top[3]),
                       (outer_left - 0.15, bars[0][1], outer_right + 0.15, bars[0][3])])
    ring = (inner[0] - MARGIN, inner[1] - MARGIN, inner[2] + MARGIN, inner[3] + MARGIN)
    pins.update(left=left, right=right, middle=middle, unit=unit, cascode_left=cascode_left,
                cascode_right=cascode_right, gap_left=gap_left, gap_right=gap_right, column=column,
                low=low, high=high, c_high=c_high, diode_low=diode_low, ring=ring,
                outer_left=outer_left, outer_right=outer_right, link_y=link_y)
    return pins


# Passive cells

class Resistor(Placed):
    """A resistor placed by the lower left corner of its bounding box, upright or turned a
    quarter left so that its ends face left and right."""

    def __init__(self, top, cell, x, y, turn=False):
        (x0, y0), (x1, y1) = cell.bounding_box()
        if turn:
            super().__init__(top, cell, snap(x + y1), snap(y - x0), turn=True)
            pads = sorted(self.boxes(METAL[M1]), key=lambda b: b[0])
        else:
            super().__init__(top, cell, snap(x - x0), snap(y - y0))
            pads = sorted(self.boxes(METAL[M1]), key=lambda b: b[1])
        self.bottom, self.top = pads[0], pads[-1]


class Mim(Placed):
    def __init__(self, top, cell, x, y, mirror=False):
        (x0, y0), (x1, _) = cell.bounding_box()
        super().__init__(top, cell, snap(x + x1 if mirror else x - x0), snap(y - y0), mirror=mirror)
        self.plate = union_box(self.boxes(METAL[M3]))
        metal4 = sorted(self.boxes(METAL[M4]), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.strip, self.top_plate = metal4[0], metal4[-1]


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


# Wiring helpers

TRACK_PITCH = 1.0
TRACK_WIDTH = 0.5
WIRE = 0.5         # met3 column width


def column(draw, x, y_from, y_to, width=WIRE):
    return draw.vwire(M3, x, min(y_from, y_to), max(y_from, y_to), width)


def drop(draw, x, y_strap, strap_box, y_ring):
    """Tie a met2 strap to the met1 of a tap ring below or above it through a met3 column."""
    draw.via(M2, M3, x, y_strap, WIRE, strap_box[3] - strap_box[1])
    draw.via(M1, M3, x, y_ring, WIRE, 0.29)
    column(draw, x, y_strap, y_ring)


def strap_y(box):
    """Centre height of a box, or of a (y0, y1) band."""
    if len(box) == 2:
        return snap((box[0] + box[1]) / 2)
    return snap((box[1] + box[3]) / 2)


def ring_sides(ring):
    """Centre lines of a ring's sides, from its outer box and the 0.29 um tap width."""
    return {"bottom": snap(ring[1] + 0.145), "top": snap(ring[3] - 0.145),
            "left": snap(ring[0] + 0.145), "right": snap(ring[2] - 0.145)}


class Tracks:
    """Horizontal met2 tracks of a routing channel, each reached by met3 columns."""

    def __init__(self, draw, names, y_top):
        self.draw = draw
        self.y = {name: snap(y_top - i * TRACK_PITCH) for i, name in enumerate(names)}
        self.xs = {name: [] for name in names}
        self.columns = []

    def land(self, name, x, y_from):
        """Bring a met3 column from y_from to a track, with a via2 on the track."""
        y = self.y[name]

        # stop on columns of two nets that would touch
        if not self.free(name, x, y_from):
            sys.exit(f"lna_core: the {name} column at x = {x:.2f} um meets another net's column")
        self.columns.append((x, min(y, y_from), max(y, y_from), name))
        column(self.draw, x, y_from, y)
        self.draw.via(M2, M3, x, y, WIRE, TRACK_WIDTH)
        self.xs[name].append(x)

    def free(self, name, x, y_from):
        low, high = sorted((self.y[name], y_from))
        return all(other == name or abs(x - x_other) >= WIRE + 0.3 or low >= high_other + 0.3 or low_other >= high + 0.3
                   for x_other, low_other, high_other, other in self.columns)

    def finish(self):
        for name, xs in self.xs.items():
            if xs:
                self.draw.hwire(M2, min(xs) - 0.25, max(xs) + 0.25, self.y[name], TRACK_WIDTH)

    @property
    def bottom(self):
        return min(self.y.values())


def join_stripe_to_bar(draw, stripe, bar):
    """Tie a diode's drain stripe to its gate bar above, in met1 without a notch."""
    x1 = bar[0] + 0.05 if stripe[2] < bar[0] else stripe[2]
    draw.rect(M1, stripe[0], stripe[3] - 0.05, max(x1, stripe[2]), bar[1] + 0.05)
    draw.rect(M1, stripe[0], bar[1], bar[2], bar[3])


def tie_dummy(draw, pad, stripe):
    """Tie a dummy finger's gate pad to the outer stripe beside it, in met1."""
    if pad[1] > stripe[3]:
        draw.rect(M1, stripe[0], stripe[3] - 0.05, stripe[2], pad[3])
    else:
        draw.rect(M1, stripe[0], pad[1], stripe[2], stripe[1] + 0.05)
    draw.rect(M1, min(stripe[0], pad[0]), pad[1], max(stripe[2], pad[2]), pad[3])


def end_pads(device, end):
    """The gate pads of the finger at one end of a device, on either side."""
    inner = 1 if end == 0 else -2
    x = (stripe_centre(device.stripes[end]) + stripe_centre(device.stripes[inner])) / 2
    return [pad for pad in device.gate_top + device.gate_bottom if pad[0] <= x <= pad[2]]


def draw_array(top, draw, cell, x, y_top, rows, order, source, tap=None):
    """Stack rows of one finger cell down from y_top, with the gates joined row to row and one
    met2 band a net in each row. Drain stripe 2 + 2j belongs to order[j], and the odd stripes
    and both end stripes to the source, which makes the end fingers dummies."""
    (_, cell_y0), (_, cell_y1) = cell.bounding_box()
    diff = union_box(layer_boxes(cell, DIFF))
    gap = 1.0 if tap else 0.4
    pitch = snap(cell_y1 - cell_y0 + gap)
    devices = [place_mos(top, cell, x, y_top - r * pitch - (cell_y1 - diff[1])) for r in range(rows)]
    first = devices[0]
    last = len(first.stripes) - 1
    if last != 2 * len(order) + 2:
        sys.exit(f"lna_core: expected {2 * len(order) + 3} stripes in a row, found {last + 1}")

    # join the gates, with the bars of neighbouring rows merged
    bars = []
    for device in devices:
        dummies = end_pads(device, 0) + end_pads(device, -1)
        for pads, side in ((device.gate_top, "top"), (device.gate_bottom, "bottom")):
            bars.append(gate_bar(draw, [pad for pad in pads if pad not in dummies], side, reach=gap / 2 + 0.15))

    # tie the dummy gates to their outer stripes
    for device in devices:
        for end in (0, -1):
            for pad in end_pads(device, end):
                tie_dummy(draw, pad, device.stripes[end])

    # strap every row, one band a net
    nets = [source] + sorted(set(order), key=order.index)
    stripes = {net: [2 + 2 * j for j, drain in enumerate(order) if drain == net] for net in nets[1:]}
    stripes[source] = [0] + list(range(1, last, 2)) + [last]
    band_height = snap((first.diff[3] - first.diff[1] - 0.4 - (len(nets) - 1) * 0.3) / len(nets))
    bands = []
    for device in devices:
        row = {}
        for k, net in enumerate(nets):
            y0 = snap(device.diff[1] + 0.2 + k * (band_height + 0.3))
            row[net] = strap(draw, device, stripes[net], y0, snap(y0 + band_height))
        bands.append(row)
    box = union_box([d.bbox for d in devices] + bars)

    # run a tap strip between the rows, reaching the ring on both sides
    # The pfet rows are too wide for the ring alone to keep every diffusion within 15 um of a tap.
    if tap:
        implant = PSDM if tap == "p" else NSDM
        x0, x1 = box[0] - MARGIN, box[2] + MARGIN
        for upper, lower in zip(devices, devices[1:]):
            y_centre = snap((upper.bbox[1] + lower.bbox[3]) / 2)
            strip = (x0, y_centre - 0.145, x1, y_centre + 0.145)
            draw.rect(TAP, *strip)
            draw.rect(METAL[LI], *strip)
            draw.rect(implant, x0, strip[1] - 0.125, x1, strip[3] + 0.125)
            count = int((x1 - x0 - 0.6 - 0.17) // 0.51) + 1
            for i in range(count):
                cx = snap(x0 + 0.3 + i * 0.51)
                draw.rect(LICON, cx, y_centre - 0.085, cx + 0.17, y_centre + 0.085)
    return {"rows": devices, "bands": bands, "stripes": stripes, "band_height": band_height,
            "top_bar": bars[0], "box": box}


def array_columns(draw, array, net, picks):
    """Join one net's band in every row with met3 columns over the picked stripes of that net."""
    xs = []
    for pick in picks:
        x = stripe_centre(array["rows"][0].stripes[array["stripes"][net][pick]])
        for row in array["bands"]:
            draw.via(M2, M3, x, strap_y(row[net]), WIRE, array["band_height"])
        xs.append(x)
    return xs


def group_ring(draw, boxes, kind, margin=MARGIN):
    inner = union_box(boxes)
    return tap_ring(draw, inner[0] - margin, inner[1] - margin, inner[2] + margin, inner[3] + margin, kind)


# Top level

def build():
    cells = generate_cells()
    library = gdstk.Library("lna_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("lna_core")
    for cell in cells.values():
        library.add(cell)
    library.add(top)
    draw = Drawing(top)
    vss_left, vss_right, vdd_right = [], [], []

    # draw half A
    a = draw_half(top, draw, cells, 0.0, 0.0, "m1_half", "m1_diode", dummies=False)
    ring_a = tap_ring(draw, *a["ring"], "p")
    side_a = ring_sides(ring_a)

    # place Cc between d1 and g2
    # The schematic decides which node takes the bottom plate (its second node), and the cell
    # is turned so that the plate's met4 strip faces that node.
    rows_middle = (a["left"].diff[1] + a["cascode_left"].diff[3]) / 2
    (_, cy0), (_, cy1) = cells["cc"].bounding_box()
    bottom_on_d1 = capacitor_nodes("xcc")[1].lower() == "d1"
    cc = Mim(top, cells["cc"], ring_a[2] + 1.6, rows_middle - (cy1 - cy0) / 2, mirror=bottom_on_d1)
    cc_d1, cc_g2 = (cc.strip, cc.top_plate) if bottom_on_d1 else (cc.top_plate, cc.strip)

    # draw half B with its cascode row level with half A's
    m2_width = DEVICES["m2_half"][1]["w"]
    b_x = cc.bbox[2] + 6.0 + 0.29 + MARGIN + 0.85
    b_y = a["cascode_left"].diff[1] - ROW_GAP - m2_width
    b = draw_half(top, draw, cells, b_x, b_y, "m2_half", "m2_diode", dummies=True)
    ring_b = tap_ring(draw, *b["ring"], "p")
    side_b = ring_sides(ring_b)

    # find the core's left and right edges from the load array, the widest block
    load_cell = cells["load_unit"]
    (ux0, _), (ux1, _) = load_cell.bounding_box()
    load_pitch = snap(ux1 - ux0 + 0.87)
    array_width = len(LOAD_ORDER) * load_pitch - 0.87
    array_x0 = snap((ring_a[0] + ring_b[2]) / 2 - array_width / 2)
    (_, rb1_y0), (_, rb1_y1) = cells["rb1"].bounding_box()
    x_vss_left = snap(min(array_x0 - 1.3 - 0.29, ring_a[0] - 4.0, ring_a[2] - 1.5 - (rb1_y1 - rb1_y0) - 1.5) - 2.0)
    x_edge = x_vss_left - 1.5

    # tie S1 to a met4 bus over the sources
    s1_y = strap_y(a["low"])
    s1_height = a["low"][1] - a["low"][0]
    for box in a["source"]:
        for fraction in (0.15, 0.5, 0.85):
            draw.via(M2, M4, snap(box[0] + fraction * (box[2] - box[0])), s1_y, WIRE, s1_height)
    draw.rect(M4, x_edge, a["low"][0], a["source"][1][2], a["low"][1])

    # tie the diode sources and half B's sources to the rings
    for half, side in ((a, side_a), (b, side_b)):
        drop(draw, half["gap_right"], strap_y(half["diode_low"]),
             (0, half["diode_low"][0], 0, half["diode_low"][1]), side["bottom"])
    for box, device in zip(b["source"], (b["left"], b["right"])):
        for i in spread(device, 4):
            drop(draw, stripe_centre(device.stripes[i]), strap_y(box), box, side_b["bottom"])

    # join d1 and g2 to Cc
    link = a["link"]
    draw.rect(M4, link[2] - 0.5, link[1], cc_d1[0] + 0.3, link[3])
    g2_x = snap(ring_b[0] - 3.0)
    g2_y = strap_y(b["gate"])
    draw.rect(M2, g2_x - 0.25, b["gate"][1], b["gate"][0] + 0.1, b["gate"][3])
    draw.via(M2, M4, g2_x, g2_y, WIRE, b["gate"][3] - b["gate"][1])
    draw.hwire(M4, cc_g2[2] - 0.3, g2_x + 0.25, g2_y, 0.8)

    # label the inner nets that the model drives
    # The labels keep these names in an extraction that does not match the schematic.
    draw.label(M4, "d1", (link[0] + link[2]) / 2, strap_y(link))
    draw.label(M4, "xb_d2", (b["link"][0] + b["link"][2]) / 2, strap_y(b["link"]))
    draw.label(M4, "g2", (cc_g2[2] + g2_x) / 2, g2_y)

    # run the outputs up
    outputs = {"OUTN": [], "OUTP": []}
    for half, net in ((a, "OUTN"), (b, "OUTP")):
        for box, device in zip(half["output"], (half["cascode_left"], half["cascode_right"])):
            for i in spread(device, 4):
                x = stripe_centre(device.stripes[i])
                draw.via(M2, M3, x, strap_y(box), WIRE, box[3] - box[1])
                outputs[net].append((x, strap_y(box)))

    # bring G1 out to its port
    g1_y = strap_y(a["gate"])
    g1_x = snap(ring_a[0] - 1.2)
    g1_wire = draw.rect(M2, x_edge, a["gate"][1], a["gate"][0] + 0.1, a["gate"][3])
    draw.via(M2, M3, g1_x, g1_y, WIRE, a["gate"][3] - a["gate"][1])

    # tie the diode gates and unit drains to their columns
    for half in (a, b):
        bar = half["diode_gate"]
        draw.via(M1, M3, half["gap_left"], strap_y(bar), WIRE, bar[3] - bar[1])
        draw.via(M2, M3, half["gap_left"], strap_y(half["c_high"]), WIRE, half["c_high"][1] - half["c_high"][0])
    cascode_middle = {key: snap((h["cascode_left"].diff[1] + h["cascode_left"].diff[3]) / 2) for key, h in (("a", a), ("b", b))}
    draw.via(M2, M3, a["outer_left"], cascode_middle["a"], 0.3, 0.5)
    draw.via(M2, M3, b["outer_right"], cascode_middle["b"], 0.3, 0.5)
    draw.label(M3, "vc", a["outer_left"], cascode_middle["a"])

    # place Rb1 under half A with its G1 end at the G1 column
    # Rb1 and Rb2 sit at their RF ends, so that the long wires to the mirror are on the
    # decoupled gate1 and gate2 nodes.
    rb1_cell = cells["rb1"]
    (rx0, ry0), (rx1, ry1) = rb1_cell.bounding_box()
    rb1_x = min(g1_x - 0.6, ring_a[2] - 1.5 - (ry1 - ry0))
    rb1 = Resistor(top, rb1_cell, rb1_x, ring_a[1] - 1.0 - 0.29 - 0.8 - (rx1 - rx0), turn=True)
    ring_rb1 = group_ring(draw, [rb1.bbox], "p", margin=0.8)
    x_g1_end, y_g1_end = centre(rb1.bottom)
    draw.via(M1, M3, x_g1_end, y_g1_end, 0.5, 0.5)
    column(draw, g1_x, g1_y, y_g1_end)
    draw.hwire(M3, min(g1_x, x_g1_end) - 0.25, max(g1_x, x_g1_end) + 0.25, y_g1_end, 0.5)
    x_gate1_end, y_gate1_end = centre(rb1.top)
    draw.via(M1, M3, x_gate1_end, y_gate1_end, 0.5, 0.5)
    x_bridge = snap((a["gap_right"] + ring_a[2]) / 2)
    draw.rect(M1, x_bridge - 0.5, ring_rb1[3] - 0.29, x_bridge + 0.5, ring_a[1] + 0.29)

    # place Rb2 under the g2 stack, between Cc and half B
    rb2_cell = cells["rb2"]
    (rx0, ry0), (rx1, ry1) = rb2_cell.bounding_box()
    rb2 = Resistor(top, rb2_cell, g2_x - (rx1 - rx0) / 2, g2_y - 2.0 - (ry1 - ry0))
    ring_rb2 = group_ring(draw, [rb2.bbox], "p", margin=0.8)
    x_g2_end, y_g2_end = centre(rb2.top)
    draw.via(M1, M3, x_g2_end, y_g2_end, 0.5, 0.5)
    column(draw, g2_x, g2_y, y_g2_end)
    x_gate2_end, y_gate2_end = centre(rb2.bottom)
    draw.via(M1, M3, x_gate2_end, y_gate2_end, 0.5, 0.5)
    y_bridge = strap_y(ring_rb2)
    draw.rect(M1, ring_rb2[2] - 0.29, y_bridge - 0.5, ring_b[0] + 0.29, y_bridge + 0.5)

    # bias channel
    tracks = Tracks(draw, ["gate2", "gate1", "vc", "pgate", "pdrain", "ibias", "nref", "vcs", "boost", "range_b"],
                    min(ring_rb1[1], ring_rb2[1], ring_b[1]) - 1.2)
    tracks.land("gate1", x_gate1_end, y_gate1_end)
    tracks.land("gate2", x_gate2_end, y_gate2_end)
    tracks.land("gate1", a["gap_left"], strap_y(a["c_high"]))
    tracks.land("gate2", b["gap_left"], strap_y(b["c_high"]))
    tracks.land("vc", a["outer_left"], cascode_middle["a"])
    tracks.land("vc", b["outer_right"], cascode_middle["b"])

    # place the reference pair below the channel
    bias_top = tracks.bottom - 1.0 - 0.29 - MARGIN
    reference = draw_array(top, draw, cells["reference"], ring_a[0] + 0.29 + MARGIN + 0.85, bias_top - 0.3,
                           REFERENCE_ROWS, REFERENCE_ROW_ORDER, "VSS")
    for net in ("nref", "pgate"):
        for x_column in array_columns(draw, reference, net, range(len(reference["stripes"][net]))):
            tracks.land(net, x_column, strap_y(reference["bands"][-1][net]))
    ibias_bar = reference["top_bar"]
    x_ibias = stripe_centre(reference["rows"][0].stripes[3])
    draw.via(M1, M3, x_ibias, strap_y(ibias_bar), 0.32, ibias_bar[3] - ibias_bar[1])
    tracks.land("ibias", x_ibias, strap_y(ibias_bar))
    tracks.xs["ibias"].append(x_edge + 0.25)
    ibias_y = tracks.y["ibias"]

    # place the VC replica and the boost switch beside it
    row_top = reference["rows"][0].diff[3]
    xd3 = place_mos(top, cells["cascode_unit"], reference["box"][2] + 2.4, row_top - DEVICES["cascode_unit"][1]["w"])
    vc_bar = gate_bar(draw, xd3.gate_top, "top", x0=xd3.stripes[0][0] - 1.0)
    join_stripe_to_bar(draw, xd3.stripes[0], vc_bar)
    gate_bar(draw, xd3.gate_bottom, "bottom")
    vcs_strap = strap(draw, xd3, [1], *band(xd3, "bottom"))
    x_vcs = stripe_centre(xd3.stripes[1])
    draw.via(M2, M3, x_vcs, strap_y(vcs_strap), WIRE, vcs_strap[3] - vcs_strap[1])
    tracks.land("vcs", x_vcs, strap_y(vcs_strap))
    x_vc_bar = snap(vc_bar[0] + 0.25)
    draw.via(M1, M3, x_vc_bar, strap_y(vc_bar), 0.32, vc_bar[3] - vc_bar[1])
    tracks.land("vc", x_vc_bar, strap_y(vc_bar))

    boost_switch = place_mos(top, cells["boost_switch"], xd3.diff[2] + 2.6, row_top - DEVICES["boost_switch"][1]["w"])
    s_left, s_right = boost_switch.diff[0], boost_switch.diff[2]
    s_top = gate_bar(draw, boost_switch.gate_top, "top", x0=s_left - 0.85, x1=s_right + 0.85)
    s_bottom = gate_bar(draw, boost_switch.gate_bottom, "bottom", x0=s_left - 0.85, x1=s_right + 0.85)
    for outer in (s_left - 0.7, s_right + 0.7):
        draw.rect(M1, outer - 0.15, s_bottom[1], outer + 0.15, s_top[3])
    boost_vss = strap(draw, boost_switch, [0, 2], *band(boost_switch, "bottom", 0.5), extend_left=1.0)
    boost_drain = strap(draw, boost_switch, [1], *band(boost_switch, "top", 0.5))
    x_boost = stripe_centre(boost_switch.stripes[1])
    draw.via(M2, M3, x_boost, strap_y(boost_drain), WIRE, boost_drain[3] - boost_drain[1])
    tracks.land("boost", x_boost, strap_y(boost_drain))
    x_range_b = snap(s_top[2] - 0.3)
    draw.via(M1, M3, x_range_b, strap_y(s_top), 0.32, s_top[3] - s_top[1])
    tracks.land("range_b", x_range_b, strap_y(s_top))

    ring_reference = group_ring(draw, [reference["box"], xd3.bbox, vc_bar, boost_switch.bbox, s_top, s_bottom], "p")
    side_reference = ring_sides(ring_reference)
    for x_column in array_columns(draw, reference, "VSS", (1, 3, 5)):
        draw.via(M1, M3, x_column, side_reference["bottom"], WIRE, 0.29)
        column(draw, x_column, side_reference["bottom"], strap_y(reference["bands"][0]["VSS"]))
    drop(draw, snap(stripe_centre(boost_switch.stripes[0]) - 0.85), strap_y(boost_vss), boost_vss, side_reference["bottom"])

    # place the bias resistors in a row, top ends up
    # Each bottom end is brought up through the gap to its right, so no column passes a pad.
    resistors = [("rdrain_n", "ibias", "nref"), ("rdrain_p", "pgate", "pdrain"),
                 ("rvc", "vcs", "boost"), ("rboost", "boost", "VSS")]
    x_resistor = ring_reference[2] + 1.5 + 0.29 + 0.8
    resistor_pitch = 1.27 + 1.3
    placed = []
    for i, (name, upper_net, lower_net) in enumerate(resistors):
        (_, ry0), (_, ry1) = cells[name].bounding_box()
        resistor = Resistor(top, cells[name], x_resistor + i * resistor_pitch, bias_top - (ry1 - ry0))
        x_top, y_top = centre(resistor.top)
        draw.via(M1, M3, x_top, y_top, 0.5, 0.5)
        tracks.land(upper_net, x_top, y_top)
        if lower_net != "VSS":
            x_lane = snap(resistor.bbox[2] + 0.65)
            y_low = centre(resistor.bottom)[1]
            draw.rect(M1, resistor.bottom[0], resistor.bottom[1], x_lane + 0.25, resistor.bottom[3])
            draw.via(M1, M3, x_lane, y_low, 0.5, 0.5)
            tracks.land(lower_net, x_lane, y_low)
        placed.append(resistor)
    ring_resistors = group_ring(draw, [r.bbox for r in placed], "p", margin=0.8)
    vss_end = placed[-1].bottom
    draw.rect(M1, vss_end[0], ring_resistors[1], vss_end[2], vss_end[1] + 0.1)
    y_bridge = snap((ring_resistors[1] + ring_resistors[3]) / 2)
    draw.rect(M1, ring_reference[2] - 0.29, y_bridge - 0.5, ring_resistors[0] + 0.29, y_bridge + 0.5)

    # place the gate2 decoupling pair under the reference
    decap = cells["decap"]
    (dx0, dy0), (dx1, dy1) = decap.bounding_box()
    decap_pitch = snap(dx1 - dx0 + 2.0)
    x_vc = snap(x_vss_left + 1.1)
    x_gate2 = snap(x_vc + 1.0)
    upper_top = snap(min(ring_reference[1], ring_resistors[1]) - 1.2 - 0.9)
    upper = [Mim(top, decap, x_gate2 + 1.6 + i * decap_pitch, upper_top - (dy1 - dy0)) for i in range(2)]

    # place the pfet mirror
    mirror = draw_array(top, draw, cells["mirror"],
                        max(ring_resistors[2], upper[-1].bbox[2]) + 1.6 + 0.29 + MARGIN + 0.85, bias_top - 0.3,
                        MIRROR_ROWS, MIRROR_ROW_ORDER, "VDD", tap="n")
    # take each copy up from the first pair of stripes, counted from the centre out, whose
    # columns miss the columns that come down from the halves
    for net in MIRROR_NETS:
        count = len(mirror["stripes"][net])
        y_from = strap_y(mirror["bands"][-1][net])
        pairs = [(count // 2 - 1 - k, count // 2 + k) for k in range(count // 2)]
        pair = next((p for p in pairs if all(
            tracks.free(net, stripe_centre(mirror["rows"][0].stripes[mirror["stripes"][net][i]]), y_from) for i in p)), None)
        if pair is None:
            sys.exit(f"lna_core: no free stripes to take {net} out of the mirror")
        for x_column in array_columns(draw, mirror, net, pair):
            tracks.land(net, x_column, y_from)
    pgate_bar = mirror["top_bar"]
    x_pgate = stripe_centre(mirror["rows"][0].stripes[3])
    draw.via(M1, M3, x_pgate, strap_y(pgate_bar), 0.32, pgate_bar[3] - pgate_bar[1])
    tracks.land("pgate", x_pgate, strap_y(pgate_bar))
    ring_mirror = group_ring(draw, [mirror["box"]], "n")
    side_mirror = ring_sides(ring_mirror)
    for x_column in array_columns(draw, mirror, "VDD", (4, 10, 16, 22)):
        draw.via(M1, M3, x_column, side_mirror["bottom"], WIRE, 0.29)
        column(draw, x_column, side_mirror["bottom"], strap_y(mirror["bands"][0]["VDD"]))
    vdd_right.append((side_mirror["right"], strap_y((0, ring_mirror[1], 0, ring_mirror[3]))))

    bias_bottom = min(ring_reference[1], ring_resistors[1], ring_mirror[1])
    vss_left.append((ring_reference, strap_y(ring_reference)))
    vss_left.append((ring_a, cascode_middle["a"]))
    vss_right.append((ring_b, cascode_middle["b"]))

    # place the other decoupling capacitors in one row below the bias
    # gate1 is reached from the right of the mirror and VC from the left.
    lower_top = snap(min(bias_bottom - 2.0, upper[0].bbox[1] - 3.6))
    lower_x = snap(x_vss_left + 2.6)
    lower = [Mim(top, decap, lower_x + i * decap_pitch, lower_top - (dy1 - dy0)) for i in range(5)]
    x_gate1 = snap(max(lower[-1].bbox[2] + 1.6, ring_mirror[2] + 1.2))
    vss_buses = []
    for row, nets in ((upper, ("gate2", "gate2")), (lower, ("vc",) * 4 + ("gate1",))):
        y_bus = snap(row[0].bbox[3] + 0.9)
        y_vss = snap(row[0].bbox[1] - 0.9)
        for capacitor in row:
            x_plate = centre(capacitor.top_plate)[0]
            draw.rect(M4, x_plate - 2.0, capacitor.top_plate[3] - 0.1, x_plate + 2.0, y_bus)
            draw.rect(M4, capacitor.strip[0], y_vss, capacitor.strip[2], capacitor.strip[1] + 0.1)
        vss_buses.append(y_vss)
        for net in sorted(set(nets)):
            members = [c for c, n in zip(row, nets) if n == net]
            x0 = min(c.top_plate[0] for c in members)
            x1 = max(c.top_plate[2] for c in members)
            x_column = {"gate1": x_gate1, "gate2": x_gate2, "vc": x_vc}[net]
            draw.hwire(M4, min(x0, x_column - 0.25), max(x1, x_column + 0.25), y_bus, 0.8)
            draw.via(M3, M4, x_column, y_bus, WIRE, 0.8)
            tracks.land(net, x_column, y_bus)

    # draw the load array
    load_bottom = max(ring_a[3], ring_b[3]) + 1.5
    inner_bottom = load_bottom + 0.29
    # run VDD between the output buses to keep OUTP and OUTN apart
    bus_y = {"OUTP": inner_bottom + 0.8, "VDD": inner_bottom + 1.8, "OUTN": inner_bottom + 2.8}
    array_y = inner_bottom + 4.0
    units = [Resistor(top, load_cell, array_x0 + i * load_pitch, array_y) for i in range(len(LOAD_ORDER))]
    array_top = max(u.bbox[3] for u in units)
    bus_y.update({"midp": array_top + 1.2, "midn": array_top + 2.2})
    ring_load = tap_ring(draw, array_x0 - 1.3, inner_bottom, array_x0 + array_width + 1.3, bus_y["midn"] + 0.9, "p")
    side_load = ring_sides(ring_load)
    bus_x = {}
    for unit, kind in zip(units, LOAD_ORDER):
        x_unit = centre(unit.top)[0]
        if kind == "dummy":
            x_side = side_load["left"] if x_unit < array_x0 + array_width / 2 else side_load["right"]
            for pad in (unit.top, unit.bottom):
                draw.rect(M1, min(x_side, pad[0] + 0.5), pad[1], max(x_side, pad[2] - 0.5), pad[3])
            continue
        upper_net = "midn" if kind[0] == "n" else "midp"
        lower_net = ("OUTN" if kind[0] == "n" else "OUTP") if kind[1] == "a" else "VDD"
        for pad, net in ((unit.top, upper_net), (unit.bottom, lower_net)):
            y_net = bus_y[net]
            draw.rect(M1, x_unit - 0.5, min(y_net - 0.3, pad[1] + 0.1), x_unit + 0.5, max(y_net + 0.3, pad[3] - 0.1))
            draw.cuts(M1, x_unit - 0.5 + 0.085, y_net - 0.3 + 0.085, x_unit + 0.5 - 0.085, y_net + 0.3 - 0.085)
            bus_x.setdefault(net, []).append(x_unit)
    vss_left.append((ring_load, strap_y(ring_load)))

    # bring the outputs up to their buses
    for net, points in outputs.items():
        for x, y in points:
            column(draw, x, y, bus_y[net])
            draw.via(M2, M3, x, bus_y[net], WIRE, 0.6)
            bus_x[net].append(x)
    for net, xs in bus_x.items():
        draw.hwire(M2, min(xs) - 0.5, max(xs) + 0.5, bus_y[net], 0.6)

    # place the range switches and the inverter
    switch_cell = cells["switch"]
    switch_width = union_box(layer_boxes(switch_cell, DIFF))
    switch_width = switch_width[2] - switch_width[0]
    y_switch = ring_load[3] + 0.29 + MARGIN + 1.0 + 0.6
    switch_n = place_mos(top, switch_cell, array_x0 + array_width / 4 - switch_width / 2, y_switch)
    switch_p = place_mos(top, switch_cell, array_x0 + 3 * array_width / 4 - switch_width / 2, y_switch)
    inverter_p = place_mos(top, cells["inverter_p"], (switch_n.diff[2] + switch_p.diff[0]) / 2 - 0.625, y_switch)
    bars = {}
    for device in (switch_n, switch_p, inverter_p):
        outer_l = snap(device.diff[0] - 0.7)
        outer_r = snap(device.diff[2] + 0.7)
        bar_top = gate_bar(draw, device.gate_top, "top", x0=outer_l - 0.15, x1=outer_r + 0.15)
        bar_bottom = gate_bar(draw, device.gate_bottom, "bottom", x0=outer_l - 0.15, x1=outer_r + 0.15)
        for outer in (outer_l, outer_r):
            draw.rect(M1, outer - 0.15, bar_bottom[1], outer + 0.15, bar_top[3])
        bars[id(device)] = (bar_top, bar_bottom)
    range_b_y = strap_y(bars[id(switch_n)][1])
    range_y = snap(max(bars[id(switch_n)][0][3], bars[id(switch_p)][0][3]) + 0.8)

    # strap the switches
    vdd_columns = []
    for device, net in ((switch_n, "midn"), (switch_p, "midp")):
        mid = strap(draw, device, even(device, 1), *band(device, "bottom"))
        vdd = strap(draw, device, even(device, 0), *band(device, "top"))
        for i in spread(device, 5, -2):
            x_column = stripe_centre(device.stripes[i])
            draw.via(M2, M3, x_column, strap_y(mid), WIRE, mid[3] - mid[1])
            column(draw, x_column, strap_y(mid), bus_y[net])
            draw.via(M2, M3, x_column, bus_y[net], WIRE, 0.6)
        for i in spread(device, 5, 1):
            x_column = stripe_centre(device.stripes[i])
            draw.via(M2, M3, x_column, strap_y(vdd), WIRE, vdd[3] - vdd[1])
            vdd_columns.append((x_column, strap_y(vdd)))
        bar_bottom = bars[id(device)][1]
        for fraction in (0.1, 0.5, 0.9):
            draw.via(M1, M2, snap(bar_bottom[0] + fraction * (bar_bottom[2] - bar_bottom[0])), range_b_y,
                     0.32, bar_bottom[3] - bar_bottom[1])

    # strap the inverter pfet
    inv_vdd = strap(draw, inverter_p, [0, 2], *band(inverter_p, "bottom", 0.4), extend_left=1.0)
    inv_out = strap(draw, inverter_p, [1], *band(inverter_p, "top", 0.4))
    x_out = stripe_centre(inverter_p.stripes[1])
    draw.via(M2, M3, x_out, strap_y(inv_out), WIRE, 0.4)
    column(draw, x_out, strap_y(inv_out), range_b_y)
    draw.via(M2, M3, x_out, range_b_y, WIRE, 0.43)
    x_inv_vdd = snap(stripe_centre(inverter_p.stripes[0]) - 0.85)
    draw.via(M2, M3, x_inv_vdd, strap_y(inv_vdd), WIRE, 0.4)
    vdd_columns.append((x_inv_vdd, strap_y(inv_vdd)))
    inv_bar_top = bars[id(inverter_p)][0]
    x_range_p = snap(inv_bar_top[2] - 0.3)
    draw.via(M1, M2, x_range_p, strap_y(inv_bar_top), 0.32, inv_bar_top[3] - inv_bar_top[1])
    draw.rect(M2, x_range_p - 0.16, inv_bar_top[1], x_range_p + 0.16, range_y + 0.2)
    switch_boxes = [switch_n.bbox, switch_p.bbox, inverter_p.bbox] + list(bars[id(switch_n)]) + list(bars[id(switch_p)]) \
        + list(bars[id(inverter_p)]) + [(switch_n.diff[0], range_y - 0.3, switch_p.diff[2], range_y + 0.3)]
    ring_switch = group_ring(draw, switch_boxes, "n", margin=1.0)
    side_switch = ring_sides(ring_switch)

    # place the inverter nfet in a ring of its own
    inverter_n = place_mos(top, cells["inverter_n"], ring_switch[2] + 2.0 + 0.29 + 1.0 + 0.85, y_switch)
    n_top = gate_bar(draw, inverter_n.gate_top, "top", x0=inverter_n.diff[0] - 0.85, x1=inverter_n.diff[2] + 0.85)
    n_bottom = gate_bar(draw, inverter_n.gate_bottom, "bottom", x0=inverter_n.diff[0] - 0.85, x1=inverter_n.diff[2] + 0.85)
    for outer in (inverter_n.diff[0] - 0.7, inverter_n.diff[2] + 0.7):
        draw.rect(M1, outer - 0.15, n_bottom[1], outer + 0.15, n_top[3])
    n_vss = strap(draw, inverter_n, [0, 2], *band(inverter_n, "bottom", 0.32, inset=0.03), extend_left=1.0)
    n_out = strap(draw, inverter_n, [1], *band(inverter_n, "top", 0.32, inset=0.03))
    x_n_out = stripe_centre(inverter_n.stripes[1])
    x_range_n = snap(n_top[2] - 0.3)
    ring_inverter = group_ring(draw, [inverter_n.bbox, n_top, n_bottom,
                                      (x_range_n - 0.3, range_b_y - 0.5, x_range_n + 0.3, range_y + 0.3)], "p", margin=1.0)
    side_inverter = ring_sides(ring_inverter)
    draw.via(M2, M3, x_n_out, strap_y(n_out), WIRE, 0.32)
    column(draw, x_n_out, strap_y(n_out), range_b_y)
    draw.via(M2, M3, x_n_out, range_b_y, WIRE, 0.43)
    draw.via(M1, M2, x_range_n, strap_y(n_top), 0.32, n_top[3] - n_top[1])
    draw.rect(M2, x_range_n - 0.16, n_top[1], x_range_n + 0.16, range_y + 0.2)
    drop(draw, snap(stripe_centre(inverter_n.stripes[0]) - 0.85), strap_y(n_vss), n_vss, side_inverter["bottom"])
    x_right_edge = snap(max(ring_inverter[2], ring_load[2], ring_b[2], x_gate1 + 0.5, ring_mirror[2] + 1.0) + 2.0)

    # take RANGE_B down the right side to the boost switch
    x_range_b_lane = snap(x_right_edge - 1.2)
    draw.hwire(M2, bars[id(switch_n)][1][0], x_range_b_lane + 0.25, range_b_y, 0.43)
    draw.via(M2, M3, x_range_b_lane, range_b_y, WIRE, 0.43)
    tracks.land("range_b", x_range_b_lane, range_b_y)
    tracks.finish()
    draw.hwire(M2, x_range_p - 0.16, x_right_edge + 3.5, range_y, 0.4)
    vss_right.append((ring_inverter, strap_y(ring_inverter)))

    # power trunks
    x_vss_right = x_right_edge
    x_vdd = x_right_edge + 2.0
    core_top = ring_switch[3] + 1.5
    core_bottom = lower[0].bbox[1] - 2.0
    draw.vwire(M3, x_vss_left, core_bottom, core_top, 1.0)
    draw.vwire(M3, x_vss_right, core_bottom, core_top, 1.0)
    draw.vwire(M4, x_vdd, core_bottom, core_top, 1.2)
    rail_y = side_switch["top"]
    draw.rect(M4, x_vss_left - 0.5, rail_y - 0.6, x_vdd + 0.6, rail_y + 1.2)
    for x_column, y_strap in vdd_columns:
        column(draw, x_column, y_strap, rail_y + 0.6)
        draw.via(M3, M4, x_column, rail_y + 0.6, WIRE, 0.5)
    for k in range(1, 8):
        x_tap = snap(ring_switch[0] + k * (ring_switch[2] - ring_switch[0]) / 8)
        if min(abs(x_tap - x) for x, _ in vdd_columns) > 1.2:
            draw.via(M1, M4, x_tap, rail_y, 0.5, 0.29)
    for ring, y in vss_left + vss_right:
        left = (ring, y) in vss_left
        x_side = ring_sides(ring)["left" if left else "right"]
        x_trunk = x_vss_left if left else x_vss_right
        draw.via(M1, M2, x_side, y, 0.29, 0.5)
        draw.hwire(M2, min(x_side, x_trunk), max(x_side, x_trunk), y, 0.5)
        draw.via(M2, M3, x_trunk, y, 1.0, 0.5)
    for y_vss in vss_buses:
        draw.hwire(M4, x_vss_left - 0.5, x_vss_right + 0.5, y_vss, 0.8)
        for x_trunk in (x_vss_left, x_vss_right):
            draw.via(M3, M4, x_trunk, y_vss, 1.0, 0.8)
    for x_side, y in vdd_right:
        draw.via(M1, M2, x_side, y, 0.29, 0.6)
        draw.hwire(M2, x_side, x_vdd, y, 0.6)
        draw.via(M2, M4, x_vdd, y, 1.0, 0.6)
    x_vdd_bus = bus_x["VDD"]
    draw.hwire(M2, max(x_vdd_bus), x_vdd, bus_y["VDD"], 0.6)
    draw.via(M2, M4, x_vdd, bus_y["VDD"], 1.0, 0.6)

    # label the ports
    draw.label(M2, "G1", x_edge + 0.3, strap_y(g1_wire))
    draw.label(M4, "S1", x_edge + 0.5, s1_y)
    draw.label(M2, "IBIAS", x_edge + 0.3, ibias_y)
    draw.label(M2, "RANGE", x_right_edge + 3.2, range_y)
    draw.label(M2, "OUTP", max(bus_x["OUTP"]), bus_y["OUTP"])
    draw.label(M2, "OUTN", max(bus_x["OUTN"]), bus_y["OUTN"])
    draw.label(M4, "VDD", x_vdd, rail_y + 0.3)
    draw.label(M3, "VSS", x_vss_left, core_bottom + 1.0)
    return library, top


COLOURS = [
    (NWELL, "#c8e6c9"), (DIFF, "#66bb6a"), (TAP, "#2e7d32"), (POLY, "#e53935"),
    (METAL[LI], "#8d6e63"), (METAL[M1], "#1e88e5"), (METAL[M2], "#8e24aa"),
    (METAL[M3], "#fb8c00"), (CAPM, "#fdd835"), (METAL[M4], "#00acc1"),
]


def render(top, path):
    """Write a small PNG of the drawn layers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 0.4), dpi=150)
    for layer, colour in COLOURS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == layer]
        alpha = 0.25 if layer in (NWELL, METAL[M4]) else 0.55
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in top.labels:
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"lna_core as drawn by layout/lna_core.py, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "layout/lna_core.py (generated, do not edit)"})
    plt.close(figure)


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    library, top = build()
    gds = BUILD / "lna_core.gds"
    library.write_gds(str(gds))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lna_core: wrote {gds.relative_to(ROOT)}")
    render(top, ROOT / "doc" / "layout.png")
    print("lna_core: wrote doc/layout.png")
    print(f"lna_core: area {x1 - x0:.1f} um x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
