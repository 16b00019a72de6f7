"""Kit access for sizing"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
MIM_MIN_UM = 2.0
MIM_MAX_UM = 30.0


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


CORNERS = (
    Corner("tt", "tt", 1.8, 27, "typ"),
    Corner("ss_cold", "ss", 1.62, -40, "high"),
    Corner("ss_hot", "ss", 1.62, 105, "low"),
    Corner("ff_cold", "ff", 1.98, -40, "high"),
)


def corner(name):
    return next(item for item in CORNERS if item.name == name)


def combined_folder():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not (folder / "sky130.lib.spice").exists():
        raise SizingError(f"kit library {folder / 'sky130.lib.spice'} not found (set PDK_ROOT)")
    return folder


def model_lines(item):
    """Model cards for a corner, with the passive corner swapped in as the signoff header does."""
    folder = combined_folder()
    text = (folder / "sky130.lib.spice").read_text()
    match = re.search(rf"^\.lib {item.process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SizingError(f"section {item.process} missing from sky130.lib.spice")
    lines = []
    for line in match[1].split("\n"):
        if line.startswith(".include "):
            path = line.split()[1].strip("\"'")
            if item.passives != "typ":
                path = path.replace("res_nom", f"res_{item.passives}").replace("cap_nom", f"cap_{item.passives}")
                path = path.replace("res_typical__cap_typical", f"res_{item.passives}__cap_{item.passives}")
            lines.append(f".include {folder / path}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(item):
    return "\n".join(model_lines(item) + [f".temp {item.temp}", f".param vdd={item.vdd}"]) + "\n"


def mim_parameters(passives):
    """Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 at a passive corner."""
    name = {"typ": "nom", "low": "low", "high": "high"}[passives]
    text = (combined_folder() / f"continuous/parameters_cap_{name}.spice").read_text()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param {key} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
        if not found:
            raise SizingError(f"{key} not found in parameters_cap_{name}.spice")
        values[key] = float(found[1]) + float(found[2])
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_value(width, length, passives="typ"):
    area, edge = mim_parameters(passives)
    return area * (width + edge) * (length + edge)


def mim_square(capacitance, count):
    """Side (um) of count equal square cells that add up to capacitance at the nominal corner."""
    area, edge = mim_parameters("typ")
    side = round((capacitance / count / area) ** 0.5 - edge, 2)
    if not MIM_MIN_UM <= side <= MIM_MAX_UM:
        raise SizingError(f"{capacitance * 1e12:.3f} pF in {count} cells needs a {side} um side, "
                          f"outside {MIM_MIN_UM} to {MIM_MAX_UM} um: change the cell count in lna_match.spice")
    return side


def run_ngspice(folder, name, body, timeout=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise SizingError("ngspice not found") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(Error|ERROR)\b.*(singular|Timestep too small|aborted)", log, re.M):
        raise SizingError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    return log


def run_corners(function, items):
    with ThreadPoolExecutor(max_workers=4) as pool:
        return dict(zip([item.name for item in items], pool.map(function, items)))


def printed_values(log):
    values = {}
    for line in log.split("\n"):
        found = re.match(r"\s*(@?[\w.\[\]@:]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if found:
            values[found[1].lower()] = float(found[2])
    return values
