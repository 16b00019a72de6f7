#!/usr/bin/env python3
"""Datasheet"""

import argparse
import csv
import fnmatch
import hashlib
import io
import itertools
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daula.measure import noise_figure_db, noise_temperature, rollett, single_to_differential  # noqa: E402
from daula.output import OutputError, read_wrdata  # noqa: E402

CONFIGS = {"lna": "signoff/lna.toml", "lna_core": "signoff/lna_core.toml"}
SWEEP_CONFIG = "datasheet/lna.toml"
SWEEP_BENCHES = ("ac_sweep", "noise_sweep", "sp_sweep")
SWEEP_INPUTS = ("datasheet/*.toml", "benches/datasheet/*.sp", "netlist/*.spice", "signoff/*.toml",
                "build/layout/lna_core.gds")
RANGES = ("r0", "r1")
BANDS = {"l2": (1207.14e6, 1227.6e6), "l1": (1561.098e6, 1602e6), "l5": (1166.22e6, 1186.68e6)}
SOURCE_RESISTANCE = 50.0
IBIAS_UA = 100
IBIAS_RANGE_UA = (80, 120)
LOAD_FF = 150
CORE_CELL = "lna_core"

MODEL_FIGURES = (
    "iip3_l2_dbm", "iip3_l1_dbm", "iip3_l2_r0_dbm", "iip3_l1_r0_dbm",
    "p1db_l2_dbm", "p1db_l1_dbm", "p1db_l2_r0_dbm", "p1db_l1_r0_dbm",
    "gain_l2_r0_db", "gain_l1_r0_db", "gain_l2_r1_db", "gain_l1_r1_db", "gain_error_db",
    "nf_l2_db", "nf_l1_db",
    "amp_imbalance_l2_r0_db", "amp_imbalance_l1_r0_db", "amp_imbalance_l2_r1_db", "amp_imbalance_l1_r1_db",
    "phase_error_l2_r0_deg", "phase_error_l1_r0_deg", "phase_error_l2_r1_deg", "phase_error_l1_r1_deg",
    "iip3_l5_dbm", "iip3_l5_r0_dbm", "p1db_l5_dbm", "p1db_l5_r0_dbm", "gain_l5_r0_db", "gain_l5_r1_db",
    "gain_error_l5_db", "nf_l5_db", "amp_imbalance_l5_r0_db", "amp_imbalance_l5_r1_db", "phase_error_l5_r0_deg",
    "phase_error_l5_r1_deg",
)
MODEL_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

MODEL = "model"
SCHEMATIC = "schematic"
EXTRACTED = "extracted layout"
EXTRACTED_CORE = "extracted core, SPICE match"
LAYOUT = "layout"

# The sign-off names lna's rows 'schematic' while lna_match has no layout, although lna_core is
# simulated from its extraction there. Bias rows call lna_bias from the deck, which it names 'configured'.
SOURCES = {("lna", "schematic"): EXTRACTED_CORE, ("lna", "configured"): SCHEMATIC,
           ("lna_core", "layout"): EXTRACTED}
RUN_SOURCES = {"lna": EXTRACTED_CORE, "lna_core": EXTRACTED}

PINS = (
    ("RFIN", "in", "antenna, 50 ohm, through the board coil L1 to the pad. DC-free: keep it within VSS - 0.3 V and "
                   "VDD + 0.3 V, and block an active antenna's feed on the board"),
    ("OUTP", "out", "differential output, positive side, to the mixer"),
    ("OUTN", "out", "differential output, negative side, to the mixer"),
    ("RANGE", "in", "CMOS level, 0 selects high gain, 1 selects high linearity"),
    ("EN", "in", "CMOS level, 1 turns the amplifier on, 0 turns it off"),
    ("IBIAS", "in", f"reference current of {IBIAS_UA} uA, sunk by the IP"),
    ("VDD", "supply", "1.8 V"),
    ("VSS", "supply", "ground"),
)

UNIT_NAMES = {"db": "dB", "deg": "degrees"}
PENDING_STATUS = {"crossing-*": "unmet at a crossing"}


class DatasheetError(Exception):
    """An input is missing, garbled or disagrees with another."""


def progress(text):
    print(f"datasheet: {text}", flush=True)


@dataclass
class Figure:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Row:
    run: str
    name: str
    about: str
    limit: str
    unit: str
    stretch: bool
    source: str
    worst: Figure | None
    status: str
    figures: list


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def load_config(path):
    """A sign-off configuration with its included files merged in."""
    with (ROOT / path).open("rb") as handle:
        data = tomllib.load(handle)
    includes = data.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def read_values(path):
    """Figures of a sign-off's values.csv by row. Lines starting with # are comments."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make signoff")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is {reader.fieldnames}, not row,where,value,unit,netlist")
    figures = {}
    for index, record in enumerate(reader, 1):
        if None in record or None in record.values():
            raise DatasheetError(f"{path}, data row {index}: wrong number of fields")
        value = number(record["value"], f"{path}, data row {index}")
        figures.setdefault(record["row"], []).append(Figure(record["where"], value, record["unit"],
                                                            record["netlist"]))
    return figures


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make signoff")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        inputs = report["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    return {item["name"]: item for item in items}, inputs


def check_inputs(run, inputs):
    """The sweeps simulate the netlists and layout that are here now, so they must be the run's."""
    for name, digest in inputs.items():
        path = Path(os.path.normpath(name))
        if path.parts[0] != "netlist" and path.parts[:2] != ("build", "layout"):
            continue
        current = ROOT / path
        if not current.is_file() or hashlib.sha256(current.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"the sign-off run of {run} was made on another {path} than the one here; "
                                 "run make signoff again")


def read_model(folder, corners):
    """Model figures at each corner from the model bench's command.log files."""
    missing = [corner for corner in corners if not (folder / corner / "command.log").is_file()]
    if missing:
        raise DatasheetError(f"the model figures are missing: no command.log of the model bench in {folder} "
                             f"at {', '.join(missing)}; the model and its bench are not built yet")
    figures = {}
    for corner in corners:
        path = folder / corner / "command.log"
        values = {}
        for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            found = MODEL_LINE.match(line)
            if not found or found[1] not in MODEL_FIGURES:
                continue
            if found[1] in values:
                raise DatasheetError(f"{path}, line {index}: {found[1]} is printed twice")
            values[found[1]] = number(found[2], f"{path}, line {index}")
        absent = [name for name in MODEL_FIGURES if name not in values]
        if absent:
            raise DatasheetError(f"the model figures are missing: {path} has no {', '.join(absent)}")
        figures[corner] = values
    progress(f"model figures: {len(MODEL_FIGURES)} names at {', '.join(corners)}")
    return figures


def read_pending(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return " and ".join(parts)


def margin(spec, value):
    """Distance inside the limits; negative when outside."""
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def expected_places(spec, corners):
    if "samples" in spec:
        return None
    places = set(spec.get("corners", corners))

    # name each combination of the row's parameters as the sign-off does ("ss_hot ibias_ua=80"), by name
    at = dict(sorted(spec.get("at", {}).items()))
    values = [value if isinstance(value, list) else [value] for value in at.values()]
    settings = [" ".join(f"{name}={value}" for name, value in zip(at, combination))
                for combination in itertools.product(*values)]
    return {f"{place} {setting}".strip() for place in places for setting in settings}


def build_rows(run, config, values, report, model):
    """One row for each [[spec]] of a configuration, with its worst figure and source."""
    corners = [corner["name"] for corner in config["corner"]]
    specs = {spec["name"]: spec for spec in config.get("spec", [])}
    unknown = sorted(set(values) - set(specs))
    if unknown:
        raise DatasheetError(f"{run}: values.csv holds rows that the configuration lacks: {', '.join(unknown)}")

    rows = []
    for name, spec in specs.items():
        figures = values.get(name, [])
        is_model = spec["figure"].startswith("model.")
        if is_model and figures:
            check_model_row(run, name, spec, figures, model)
        if is_model and not figures:
            raise DatasheetError(f"{run}: row {name} has no figure in values.csv although the model bench "
                                 "wrote its figures")

        # pick the worst place
        places = expected_places(spec, corners)
        if figures and places is not None and {figure.where for figure in figures} != places:
            raise DatasheetError(f"{run}: row {name} has figures at "
                                 f"{', '.join(figure.where for figure in figures)}, not at {', '.join(sorted(places))}")
        worst = min(figures, key=lambda figure: margin(spec, figure.value)) if figures else None

        # label the source
        if is_model:
            source = MODEL
        elif worst is None:
            source = RUN_SOURCES[run]
        else:
            netlists = {figure.netlist for figure in figures}
            if len(netlists) != 1 or (run, next(iter(netlists))) not in SOURCES:
                raise DatasheetError(f"{run}: row {name} has netlists {', '.join(sorted(netlists))}, "
                                     "which have no source label")
            source = SOURCES[(run, next(iter(netlists)))]

        # judge it, and hold the sign-off's own verdict against it
        if worst is None:
            status = "not measured"
        else:
            status = "met" if margin(spec, worst.value) >= 0 else "missed"
        item = report.get(name)
        if item and worst is not None and (item["status"] == "pass") != (status == "met"):
            raise DatasheetError(f"{run}: row {name} is {status} here but '{item['status']}' in the sign-off report")

        about = spec.get("about") or next((other["about"] for other in specs.values()
                                           if other["figure"] == spec["figure"] and "about" in other), name)
        rows.append(Row(run, name, about, limit_text(spec), spec.get("unit", ""),
                        bool(spec.get("stretch")), source, worst, status, figures))
    return rows


def check_unmeasured(rows, pending):
    """A row without figures is printed only when the pending list gives its reason."""
    keys = [key for key, _ in pending]
    for row in rows:
        if row.worst is None and not any(fnmatch.fnmatch(f"{row.run}:spec:{row.name}", key) for key in keys):
            raise DatasheetError(f"{row.run}: row {row.name} has no figure and is not on the pending list")


def check_model_row(run, name, spec, figures, model):
    figure_name = spec["figure"].removeprefix("model.")
    for figure in figures:
        logged = model.get(figure.where, {}).get(figure_name)
        if logged is None or not math.isclose(logged, figure.value, rel_tol=1e-4, abs_tol=1e-6):
            raise DatasheetError(f"{run}: row {name} is {figure.value:g} at {figure.where} in values.csv, "
                                 f"but the model bench printed {logged}")


def run_date(path):
    return datetime.fromtimestamp(path.stat().st_mtime, tz=timezone.utc).date().isoformat()


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    return f"{head} with local changes" if changes else head


def core_area(path):
    import gdstk

    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make layout")
    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.cells if cell.name == CORE_CELL]
    if not cells:
        raise DatasheetError(f"{path} has no cell {CORE_CELL}")
    box = cells[0].bounding_box()
    if box is None:
        raise DatasheetError(f"{path}: cell {CORE_CELL} is empty")
    scale = library.unit / 1e-6
    (left, bottom), (right, top) = box
    return (right - left) * scale, (top - bottom) * scale


# Sweeps

def sweep_files(folder, corners):
    names = {"ac_sweep": "ac_sweep_{}.txt", "noise_sweep": "noise_sweep_{}.txt", "sp_sweep": "sp_sweep_{}.txt"}
    return [folder / "spec" / bench / corner / names[bench].format(level)
            for bench in SWEEP_BENCHES for corner in corners for level in RANGES]


def run_sweeps(folder, corners, jobs):
    """Simulate the sweeps unless every output is there and newer than every input."""
    outputs = sweep_files(folder, corners)
    inputs = [path for pattern in SWEEP_INPUTS for path in ROOT.glob(pattern)]
    newest = max(path.stat().st_mtime for path in inputs)
    if all(path.is_file() for path in outputs) and min(path.stat().st_mtime for path in outputs) > newest:
        progress(f"sweeps in {folder} are up to date")
        return

    command = ["signoff", "sim", SWEEP_CONFIG, *SWEEP_BENCHES, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(folder)]
    progress(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        progress(f"  {line}")
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise DatasheetError(f"signoff sim exited {done.returncode}:\n{tail}")
    absent = [str(path) for path in outputs if not path.is_file()]
    if absent:
        raise DatasheetError(f"signoff sim wrote no {', '.join(absent)}")


def read_curves(folder, corners):
    curves = {}
    for corner in corners:
        for level in RANGES:
            ac = read_wrdata(folder / "spec/ac_sweep" / corner / f"ac_sweep_{level}.txt", complex_values=True)
            noise = read_wrdata(folder / "spec/noise_sweep" / corner / f"noise_sweep_{level}.txt")
            sp = read_wrdata(folder / "spec/sp_sweep" / corner / f"sp_sweep_{level}.txt", complex_values=True)

            # take gain over the available voltage and S11 from the ac sweep
            frequency = ac["frequency"].real
            source = ac["v(src)"]
            gain_db = 20 * np.log10(np.abs(ac["v(outp)"] - ac["v(outn)"]) / (np.abs(source) / 2))
            s11_db = 20 * np.log10(np.abs(2 * ac["v(rfin)"] / source - 1))

            # take NF once the source resistor is seen at 290 K
            temperature = noise_temperature(noise["onoise_rsrc"], noise["onoise_spectrum"],
                                            noise["inoise_spectrum"], SOURCE_RESISTANCE)
            if np.max(np.abs(temperature - 290.0)) > 1.0:
                raise DatasheetError(f"noise sweep at {corner}, {level}: source resistor is not at 290 K")
            nf_db = noise_figure_db(noise["inoise_spectrum"], SOURCE_RESISTANCE)

            # reduce the three ports to Rollett's K
            sp_frequency = sp["frequency"].real
            s = np.empty((len(sp_frequency), 3, 3), dtype=complex)
            for row in range(3):
                for col in range(3):
                    s[:, row, col] = sp[f"S_{row + 1}_{col + 1}"]
            k, _ = rollett(single_to_differential(sp_frequency, s))

            curves[(corner, level)] = {"frequency": frequency, "gain_db": gain_db, "s11_db": s11_db,
                                       "noise_frequency": noise["frequency"], "nf_db": nf_db,
                                       "sp_frequency": sp_frequency, "k": k}
    return curves


def band_worst(frequency, values, band, pick):
    low, high = BANDS[band]
    inside = values[(frequency >= low) & (frequency <= high)]
    return pick(inside)


# Plots

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
STYLES = {"r0": "-", "r1": "--"}


def shade_bands(axis):
    for low, high in BANDS.values():
        axis.axvspan(low / 1e9, high / 1e9, color="0.9", zorder=0)


def plot_lines(axis, curves, corners, x, y, scale=1e-9):
    for corner in corners:
        for level in RANGES:
            curve = curves[(corner, level)]
            axis.plot(curve[x] * scale, curve[y], STYLES[level], color=COLOURS.get(corner, "tab:gray"),
                      linewidth=1.2, label=f"{corner}, RANGE={level[1]}")


def plot_all(curves, corners, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    paths = {}
    note = "extracted lna_core with the SPICE lna_match"

    # draw gain and NF
    figure, (gain_axis, nf_axis) = plt.subplots(2, 1, figsize=(7, 6.5), sharex=True)
    shade_bands(gain_axis)
    shade_bands(nf_axis)
    plot_lines(gain_axis, curves, corners, "frequency", "gain_db")
    plot_lines(nf_axis, curves, corners, "noise_frequency", "nf_db")
    gain_axis.set_ylabel("differential gain (dB)")
    nf_axis.set_ylabel("NF (dB)")
    nf_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_title(f"Gain and NF, {note}", fontsize=10)
    nf_axis.legend(fontsize=7, ncol=2, loc="upper left")
    for axis in (gain_axis, nf_axis):
        axis.grid(alpha=0.3)
    paths["gain_nf"] = save(figure, folder / "gain_nf.png")

    # draw S11
    figure, axis = plt.subplots(figsize=(7, 4))
    shade_bands(axis)
    plot_lines(axis, curves, corners, "frequency", "s11_db")
    axis.axhline(-8, color="tab:orange", linewidth=1, label="limit")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title(f"Input reflection, {note}", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    paths["s11"] = save(figure, folder / "s11.png")

    # draw Rollett's K
    figure, axis = plt.subplots(figsize=(7, 4))
    plot_lines(axis, curves, corners, "sp_frequency", "k")
    axis.axhline(1, color="tab:orange", linewidth=1, label="K = 1")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett's K")
    axis.set_title(f"Rollett's K, {note}", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3, which="both")
    paths["k"] = save(figure, folder / "rollett_k.png")
    return paths


def save(figure, path):
    import matplotlib.pyplot as plt
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)

    # Keep a 64-colour palette, which holds each committed plot to a few tens of kB without blurring the lines.
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    progress(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return path


# Document

def show(value, unit=""):
    text = f"{value:.2f}" if abs(value) >= 0.1 or value == 0 else f"{value:.2g}"
    return f"{text} {unit}".rstrip()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def diagram():
    found = re.search(r"^```\n(.*?)^```", (ROOT / "README.md").read_text(), re.S | re.M)
    if not found or "RFIN" not in found[1]:
        raise DatasheetError("README.md has no block diagram")
    return found[1].rstrip("\n")


def check_pins():
    found = re.search(r"^\.subckt lna (.*)$", (ROOT / "netlist/lna.spice").read_text(), re.M | re.I)
    ports = found[1].split() if found else []
    if [port.upper() for port in ports] != [pin for pin, _, _ in PINS]:
        raise DatasheetError(f"the pin table does not match the ports of lna: {' '.join(ports)}")


def by_corner(rows, name):
    row = next((row for row in rows if row.name == name), None)
    if row is None:
        raise DatasheetError(f"the sign-off has no row {name}")
    return {figure.where: figure.value for figure in row.figures}


def corner_table(corners, entries):
    """Rows of (label, source, values by corner); a value must exist at every corner."""
    lines = []
    for label, source, values in entries:
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise DatasheetError(f"{label} has no figure at {', '.join(missing)}")
        lines.append([label, source] + [show(values[corner]) for corner in corners])
    return table(["figure", "source"] + corners, lines)


def pending_rows(pending, rows):
    lines = []
    for key, reason in pending:
        found = re.match(r"^([\w*-]+):spec:(.+)$", key)
        if found:
            matched = [row for row in rows if fnmatch.fnmatch(row.run, found[1]) and fnmatch.fnmatch(row.name, found[2])]
            if not matched:
                raise DatasheetError(f"pending row {key} names no row of the sign-off")
            states = []
            for row in matched:
                if row.worst is None:
                    states.append("not built")
                elif row.status == "missed":
                    states.append(f"unmet, {show(row.worst.value, row.unit)} at {row.worst.where}")
                else:
                    states.append(f"met in this run, {show(row.worst.value, row.unit)} at {row.worst.where}")
            lines.append([f"row {', '.join(row.name for row in matched)}", "; ".join(states), reason])
        else:
            status = next((text for pattern, text in PENDING_STATUS.items() if fnmatch.fnmatch(key, pattern)),
                          "not built")
            lines.append([key, status, reason])
    return table(["item", "status", "reason"], lines)


def corner_conditions(config):
    lines = []
    for corner in config["corner"]:
        passives = "typical" if "res" not in corner else f"{corner['res']} resistors, {corner['cap']} capacitors"
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives])
    return table(["corner", "devices", "supply", "temperature", "passives"], lines)


def document(context):
    config, rows, model, corners = context["config"], context["rows"], context["model"], context["corners"]
    run_name, sweep_name = context["run_name"], context["sweep_name"]
    width, height = context["area"]
    plots = context["plots"]
    k_value, k_corner, k_level = context["k_least"]
    supplies = [corner["vdd"] for corner in config["corner"]]
    temperatures = [corner["temp"] for corner in config["corner"]]
    nominal = next(corner for corner in config["corner"] if corner["name"] == "tt")
    step_low = min(by_corner(rows, "range_step_min").values())
    step_high = max(by_corner(rows, "range_step_max").values())
    balance = next(row for row in rows if row.name == "balance")
    samples = next(spec for spec in config["spec"] if spec["name"] == "balance")["samples"]

    lines = ["<!-- Generated by scripts/datasheet.py (make datasheet): do not edit by hand. -->", "",
             "# Daula concurrent GNSS LNA", "",
             "Daula is a concurrent GNSS low-noise amplifier for SKY130 (1.8 V devices). You feed it "
             "from one 50 ohm antenna, and it drives your mixer differentially, amplifying the L5/E5a band "
             "(1166.22 to 1186.68 MHz), the L2 band (1207.14 to 1227.6 MHz) and the L1 band (1561.098 to "
             "1602 MHz) at the same time. The RANGE pin "
             f"trades {step_low:.1f} to {step_high:.1f} dB of gain for linearity when a jammer is near.", "",
             "A dual-resonance network matches the lower passband (L5 and L2) and L1 at once. Its series coil L1 "
             "is the one part on the board, between the antenna and the RFIN pad, and the value that you must "
             "fit is the l1 of netlist/sizes.spice (Q of 15 assumed). The pad carries one protection diode to "
             "each rail and a resistor to VSS that holds the pin at 0 V. One inductively degenerated cascode "
             "half gives OUTN, and a second cascoded half, driven from the first half's drain through Cc, gives "
             "OUTP, so the circuit works as an active balun without a transformer. The on-chip coils (L2, Ls) "
             "are lumped models with Q = 15, and they and the match capacitors stay outside the drawn core, "
             "which holds both halves, Cc, the loads, the range switches and the bias.", "",
             "```", diagram(), "```", "",
             "## Pins", ""]
    lines += table(["pin", "direction", "use"], PINS)
    lines += ["", "## Operating conditions", "",
              "The block is specified under these conditions, and the figures below are simulated at the four "
              "corners that follow.", ""]
    lines += table(["condition", "value"], [
        ["supply", f"{min(supplies):g} to {max(supplies):g} V ({nominal['vdd']:g} V nominal)"],
        ["temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        # the two failing cases were run at 80 uA, so that current is written as run, not from the range
        ["IBIAS", f"{IBIAS_UA} uA into the pin. The rows that name IBIAS are simulated at {IBIAS_RANGE_UA[0]} and "
                   f"{IBIAS_RANGE_UA[1]} uA at the four corners only. At 80 uA the L1 noise figure "
                   "fails the 5 dB limit with ff devices at 1.62 V and 105 C, and the amplitude balance without "
                   "mismatch fails 0.5 dB at 1.98 V and 105 C."],
        ["source", f"{SOURCE_RESISTANCE:g} ohm"],
        ["load", f"{LOAD_FF} fF on each output"],
    ])
    lines += ["", "Each corner pairs the passives with the devices for its rows' worst case, so both capacitor "
              "extremes are covered.", ""]
    lines += corner_conditions(config)

    # state the sources once
    lines += ["", "## Where the figures come from", "",
              f"The tables come from the {run_name}. This datasheet was generated at commit "
              f"{context['revision']}, and the run's netlists and layout are checked to be the ones in that tree. "
              "In the run of the LNA, lna_core is simulated as its "
              "extracted layout (Magic, capacitance to substrate and between nets) and lna_match as its SPICE "
              "netlist, because the match holds the coils and is never drawn. The sign-off itself calls those "
              "rows \"met on the schematic\" because lna_match has no layout, and this datasheet labels them "
              f"\"{EXTRACTED_CORE}\". The bias copy row simulates lna_bias alone from its schematic "
              f"(\"{SCHEMATIC}\"). The row of lna_core's own run drives the extracted core directly "
              f"(\"{EXTRACTED}\"). Figures of the Python model of gain, noise and IIP3 come from the model bench "
              f"of the same run (\"{MODEL}\"). Gain is the differential output over the available source "
              "voltage.", ""]

    # list every row
    lines += ["## Results", "",
              "Each row gives its worst figure over the corners that it is judged at, and the corner where "
              "it occurs.", ""]
    lines += table(["row", "condition", "limit", "worst", "corner", "status", "source", "run"],
                   [[row.name, row.about, row.limit, show(row.worst.value, row.unit) if row.worst else "not measured",
                     row.worst.where if row.worst else "none", row.status, row.source, row.run]
                    for row in rows if not row.stretch])
    if balance.worst:
        lines += ["", f"At {balance.worst.where.split(',')[0]}, {round(balance.worst.value * samples)} of {samples} "
                  "mismatch seeds keep their outputs within 1.5 dB and 180 +- 10 degrees."]
    lines += ["", "The stretch rows below are printed and gate nothing.", ""]
    lines += table(["row", "condition", "limit", "figure", "corner", "status", "source"],
                   [[row.name, row.about, row.limit, show(row.worst.value, row.unit) if row.worst else "not measured",
                     row.worst.where if row.worst else "none", row.status, row.source]
                    for row in rows if row.stretch])

    # show the curves
    caption = f"{sweep_name}, {EXTRACTED_CORE}"
    lines += ["", "## Gain, noise and match", "",
              f"The curves come from the {sweep_name}, simulated with `signoff sim {SWEEP_CONFIG}` on the "
              f"netlists of the sign-off run (\"{EXTRACTED_CORE}\"). Solid lines are RANGE=0, dashed lines "
              "RANGE=1, and the grey bands are L5, L2 and L1. The NF rows bind RANGE=0 only.", "",
              f"![Gain and NF against frequency]({plots['gain_nf']})", "",
              f"*Differential gain and NF, {caption}.*", "",
              f"![S11 against frequency]({plots['s11']})", "",
              f"*S11, {caption}.*", "",
              "Rollett's K of the two-port from RFIN to the differential output is swept from 0.1 to 6 GHz. "
              f"Its least value on the sweeps is {k_value:.1f} ({k_corner}, RANGE={k_level[1]}), and the "
              "|Delta| row above completes the stability test.", "",
              f"![Rollett's K against frequency]({plots['k']})", "",
              f"*Rollett's K, {caption}.*", ""]

    # show the range
    lines += ["## RANGE", "",
              "With RANGE at 1, each load's Rb is shorted by its pfet switch, and 2 kohm switched in under the "
              "cascode-gate replica lifts VC, which keeps M2's drain further from triode. You trade gain for a "
              "higher intercept. The table gives both ranges at each corner.", ""]
    entries = [
        ("gain step, least over both bands (dB)", EXTRACTED_CORE, by_corner(rows, "range_step_min")),
        ("gain step, most over both bands (dB)", EXTRACTED_CORE, by_corner(rows, "range_step_max")),
    ]
    for level, label in (("r0", "RANGE=0"), ("r1", "RANGE=1")):
        for band in BANDS:
            entries.append((f"gain {band.upper()}, {label} (dB)", MODEL,
                            {corner: model[corner][f"gain_{band}_{level}_db"] for corner in corners}))
    for level, label, suffix in (("r0", "RANGE=0", "_r0"), ("r1", "RANGE=1", "")):
        for band in BANDS:
            entries.append((f"IIP3 {band.upper()}, {label} (dBm)", MODEL,
                            {corner: model[corner][f"iip3_{band}{suffix}_dbm"] for corner in corners}))
    for band in BANDS:
        entries.append((f"two-tone IIP3 {band.upper()}, RANGE=1 (dBm)", EXTRACTED_CORE,
                        by_corner(rows, f"tone_iip3_{band}")))
    for level, label, suffix in (("r0", "RANGE=0", "_r0"), ("r1", "RANGE=1", "")):
        for band in BANDS:
            entries.append((f"P1dB {band.upper()}, {label} (dBm)", MODEL,
                            {corner: model[corner][f"p1db_{band}{suffix}_dbm"] for corner in corners}))
    lines += corner_table(corners, entries)

    # show the imbalances
    lines += ["", "## Output balance", "",
              "The block has no trim, so the amplitude imbalance and the phase error from 180 degrees below "
              "are what your mixer sees.", ""]
    entries = []
    for quantity, label, unit in (("amp_imbalance", "amplitude imbalance", "db"),
                                  ("phase_error", "phase error", "deg")):
        for level in RANGES:
            for band in BANDS:
                entries.append((f"{label} {band.upper()}, RANGE={level[1]} ({UNIT_NAMES[unit]})", MODEL,
                                {corner: model[corner][f"{quantity}_{band}_{level}_{unit}"]
                                 for corner in corners}))
    entries += [
        ("amplitude imbalance, worst over bands and ranges (dB)", EXTRACTED_CORE,
         by_corner(rows, "balance_amp_nominal")),
        ("phase error, worst over bands and ranges (degrees)", EXTRACTED_CORE,
         by_corner(rows, "balance_phase_nominal")),
    ]
    lines += corner_table(corners, entries)

    # compare the model with the transistors
    lines += ["", "## Model against the transistors", "",
              "The model takes its gain, noise and third-order coefficients from block simulations at each "
              "corner.", ""]
    entries = [("gain error at 1575.42 MHz, worse range (dB)", MODEL,
                {corner: model[corner]["gain_error_db"] for corner in corners})]
    for band in BANDS:
        entries.append((f"NF {band.upper()}, RANGE=0 (dB)", MODEL,
                        {corner: model[corner][f"nf_{band}_db"] for corner in corners}))
        entries.append((f"NF {band.upper()}, RANGE=0 (dB)", EXTRACTED_CORE, by_corner(rows, f"nf_{band}")))
    lines += corner_table(corners, entries)

    # give the area
    lines += ["", "## Layout", "",
              f"The drawn core (lna_core) measures {width:.1f} x {height:.1f} um ({width * height:,.0f} um2), "
              f"from the bounding box of its {LAYOUT}, the one that the sign-off run extracted. The coils and the "
              "match capacitors are not included, so you place them beside it.", "",
              f"![lna_core as drawn]({plots['layout']})", "",
              f"*lna_core as drawn by make layout ({LAYOUT}).*", ""]

    # list the open items
    lines += ["## Open items", "",
              "Every item of the project's pending list is given here with its reason.", ""]
    lines += pending_rows(context["pending"], rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff"),
                        help="folder that holds the sign-off runs lna and lna_core")
    parser.add_argument("--sweeps", help="folder of finished sweeps to read; without it they run in build/datasheet")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/lna_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc"))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    signoff = Path(arguments.signoff)

    try:
        # read the sign-off runs
        configs = {run: load_config(path) for run, path in CONFIGS.items()}
        corners = [corner["name"] for corner in configs["lna"]["corner"]]
        values, reports = {}, {}
        for run in CONFIGS:
            values[run] = read_values(signoff / run / "spec/values.csv")
            reports[run], inputs = read_report(signoff / run / "report.json")
            check_inputs(run, inputs)
            progress(f"{run}: {sum(len(figures) for figures in values[run].values())} figures "
                     f"in {len(values[run])} rows")
        model = read_model(signoff / "lna/spec/model", corners)
        rows = [row for run in CONFIGS for row in build_rows(run, configs[run], values[run], reports[run], model)]
        pending = read_pending(ROOT / "signoff/pending")
        check_unmeasured(rows, pending)
        check_pins()

        # name the runs
        revision = commit()
        dates = sorted({run_date(signoff / run / "spec/values.csv") for run in CONFIGS})
        run_name = f"sign-off run of {' and '.join(dates)}"
        progress(run_name)

        # measure the core
        width, height = core_area(Path(arguments.gds))
        progress(f"{CORE_CELL}: {width:.1f} x {height:.1f} um")

        # run and read the sweeps
        if arguments.sweeps:
            sweeps = Path(arguments.sweeps)
        else:
            sweeps = ROOT / "build/datasheet"
            run_sweeps(sweeps, corners, arguments.jobs)
        curves = read_curves(sweeps, corners)
        sweep_name = f"datasheet sweeps of {run_date(sweep_files(sweeps, corners)[0])}"
        for corner in corners:
            curve = curves[(corner, "r0")]
            sweep_gain = band_worst(curve["frequency"], curve["gain_db"], "l1", np.min)
            sweep_k = min(np.min(curves[(corner, level)]["k"]) for level in RANGES)
            progress(f"{corner}: L1 gain, RANGE=0, {sweep_gain:.2f} dB on the sweep and "
                     f"{by_corner(rows, 'gain_l1')[corner]:.2f} dB in the run, K {sweep_k:.2f} and "
                     f"{by_corner(rows, 'stability')[corner]:.2f}")

        # draw and write
        out = Path(arguments.out)
        plot_folder = Path(arguments.plots)
        plot_folder.mkdir(parents=True, exist_ok=True)
        plots = plot_all(curves, corners, plot_folder)
        plots["layout"] = ROOT / "doc/layout.png"
        if not plots["layout"].is_file():
            raise DatasheetError(f"{plots['layout']} is missing; run make layout")
        plots = {name: os.path.relpath(path, out.parent) for name, path in plots.items()}
        text = document({"config": configs["lna"], "rows": rows, "model": model, "corners": corners,
                         "run_name": run_name, "sweep_name": sweep_name, "revision": revision, "area": (width, height),
                         "plots": plots, "pending": pending,
                         "k_least": min((float(np.min(curves[(corner, level)]["k"])), corner, level)
                                        for corner in corners for level in RANGES)})
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        progress(f"wrote {out}")
    except (DatasheetError, OutputError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
