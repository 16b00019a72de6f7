"""Device figures for sizing"""

import csv
import math
from pathlib import Path

import numpy as np

from sizing_kit import SizingError, gate_contact, header, poly_sheet, printed_values, run_ngspice

DIODE_AMPS = 100e-6
DIFFUSION_UM = 0.29
# The kit's Magic generator draws one poly contact on each finger, at alternate ends, and
# layout/lna_core.py stops if M1's cells hold another count
GATE_CONTACTS = 1
QUANTITIES = ("gm", "gmbs", "gds", "id", "vds", "vgs", "vdsat", "vth", "cgg", "cgd", "capbd", "capbs")


def load_tables(folder):
    tables = {}
    for device in ("nfet_01v8", "nfet_01v8_lvt"):
        path = Path(folder) / f"{device}.csv"
        if not path.exists():
            raise SizingError(f"{path} is missing: run 'make tables' first")
        with path.open() as handle:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
        if not rows:
            raise SizingError(f"{path} holds no rows")
        tables[device] = rows
    return tables


def at_length(rows, length):
    found = [row for row in rows if abs(row["l_um"] - length) < 1e-6]
    if not found:
        raise SizingError(f"the tables have no rows at L = {length} um")
    return found


def lookup(rows, length, key, value, wanted):
    """Interpolate column wanted where column key equals value, on the moderate-to-strong inversion side."""
    points = [row for row in at_length(rows, length) if 2 < row["gm_id"] < 25 and row["vov"] > -0.1]
    points.sort(key=lambda row: row[key])
    xs = np.array([row[key] for row in points])
    ys = np.array([row[wanted] for row in points])
    if not xs[0] <= value <= xs[-1]:
        raise SizingError(f"{key} = {value:.4g} lies outside the table ({xs[0]:.4g} to {xs[-1]:.4g}) at L = {length}")
    return float(np.interp(value, xs, ys))


def overlap_per_um(rows, length):
    """Gate-drain overlap capacitance per width in saturation (F/um)."""
    points = [row["cgd_per_w"] for row in at_length(rows, length) if 0.05 < row["vov"] < 0.3]
    return float(np.median(points))


def junction(width, fingers):
    """Drain and source areas (um2) and perimeters (um) of a multi-finger device, drain strips inside."""
    drains = fingers // 2 + (fingers % 2)
    sources = fingers // 2 + 1
    return {"ad": drains * width * DIFFUSION_UM, "as": sources * width * DIFFUSION_UM,
            "pd": drains * 2 * (width + DIFFUSION_UM), "ps": sources * 2 * (width + DIFFUSION_UM)}


def instance_text(name, drain, gate, source, body, device, width, length, fingers):
    areas = junction(width, fingers)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width * fingers:.4f} l={length} "
            f"nf={fingers} ad={areas['ad']:.4f} as={areas['as']:.4f} pd={areas['pd']:.4f} ps={areas['ps']:.4f}")


def gate_resistance(width, length, fingers, ends=2, sheet=None, contact=None):
    """Effective series resistance (ohm) of a multi-finger poly gate with its contacts. A finger of width W
    and length L holds W/L squares spread along the channel, which count as a third of them when
    contacted at one end and a twelfth when contacted at both. The gate contacts, GATE_CONTACTS a
    finger, add in parallel: R = Rsheet * W / (L * nf * (3 or 12)) + Rcontact / (GATE_CONTACTS * nf)."""
    if ends not in (1, 2):
        raise SizingError(f"a gate finger is contacted at one or both ends, not {ends}")
    sheet = poly_sheet() if sheet is None else sheet
    contact = gate_contact() if contact is None else contact
    return sheet * width / (length * fingers * (3 if ends == 1 else 12)) + contact / (GATE_CONTACTS * fingers)


def choose_m1(tables, device, length, gm_id, fingers, diode_fingers=1):
    """Finger width for the wanted gm/ID with the mirror diode's current shared by its fingers,
    and what the tables give for it."""
    finger_amps = DIODE_AMPS / diode_fingers
    rows = tables[device]
    density = lookup(rows, length, "gm_id", gm_id, "id_per_w")
    width = round(finger_amps / density * 20) / 20
    density = finger_amps / width
    result = {"device": device, "l": length, "wf": width, "nf": fingers, "w": width * fingers,
              "diode_nf": diode_fingers, "finger_amps": finger_amps, "id": finger_amps * fingers}
    for name in ("gm_id", "ft_hz", "gmb_gm", "gm_gds", "cgg_per_w", "cgd_per_w", "vgs", "vdsat"):
        result[name] = lookup(rows, length, "id_per_w", density, name)
    result["gm"] = result["gm_id"] * result["id"]
    result["overlap_per_um"] = overlap_per_um(rows, length)
    return result


def m1_deck(item, m1):
    lines = [f"* M1 bias at {item.name}", header(item).rstrip(),
             f"vsupply vdd 0 {item.vdd}", f"ibias vdd gd {DIODE_AMPS}",
             instance_text("xdiode", "gd", "gd", "0", "0", m1["device"], m1["wf"], m1["l"], m1["diode_nf"]),
             "rb1 gd g1 10k", "ed1 d1 0 gd 0 1",
             instance_text("xm1", "d1", "g1", "0", "0", m1["device"], m1["wf"], m1["l"], m1["nf"]),
             ".control", "op"]
    lines += [f"print @m.xm1.msky130_fd_pr__{m1['device']}[{quantity}]" for quantity in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def m1_operating_point(item, m1, folder):
    log = run_ngspice(Path(folder) / item.name, "m1_op", m1_deck(item, m1))
    values = printed_values(log)
    figures = {}
    for quantity in QUANTITIES:
        key = f"@m.xm1.msky130_fd_pr__{m1['device']}[{quantity}]"
        if key not in values:
            raise SizingError(f"M1 operating point at {item.name}: {key} not printed")
        figures[quantity] = values[key]
    return with_overlaps(figures, m1["w"], m1["overlap_per_um"])


def with_overlaps(figures, width_um, overlap_per_um):
    """Gate capacitances with the overlaps that the reported cgg and cgd leave out."""
    overlap = overlap_per_um * width_um
    figures = dict(figures)
    figures["cgd_total"] = figures["cgd"] + overlap
    figures["cgs_total"] = figures["cgg"] - figures["cgd"] + overlap
    figures["cgg_total"] = figures["cgg"] + 2 * overlap
    return figures


def transit_frequency(figures):
    return figures["gm"] / (2 * math.pi * figures["cgg_total"])
