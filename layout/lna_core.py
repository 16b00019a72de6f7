# LNA core layout

import math
import re
import shutil
import subprocess
import sys

import gdstk

from drawing import (BUILD, CAPM, DIFF, IMPLANT_ENCLOSURE, LI, LICON, M1, M2, M3, M4, MAGICRC, MCON, METAL, NSDM,
                     NWELL, POLY, PSDM, ROOT, TAP, Drawing, layer_boxes, sizes, snap, union_box, write_gds)
from sizing_devices import GATE_CONTACTS

CELLS = BUILD / "cells"


# Netlist sizes

P = sizes()


def instance(block, name):
    """The nodes, model and evaluated w, l and nf of an instance in netlist/BLOCK.spice."""
    text = re.sub(r"\n\+", " ", (ROOT / "netlist" / f"{block}.spice").read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            model = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            found = {"nodes": words[1:model], "model": words[model].removeprefix("sky130_fd_pr__"), "nf": 1}
            for key, value in re.findall(r"\b(w|l|nf)=(\{[^}]*\}|\S+)", line):
                found[key] = float(eval(value.strip("{}"), {"__builtins__": {}}, P))
            return found
    sys.exit(f"lna_core: no instance {name} in netlist/{block}.spice")


def bias(name):
    return instance("lna_bias", name)


def parallel_cells(block, stem):
    """Every instance stem_1, stem_2, ... of netlist/BLOCK.spice."""
    text = (ROOT / "netlist" / f"{block}.spice").read_text()
    return [instance(block, name.lower()) for name in re.findall(rf"^({stem}_\d+)\s", text, re.M | re.I)]


def device(item, fingers=None, **options):
    """The Magic generator and its parameters for a netlist instance. A transistor keeps its finger
    width and may be drawn with another number of fingers."""
    if item["model"] == "res_high_po":
        return f"res_high_po_{item['w']:.2f}".replace(".", "p"), {"l": item["l"]}
    if item["model"].startswith("cap_mim"):
        return item["model"], {"w": item["w"], "l": item["l"]}
    nf = int(item["nf"])
    return item["model"], {"w": item["w"] / nf, "l": item["l"], "nf": nf if fingers is None else fingers, **options}


# Device sizes
# M1 to M4 and the output dummy are drawn as two halves, and LVS merges the halves. M2's halves
# carry a dummy finger at their outer ends. M1 and the cascodes go without, because Magic gives a
# dummy's shorted terminals the whole node's diffusion area, which would count the junctions on
# S1, d1 and d2 twice in the extracted netlist. M2's dummies sit on VSS.
XM1 = instance("lna_half_a", "xm1")
XM2 = instance("lna_half_b", "xm2")
XM3 = instance("lna_half_a", "xm3")
XM4 = instance("lna_half_b", "xm4")
XDUMMY = instance("lna_core", "xdummy")
CC = parallel_cells("lna_core", "xcc")
REFERENCE = bias("xd0")
MIRROR = bias("xp0")

# Folded arrays
# The reference pair and the four mirror copies share one finger cell a row, with a dummy
# finger at each end. Every drain stripe serves two fingers, and each row reads the same
# both ways, so every copy has its centroid at the middle of the array.
REFERENCE_ROWS = 4
REFERENCE_ROW_ORDER = ["nref", "ndrain", "ndrain", "nref"]
MIRROR_ROWS = 8
MIRROR_NETS = ["pdrain", "gate1", "gate2", "vc"]
MIRROR_ROW_ORDER = (MIRROR_NETS + MIRROR_NETS[::-1]) * 3

# Load array order
# N and P units interleaved and mirrored about the centre, with a dummy at each end
LOAD_HALF = ["na", "pa", "na", "pb", "nb", "pa", "na", "pa"]
LOAD_ORDER = ["dummy"] + LOAD_HALF + LOAD_HALF[::-1] + ["dummy"]

# Bias switches: cell, source, drain and gate nets
BIAS_SWITCHES = [
    ("copy_switch", "ndrain", "pgate", "en"),
    ("boost_switch", "rep", "vcs", "range_b"),
    ("enable_n", "VSS", "en_b", "en"),
    ("clamp_vc", "VSS", "vc", "en_b"),
    ("clamp_gate1", "VSS", "gate1", "en_b"),
    ("clamp_gate2", "VSS", "gate2", "en_b"),
]
MIRROR_SWITCHES = [
    ("mirror_off", "VDD", "pgate", "en"),
    ("enable_p", "VDD", "en_b", "en"),
]

if any(REFERENCE_ROWS * 2 * REFERENCE_ROW_ORDER.count(net) != REFERENCE["nf"] for net in ("nref", "ndrain")) \
        or any(MIRROR_ROWS * 2 * MIRROR_ROW_ORDER.count(net) != MIRROR["nf"] for net in MIRROR_NETS):
    sys.exit("lna_core: the reference and mirror rows do not add up to the schematic's fingers")
if any(item["nf"] % 2 for item in (XM1, XM2, XM3, XM4, XDUMMY)):
    sys.exit("lna_core: M1 to M4 and the output dummy need an even number of fingers to be drawn in halves")
if XDUMMY["nf"] != XM3["nf"] or XDUMMY["l"] != XM3["l"]:
    sys.exit("lna_core: the output dummy must have M3's fingers and length to line up with M3 under OUTN's columns")
if not CC or any([node.lower() for node in item["nodes"]] != ["g2", "d1"] or item["w"] != CC[0]["w"]
                 or item["l"] != CC[0]["l"] for item in CC):
    sys.exit("lna_core: Cc must be equal cap_mim_m3_1 cells xcc_N from g2 to d1, with their bottom plates on d1")

DEVICES = {
    "m1_half": device(XM1, int(XM1["nf"]) // 2),
    "m1_diode": device(bias("xd1")),
    "m2_half": device(XM2, int(XM2["nf"]) // 2 + 1),
    "m2_diode": device(bias("xd2")),
    "replica": device(bias("xr2"), topc=0),
    "m3_half": device(XM3, int(XM3["nf"]) // 2),
    "m4_half": device(XM4, int(XM4["nf"]) // 2),
    "dummy_half": device(XDUMMY, int(XDUMMY["nf"]) // 2),
    "m3_unit": device(bias("xcas1")),
    "m4_unit": device(bias("xcas2")),
    "vc_diode": device(bias("xd3"), botc=0),
    "reference": device(REFERENCE, 2 * len(REFERENCE_ROW_ORDER) + 2),
    "mirror": device(MIRROR, 2 * len(MIRROR_ROW_ORDER) + 2),
    "copy_switch": device(bias("xen")),
    "boost_switch": device(bias("xsw_boost")),
    "clamp_vc": device(bias("xoff_vc")),
    "clamp_gate1": device(bias("xoff_g1")),
    "clamp_gate2": device(bias("xoff_g2")),
    "mirror_off": device(bias("xpoff")),
    "enable_p": device(instance("lna_enable", "xp")),
    "enable_n": device(instance("lna_enable", "xn")),
    "switch": device(instance("lna_load", "xsw")),
    "inverter_p": device(instance("lna_range", "xp")),
    "inverter_n": device(instance("lna_range", "xn")),
    "load_unit": device(instance("lna_load", "xrb_1")),
    "rb1": device(bias("xrb1")),
    "rb2": device(bias("xrb2")),
    "rboost": device(bias("xrboost")),
    "rdrain_n": device(bias("xrn")),
    "rdrain_p": device(bias("xrp")),
    "cc": device(CC[0]),
    "rbleed": device(instance("lna_core", "xrbleed")),
    "decap": device(bias("xcd1_1")),
}

# Gate straps: cell, and whether its end fingers stay off the strap
# At 0.15 um the generator contacts each finger at one end only, alternating. M1's and M2's cells
# get a poly strap along each row of gate pads, so every finger is contacted at both ends as make
# size assumes. M2's end fingers stay off the strap, because one of them is a dummy on VSS, so
# one finger of each half keeps a contact at one end only.
BOTH_ENDS = {"m1_half": False, "m1_diode": False, "m2_half": True}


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
    for name, free_ends in BOTH_ENDS.items():
        strap_gate_ends(cells[name], free_ends)

    # check M1's gate contacts against the count in m1_rg
    drawn = 2 * gate_contacts(cells["m1_half"]), gate_contacts(cells["m1_diode"])
    wanted = GATE_CONTACTS * XM1["nf"], GATE_CONTACTS * bias("xd1")["nf"]
    if drawn != wanted:
        sys.exit(f"lna_core: M1 and its diode are drawn with {drawn} gate contacts, and m1_rg counts {wanted}")
    return cells


def gate_contacts(cell):
    """Poly contacts outside a transistor's diffusion."""
    diff = union_box(layer_boxes(cell, DIFF))
    return sum(1 for box in layer_boxes(cell, LICON) if box[1] > diff[3] or box[3] < diff[1])


def strap_gate_ends(cell, free_ends=False):
    """Run a poly strap along each row of gate pads, over every finger's end, or over every finger
    but the two at the ends."""
    poly = layer_boxes(cell, POLY)
    diff = union_box(layer_boxes(cell, DIFF))
    gates = sorted((box for box in poly if box[3] - box[1] >= 0.5), key=lambda box: box[0])
    if free_ends:
        poly = [box for box in poly if gates[1][0] - 0.2 < (box[0] + box[2]) / 2 < gates[-2][2] + 0.2]
        gates = gates[1:-1]
    heads = [box for box in poly if box[3] - box[1] < 0.5]
    for row in ([box for box in heads if box[1] > diff[3]], [box for box in heads if box[3] < diff[1]]):
        x0, _, x1, _ = union_box(row + gates)
        _, y0, _, y1 = union_box(row)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=POLY[0], datatype=POLY[1]))


class Placed:
    """A device cell placed in the top cell, with its terminals in top-cell coordinates."""

    def __init__(self, top, cell, x, y, turn=False):
        self.cell = cell
        self.x, self.y, self.turn = x, y, turn
        if turn:
            top.add(gdstk.Reference(cell, (x, y), rotation=math.pi / 2))
        else:
            top.add(gdstk.Reference(cell, (x, y)))
        self.bbox = self.box(*[v for pair in cell.bounding_box() for v in pair])

    def box(self, x0, y0, x1, y1):
        if self.turn:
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


def stripe_centre(stripe):
    return (stripe[0] + stripe[2]) / 2


def strap(draw, device, indices, y0, y1, reach=()):
    """Join the chosen source and drain stripes with a met2 strap between y0 and y1 that also
    reaches under a via at each x of `reach`."""
    centres = [stripe_centre(device.stripes[i]) for i in indices]
    for x in centres:
        draw.rect(M1, x - 0.13, y0, x + 0.13, y1)
        draw.cuts(M1, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)
    x0 = min([x - 0.13 for x in centres] + [x - WIRE / 2 for x in reach])
    x1 = max([x + 0.13 for x in centres] + [x + WIRE / 2 for x in reach])
    return draw.rect(M2, x0, y0, x1, y1)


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
    e = IMPLANT_ENCLOSURE
    draw.rect(implant, outer[0] - e, outer[1] - e, outer[2] + e, y0 + e)
    draw.rect(implant, outer[0] - e, y1 - e, outer[2] + e, outer[3] + e)
    draw.rect(implant, outer[0] - e, y0, x0 + e, y1)
    draw.rect(implant, x1 - e, y0, outer[2] + e, y1)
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
SUB_GAP = 1.2      # between the diode and the VC replica, room for the replica's drain column
MARGIN = 1.6       # device to guard ring


def band(device, where, height=None):
    """The y span of a met2 strap band inside a device's diffusion, inset from its edge by 0.2 um
    or less on a narrow finger, so that two bands fit."""
    y0, y1 = device.diff[1], device.diff[3]
    if height is None:
        height = min(1.0, (y1 - y0 - 1.0) / 2)
    height = max(height, 0.32)
    inset = min(0.2, snap((y1 - y0 - 2 * height - 0.3) / 2))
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
    finger may be a dummy on the source."""
    count = len(device.stripes)
    real = list(range(1, count) if dummy and side == "left" else range(count - 1) if dummy else range(count))
    outer = real[0] if side == "left" else real[-1]
    sources = [i for i in real if (i - outer) % 2 == 0]
    drains = [i for i in real if (i - outer) % 2]
    if dummy:
        sources.append(0 if side == "left" else count - 1)
    return sorted(sources), drains


def terminals(device):
    """Drain and source stripes of a single device, with a source stripe at its right end."""
    sources = list(range(len(device.stripes) - 1, -1, -2))
    return [i for i in range(len(device.stripes)) if i not in sources], sources


def gate_frame(draw, device):
    """Join a device's gate pads with a bar on each side and close the bars into a met1 frame."""
    left, right = snap(device.diff[0] - 0.7), snap(device.diff[2] + 0.7)
    bar_top = gate_bar(draw, device.gate_top, "top", x0=left - 0.15, x1=right + 0.15)
    bar_bottom = gate_bar(draw, device.gate_bottom, "bottom", x0=left - 0.15, x1=right + 0.15)
    for outer in (left, right):
        draw.rect(M1, outer - 0.15, bar_bottom[1], outer + 0.15, bar_top[3])
    return bar_top, bar_bottom


def outer_gate(draw, bar, outer, reach_to):
    """Take a gate bar out to a met2 column at `outer`, past the dummy pad at the bar's end."""
    x_via = snap(bar[0] + 0.16 if outer < bar[0] else bar[2] - 0.16)
    y_bar = strap_y(bar)
    draw.via(M1, M2, x_via, y_bar, 0.32, bar[3] - bar[1])
    draw.rect(M2, min(outer - 0.15, x_via), bar[1], max(outer + 0.15, x_via), bar[3])
    draw.rect(M2, outer - 0.15, min(bar[1], reach_to), outer + 0.15, max(bar[3], reach_to))


def draw_half(top, draw, cells, x, y_upper, lower, upper, middle, dummies, cover=None):
    """Draw one amplifying half: the input row with its mirror devices between two half arrays,
    and the cascode row above at y_upper. `middle` pairs each device of the input row's middle with
    the one above it, and its first pair, the mirror diode under its cascode unit, is wired here.
    A `cover` cell is drawn over each cascode half as an off device on its drain.
    Returns the ring box and pins."""
    pins = {}

    def width(name):
        box = union_box(layer_boxes(cells[name], DIFF))
        return box[2] - box[0]

    def height(name):
        box = union_box(layer_boxes(cells[name], DIFF))
        return box[3] - box[1]

    # place both rows in common slots, so that the cascode row lines up with the input row
    slot = max(width(lower), width(upper))
    widths = [max(width(below), width(above)) for below, above in middle]
    x_left = x
    x_middle = snap(x + slot + COLUMN_GAP)
    centres = [snap(x_middle + sum(widths[:k]) + k * SUB_GAP + widths[k] / 2) for k in range(len(middle))]
    x_right = snap(x_middle + sum(widths) + (len(middle) - 1) * SUB_GAP + COLUMN_GAP)
    y = snap(y_upper - ROW_GAP - max(height(name) for name in [lower] + [below for below, _ in middle]))
    left = place_mos(top, cells[lower], snap(x_left + (slot - width(lower)) / 2), y)
    right = place_mos(top, cells[lower], snap(x_right + (slot - width(lower)) / 2), y)
    middles = [place_mos(top, cells[below], snap(x_c - width(below) / 2), y) for x_c, (below, _) in zip(centres, middle)]
    cascode_left = place_mos(top, cells[upper], snap(x_left + (slot - width(upper)) / 2), y_upper)
    cascode_right = place_mos(top, cells[upper], snap(x_right + (slot - width(upper)) / 2), y_upper)
    units = [place_mos(top, cells[above], snap(x_c - width(above) / 2), y_upper + height(upper) - height(above))
             for x_c, (_, above) in zip(centres, middle)]
    diode, unit = middles[0], units[0]

    gap_left = snap(x_left + slot + COLUMN_GAP / 2)
    gap_right = snap(x_right - COLUMN_GAP / 2)
    column = centres[0]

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

    # join the middle gates, and the diode's to the column on the left
    # Every device under the middle shares the diode's gate.
    diode_bar = gate_bar(draw, diode.gate_top, "top", x0=gap_left - 0.2)
    gate_bar(draw, [pad for device in middles for pad in device.gate_bottom], "bottom")
    pins["diode_gate"] = diode_bar

    # strap the input row
    low = band(left, "bottom")
    high = band(left, "top")
    for device, side in ((left, "left"), (right, "right")):
        sources, drains = split_stripes(device, side, dummies)
        pins.setdefault("source", []).append(strap(draw, device, sources, *low))
        pins.setdefault("drain", []).append(strap(draw, device, drains, *high))
    diode_low = band(diode, "bottom")
    diode_high = band(diode, "top")
    strap(draw, diode, terminals(diode)[0], *diode_high, reach=[column])
    for device in middles:
        strap(draw, device, terminals(device)[1], *diode_low, reach=[gap_right])

    # join cascode gates
    upper_devices = [cascode_left, *units, cascode_right]
    cascode_top = gate_bar(draw, [p for d in upper_devices for p in d.gate_top], "top")
    cascode_bottom = gate_bar(draw, [p for d in upper_devices for p in d.gate_bottom], "bottom")
    for outer in (outer_left, outer_right):
        outer_gate(draw, cascode_top, outer, strap_y(cascode_bottom))
        outer_gate(draw, cascode_bottom, outer, strap_y(cascode_top))

    # strap the cascode row
    c_low = band(cascode_left, "bottom")
    c_high = band(cascode_left, "top")
    cascode_sources = []
    for device, side in ((cascode_left, "left"), (cascode_right, "right")):
        sources, drains = split_stripes(device, side, False)
        cascode_sources.append(strap(draw, device, sources, *c_low))
        pins.setdefault("output", []).append([strap(draw, device, drains, *c_high)])
    unit_drains, unit_sources = terminals(unit)
    strap(draw, unit, unit_sources, *c_low, reach=[column])
    strap(draw, unit, unit_drains, *c_high, reach=[gap_left])

    # join the diode drain to the unit source
    draw.via(M2, M3, column, strap_y(diode_high), 0.5, diode_high[1] - diode_high[0])
    draw.via(M2, M3, column, strap_y(c_low), 0.5, c_low[1] - c_low[0])
    draw.vwire(M3, column, diode_high[0], c_low[1], 0.5)

    # join the drains to the cascode sources where both straps run, and both sides together
    link_y = snap((left.diff[3] + cascode_left.diff[1]) / 2)
    links = []
    for drain_strap, source_strap in zip(pins["drain"], cascode_sources):
        x0 = max(drain_strap[0], source_strap[0]) + WIRE / 2
        x1 = min(drain_strap[2], source_strap[2]) - WIRE / 2
        xs = [snap(x0 + k * (x1 - x0) / 2) for k in range(3)]
        for x_wire in xs:
            draw.via(M2, M3, x_wire, strap_y(high), 0.5, high[1] - high[0])
            draw.via(M2, M3, x_wire, strap_y(c_low), 0.5, c_low[1] - c_low[0])
            draw.vwire(M3, x_wire, high[0], c_low[1], 0.5)
        draw.via(M3, M4, xs[1], link_y, 0.5, 0.5)
        links.append(xs[1])
    pins["link"] = draw.hwire(M4, links[0] - 0.4, links[1] + 0.4, link_y, 0.8)

    # place the cover over the cascodes, finger over finger, its drains under the output columns
    # Its sources are tied to its gate frame in met1, and the frame to the ring above.
    frames = []
    if cover:
        y_cover = snap(cascode_left.diff[3] + ROW_GAP)
        for device, side, output in ((cascode_left, "left", pins["output"][0]), (cascode_right, "right", pins["output"][1])):
            cover_half = place_mos(top, cells[cover], device.diff[0], y_cover)
            bar_top, bar_bottom = gate_frame(draw, cover_half)
            sources, drains = split_stripes(cover_half, side, False)
            for i in sources:
                stripe = cover_half.stripes[i]
                join_stripe_to_bar(draw, stripe, bar_top, min(cover_half.gate_top, key=lambda pad: abs(
                    stripe_centre(pad) - stripe_centre(stripe))))
            output.append(strap(draw, cover_half, drains, *band(cover_half, "bottom")))
            frames.append((cover_half, bar_top, bar_bottom))

    # mark the columns and edges for the caller
    inner = union_box([left.bbox, right.bbox, cascode_left.bbox, cascode_right.bbox,
                       (outer_left - 0.15, cascode_bottom[1], outer_right + 0.15, cascode_top[3]),
                       (outer_left - 0.15, bars[0][1], outer_right + 0.15, bars[0][3])]
                      + [box for frame in frames for box in (frame[0].bbox, frame[1], frame[2])])
    ring = (inner[0] - MARGIN, inner[1] - MARGIN, inner[2] + MARGIN, inner[3] + MARGIN)

    # take the cover frames up to the ring
    for cover_half, bar_top, _ in frames:
        for outer in (cover_half.diff[0] - 0.7, cover_half.diff[2] + 0.7):
            draw.rect(M1, outer - 0.15, bar_top[1], outer + 0.15, ring[3] + 0.145)

    pins.update(left=left, right=right, middles=middles, units=units, centres=centres, cascode_left=cascode_left,
                cascode_right=cascode_right, gap_left=gap_left, gap_right=gap_right, column=column,
                low=low, high=high, c_low=c_low, c_high=c_high, diode_low=diode_low, ring=ring,
                cascode_top=cascode_top, outer_left=outer_left, outer_right=outer_right, link_y=link_y)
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
    """A MIM cell placed by the lower left corner of its bounding box, upright with its bottom
    plate's met4 strip on the right, or turned a quarter left so that the strip runs along the top."""

    def __init__(self, top, cell, x, y, turn=False):
        (x0, y0), (x1, y1) = cell.bounding_box()
        if turn:
            super().__init__(top, cell, snap(x + y1), snap(y - x0), turn=True)
        else:
            super().__init__(top, cell, snap(x - x0), snap(y - y0))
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


def join_stripe_to_bar(draw, stripe, bar, pad):
    """Tie a diode's drain stripe to its gate bar above, in met1 over the gate pad beside it,
    so that no notch is left between them."""
    draw.rect(M1, stripe[0], stripe[3] - 0.05, stripe[2], bar[3])
    draw.rect(M1, min(stripe[0], pad[0]), pad[1], max(stripe[2], pad[2]), bar[3])


def draw_switches(top, draw, tracks, cells, switches, x, y_top):
    """Place small transistors in a row, top-aligned at y_top, each in a frame of gate bars, and
    take their drains, gates and sources to the tracks. A source on a supply is left for the caller
    to drop to its ring. Returns the outlines and those drops."""
    outlines, drops = [], []
    for name, source, drain, gate in switches:
        diff = union_box(layer_boxes(cells[name], DIFF))
        device = place_mos(top, cells[name], x, y_top - (diff[3] - diff[1]))
        bar_top, bar_bottom = gate_frame(draw, device)
        drains, sources = terminals(device)
        x_source = snap(device.diff[0] - 0.7)
        x_drain = stripe_centre(device.stripes[drains[len(drains) // 2]])
        x_gate = snap(bar_top[2] - 0.3)
        source_strap = strap(draw, device, sources, *band(device, "bottom"), reach=[x_source])
        drain_strap = strap(draw, device, drains, *band(device, "top"))
        draw.via(M2, M3, x_drain, strap_y(drain_strap), WIRE, drain_strap[3] - drain_strap[1])
        tracks.land(drain, x_drain, strap_y(drain_strap))
        draw.via(M1, M3, x_gate, strap_y(bar_top), 0.32, bar_top[3] - bar_top[1])
        tracks.land(gate, x_gate, strap_y(bar_top))
        if source in ("VSS", "VDD"):
            drops.append((x_source, strap_y(source_strap), source_strap))
        else:
            draw.via(M2, M3, x_source, strap_y(source_strap), WIRE, source_strap[3] - source_strap[1])
            tracks.land(source, x_source, strap_y(source_strap))
        outlines.append(union_box([device.bbox, bar_top, bar_bottom]))
        x = snap(device.diff[2] + 2.6)
    return outlines, drops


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

    # run a tap strip between the rows, MARGIN beyond them on each side, where a ring round the
    # array alone would have its inner edge
    # The pfet rows are too wide for the ring alone to keep every diffusion within 15 um of a tap.
    # The implant encloses the strip all round, ends too, since an end stops short of a ring that
    # also holds other devices.
    if tap:
        implant = PSDM if tap == "p" else NSDM
        x0, x1 = box[0] - MARGIN, box[2] + MARGIN
        for upper, lower in zip(devices, devices[1:]):
            y_centre = snap((upper.bbox[1] + lower.bbox[3]) / 2)
            strip = (x0, y_centre - 0.145, x1, y_centre + 0.145)
            draw.rect(TAP, *strip)
            draw.rect(METAL[LI], *strip)
            e = IMPLANT_ENCLOSURE
            draw.rect(implant, x0 - e, strip[1] - e, x1 + e, strip[3] + e)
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

    # draw half A, its cascodes under the output dummy
    a = draw_half(top, draw, cells, 0.0, 0.0, "m1_half", "m3_half", [("m1_diode", "m3_unit")], dummies=False,
                  cover="dummy_half")
    link = a["link"]

    # place the bleed in half A's ring left of the arrays, its d1 end level with the d1 link
    # It sits on the far side from g2, so neither its body nor its VDD wire couples into g2.
    (bx0, by0), (bx1, _) = cells["rbleed"].bounding_box()
    bleed_pad = sorted(layer_boxes(cells["rbleed"], METAL[M1]), key=lambda box: box[1])[0]
    bleed = Resistor(top, cells["rbleed"], a["outer_left"] - 0.15 - 1.0 - (bx1 - bx0),
                     strap_y(link) - (strap_y(bleed_pad) - by0))
    ring_a = tap_ring(draw, min(a["ring"][0], bleed.bbox[0] - 0.8), *a["ring"][1:], "p")
    side_a = ring_sides(ring_a)
    x_bleed, y_bleed = centre(bleed.bottom)
    draw.via(M1, M4, x_bleed, y_bleed, 0.5, 0.5)
    draw.rect(M4, x_bleed - 0.25, link[1], link[0] + 0.5, link[3])
    x_bleed_vdd, y_bleed_vdd = centre(bleed.top)
    draw.via(M1, M4, x_bleed_vdd, y_bleed_vdd, 0.5, 0.5)

    # place Cc's cells in a row right of half A, turned so that the met4 strips of their bottom
    # plates line up along the top, level with the d1 link
    # d1 runs along the strips from the left and g2 across the top plates from the right, so every
    # cell sees the same length of wire between the two.
    (cx0, cy0), (_, cy1) = cells["cc"].bounding_box()
    strip = max(layer_boxes(cells["cc"], METAL[M4]), key=lambda box: box[0])
    y_cc = snap(strap_y(link) - (stripe_centre(strip) - cx0))
    cc_pitch = snap(cy1 - cy0 + 1.6)
    cc = [Mim(top, cells["cc"], ring_a[2] + 1.6 + k * cc_pitch, y_cc, turn=True) for k in range(len(CC))]
    cc_right = cc[-1].bbox[2]
    draw.rect(M4, link[2] - 0.5, cc[0].strip[1], cc[-1].strip[2], cc[0].strip[1] + 2.0)

    # draw half B with its cascode row level with half A's, right of Cc
    b_x = cc_right + 1.6 + 0.29 + MARGIN + 0.85
    b = draw_half(top, draw, cells, b_x, 0.0, "m2_half", "m4_half", [("m2_diode", "m4_unit"), ("replica", "vc_diode")],
                  dummies=True)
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

    # tie the middle sources and half B's sources to the rings
    for half, side in ((a, side_a), (b, side_b)):
        drop(draw, half["gap_right"], strap_y(half["diode_low"]),
             (0, half["diode_low"][0], 0, half["diode_low"][1]), side["bottom"])
    for box, device in zip(b["source"], (b["left"], b["right"])):
        for i in spread(device, 4):
            drop(draw, stripe_centre(device.stripes[i]), strap_y(box), box, side_b["bottom"])

    # join g2 to Cc's top plates
    g2_x = b["outer_left"]
    g2_y = strap_y(b["gate"])
    draw.via(M2, M4, g2_x, g2_y, WIRE, b["gate"][3] - b["gate"][1])
    draw.hwire(M4, cc[-1].top_plate[2] - 0.3, g2_x + 0.25, g2_y, 0.8)
    for left, right in zip(cc, cc[1:]):
        draw.rect(M4, left.top_plate[2] - 0.3, g2_y - 2.0, right.top_plate[0] + 0.3, g2_y + 2.0)

    # label the inner nets that the model drives
    # The labels keep these names in an extraction that does not match the schematic.
    draw.label(M4, "d1", (link[0] + link[2]) / 2, strap_y(link))
    draw.label(M4, "xb_d2", (b["link"][0] + b["link"][2]) / 2, strap_y(b["link"]))
    draw.label(M4, "g2", (cc[-1].top_plate[2] + g2_x) / 2, g2_y)

    # run the outputs up
    outputs = {"OUTN": [], "OUTP": []}
    for half, net in ((a, "OUTN"), (b, "OUTP")):
        for straps, device in zip(half["output"], (half["cascode_left"], half["cascode_right"])):
            for i in spread(device, 4):
                x = stripe_centre(device.stripes[i])
                for box in straps:
                    draw.via(M2, M3, x, strap_y(box), WIRE, box[3] - box[1])
                outputs[net].append((x, strap_y(straps[0])))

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

    # place Rb2 under half B with its g2 end near the g2 column, clear of Cc
    rb2_cell = cells["rb2"]
    (rx0, ry0), (rx1, ry1) = rb2_cell.bounding_box()
    rb2 = Resistor(top, rb2_cell, max(g2_x - (rx1 - rx0) / 2, cc_right + 1.6 + 0.29 + 0.8),
                   ring_b[1] - 1.0 - 0.29 - 0.8 - (ry1 - ry0))
    ring_rb2 = group_ring(draw, [rb2.bbox], "p", margin=0.8)
    x_g2_end, y_g2_end = centre(rb2.top)
    draw.via(M1, M3, x_g2_end, y_g2_end, 0.5, 0.5)
    column(draw, g2_x, g2_y, y_g2_end)
    draw.hwire(M3, min(g2_x, x_g2_end) - 0.25, max(g2_x, x_g2_end) + 0.25, y_g2_end, 0.5)
    x_gate2_end, y_gate2_end = centre(rb2.bottom)
    draw.via(M1, M3, x_gate2_end, y_gate2_end, 0.5, 0.5)
    x_bridge = snap(ring_rb2[2] - 0.8)
    draw.rect(M1, x_bridge - 0.5, ring_rb2[3] - 0.29, x_bridge + 0.5, ring_b[1] + 0.29)

    # bias channel
    # The channel keeps 2 um from the MIMs, because met3 must clear a bottom plate by 1.34 um.
    tracks = Tracks(draw, ["gate2", "gate1", "vc", "rep", "vcs", "pgate", "pdrain", "ibias", "nref", "ndrain",
                           "en", "en_b", "range_b"],
                    min(ring_rb1[1] - 1.2, ring_rb2[1] - 1.2, ring_b[1] - 1.2,
                        min(cell.bbox[1] for cell in cc) - 2.0))
    tracks.land("gate1", x_gate1_end, y_gate1_end)
    tracks.land("gate2", x_gate2_end, y_gate2_end)
    tracks.land("gate1", a["gap_left"], strap_y(a["c_high"]))
    tracks.land("gate2", b["gap_left"], strap_y(b["c_high"]))
    tracks.land("vc", a["outer_left"], cascode_middle["a"])
    tracks.land("vc", b["outer_right"], cascode_middle["b"])

    # wire the VC replica beside the M2 diode
    # The replica's drain column runs between the diode and the replica, and the cascode diode's
    # source column over the replica's source.
    replica, vc_diode = b["middles"][1], b["units"][1]
    x_rep = snap((b["centres"][0] + b["centres"][1]) / 2)
    rep_strap = strap(draw, replica, terminals(replica)[0], *band(replica, "top"), reach=[x_rep])
    draw.via(M2, M3, x_rep, strap_y(rep_strap), WIRE, rep_strap[3] - rep_strap[1])
    tracks.land("rep", x_rep, strap_y(rep_strap))
    vc_drain, vc_source = terminals(vc_diode)
    join_stripe_to_bar(draw, vc_diode.stripes[vc_drain[0]], b["cascode_top"], vc_diode.gate_top[0])
    vcs_strap = strap(draw, vc_diode, vc_source, *band(vc_diode, "bottom"))
    x_vcs = stripe_centre(vc_diode.stripes[vc_source[0]])
    draw.via(M2, M3, x_vcs, strap_y(vcs_strap), WIRE, vcs_strap[3] - vcs_strap[1])
    tracks.land("vcs", x_vcs, strap_y(vcs_strap))

    # place the reference pair below the channel
    bias_top = tracks.bottom - 1.0 - 0.29 - MARGIN
    reference = draw_array(top, draw, cells["reference"], ring_a[0] + 0.29 + MARGIN + 0.85, bias_top - 0.3,
                           REFERENCE_ROWS, REFERENCE_ROW_ORDER, "VSS")
    for net in ("nref", "ndrain"):
        for x_column in array_columns(draw, reference, net, range(len(reference["stripes"][net]))):
            tracks.land(net, x_column, strap_y(reference["bands"][-1][net]))
    ibias_bar = reference["top_bar"]
    x_ibias = stripe_centre(reference["rows"][0].stripes[3])
    draw.via(M1, M3, x_ibias, strap_y(ibias_bar), 0.32, ibias_bar[3] - ibias_bar[1])
    tracks.land("ibias", x_ibias, strap_y(ibias_bar))
    for net in ("ibias", "en"):
        tracks.xs[net].append(x_edge + 0.25)

    # place the copy switch, boost switch, enable nfet and clamps beside it
    outlines, drops = draw_switches(top, draw, tracks, cells, BIAS_SWITCHES, reference["box"][2] + 2.4,
                                    reference["rows"][0].diff[3])
    ring_reference = group_ring(draw, [reference["box"]] + outlines, "p")
    side_reference = ring_sides(ring_reference)
    for x_column in array_columns(draw, reference, "VSS", (1, 3, 5)):
        draw.via(M1, M3, x_column, side_reference["bottom"], WIRE, 0.29)
        column(draw, x_column, side_reference["bottom"], strap_y(reference["bands"][0]["VSS"]))
    for x_drop, y_strap, source_strap in drops:
        drop(draw, x_drop, y_strap, source_strap, side_reference["top"])

    # place the bias resistors in a row, top ends up
    # Each bottom end is brought up through the gap to its right, so no column passes a pad.
    resistors = [("rdrain_n", "ibias", "nref"), ("rdrain_p", "pgate", "pdrain"), ("rboost", "vcs", "rep")]
    x_resistor = ring_reference[2] + 1.5 + 0.29 + 0.8
    resistor_pitch = 1.27 + 1.3
    outlines = []
    for i, (name, upper_net, lower_net) in enumerate(resistors):
        (_, ry0), (_, ry1) = cells[name].bounding_box()
        resistor = Resistor(top, cells[name], x_resistor + i * resistor_pitch, bias_top - (ry1 - ry0))
        x_top, y_top = centre(resistor.top)
        draw.via(M1, M3, x_top, y_top, 0.5, 0.5)
        tracks.land(upper_net, x_top, y_top)
        x_lane = snap(resistor.bbox[2] + 0.65)
        y_low = centre(resistor.bottom)[1]
        draw.rect(M1, resistor.bottom[0], resistor.bottom[1], x_lane + 0.25, resistor.bottom[3])
        draw.via(M1, M3, x_lane, y_low, 0.5, 0.5)
        tracks.land(lower_net, x_lane, y_low)
        outlines += [resistor.bbox, (x_lane - 0.25, y_low - 0.25, x_lane + 0.25, y_low + 0.25)]
    ring_resistors = group_ring(draw, outlines, "p", margin=0.8)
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

    # place the pfet mirror, with the mirror's off switch and the enable pfet at its right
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
    outlines, drops = draw_switches(top, draw, tracks, cells, MIRROR_SWITCHES, mirror["box"][2] + 1.6,
                                    mirror["rows"][0].diff[3])
    ring_mirror = group_ring(draw, [mirror["box"]] + outlines, "n")
    side_mirror = ring_sides(ring_mirror)
    for x_drop, y_strap, source_strap in drops:
        drop(draw, x_drop, y_strap, source_strap, side_mirror["top"])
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
    bars = {id(device): gate_frame(draw, device) for device in (switch_n, switch_p, inverter_p)}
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
    x_inv_vdd = snap(stripe_centre(inverter_p.stripes[0]) - 0.85)
    inv_vdd = strap(draw, inverter_p, [0, 2], *band(inverter_p, "bottom", 0.4), reach=[x_inv_vdd])
    inv_out = strap(draw, inverter_p, [1], *band(inverter_p, "top", 0.4))
    x_out = stripe_centre(inverter_p.stripes[1])
    draw.via(M2, M3, x_out, strap_y(inv_out), WIRE, 0.4)
    column(draw, x_out, strap_y(inv_out), range_b_y)
    draw.via(M2, M3, x_out, range_b_y, WIRE, 0.43)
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
    n_top, n_bottom = gate_frame(draw, inverter_n)
    x_n_vss = snap(stripe_centre(inverter_n.stripes[0]) - 0.85)
    n_vss = strap(draw, inverter_n, [0, 2], *band(inverter_n, "bottom", 0.32), reach=[x_n_vss])
    n_out = strap(draw, inverter_n, [1], *band(inverter_n, "top", 0.32))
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
    drop(draw, x_n_vss, strap_y(n_vss), n_vss, side_inverter["bottom"])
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
    draw.vwire(M4, x_bleed_vdd, y_bleed_vdd, rail_y, 0.8)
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
    draw.label(M2, "IBIAS", x_edge + 0.3, tracks.y["ibias"])
    draw.label(M2, "EN", x_edge + 0.3, tracks.y["en"])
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
    library, top = build()
    write_gds(library, "lna_core")
    (x0, y0), (x1, y1) = top.bounding_box()
    render(top, ROOT / "doc" / "layout.png")
    print("lna_core: wrote doc/layout.png")
    print(f"lna_core: area {x1 - x0:.1f} um x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
