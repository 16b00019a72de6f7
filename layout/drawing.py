# Layout layers and drawing helpers

import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

sys.path.insert(0, str(ROOT / "scripts"))
from sizing_core import netlist_params  # noqa: E402


# Netlist sizes

def sizes(root=ROOT):
    """Every .param of root/netlist/*.spice that is given as a plain number, by lower-case name."""
    return netlist_params(Path(root))


# Layers

LI, M1, M2, M3, M4, M5 = 0, 1, 2, 3, 4, 5
METAL = {LI: (67, 20), M1: (68, 20), M2: (69, 20), M3: (70, 20), M4: (71, 20), M5: (72, 20)}
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
NWELL, DIFF, TAP, POLY, LICON, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 44)
NSDM, PSDM, CAPM = (93, 44), (94, 20), (89, 44)

# Via rules: cut layer, size, spacing, enclosure below, enclosure above
VIA = {
    LI: (MCON, 0.17, 0.19, 0.0, 0.06),
    M1: ((68, 44), 0.15, 0.17, 0.085, 0.085),
    M2: ((69, 44), 0.20, 0.20, 0.085, 0.065),
    M3: ((70, 44), 0.20, 0.20, 0.09, 0.065),
    M4: ((71, 44), 0.80, 0.80, 0.19, 0.31),
}
MIN_WIDTH = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3, M5: 1.6}
IMPLANT_ENCLOSURE = 0.125   # nsdm or psdm round diffusion and tap (nsd.5a, psd.5a)
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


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


def write_gds(library, name):
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{name}.gds"
    library.write_gds(str(path))
    print(f"{name}: wrote {path.relative_to(ROOT)}")
    return path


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
        return nx * ny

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
