"""Kit figures"""

import os
import re
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    """A kit file or figure is missing."""


def combined_folder():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not (folder / "sky130.lib.spice").exists():
        raise KitError(f"kit library {folder / 'sky130.lib.spice'} not found (set PDK_ROOT)")
    return folder


@lru_cache(maxsize=None)
def mim_parameters(passives):
    """Area capacitance (F/um2) and edge growth (um) of cap_mim_m3_1 at a passive corner."""
    name = {"typ": "nom", "low": "low", "high": "high"}[passives]
    text = (combined_folder() / f"continuous/parameters_cap_{name}.spice").read_text()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param {key} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
        if not found:
            raise KitError(f"{key} not found in parameters_cap_{name}.spice")
        values[key] = float(found[1]) + float(found[2])
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_value(width, length, passives="typ"):
    area, edge = mim_parameters(passives)
    return area * (width + edge) * (length + edge)
