"""Noise in real ngspice runs"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from daula.measure import BOLTZMANN, noise_figure_db, noise_temperature
from daula.output import read_wrdata

CASES = Path(__file__).parent / "cases"


def ngspice(deck, folder):
    """Run a deck in batch mode in folder. A missing ngspice or kit fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log


def test_noise_figure_of_series_resistor(tmp_path):
    ngspice(CASES / "res_noise.sp", tmp_path)
    data = read_wrdata(tmp_path / "res_noise.txt")
    temperature = noise_temperature(data["onoise_rsrc"], data["onoise_spectrum"],
                                    data["inoise_spectrum"], 50.0)
    nf = noise_figure_db(data["inoise_spectrum"])
    print(f"source at {temperature[0]:.2f} K, NF {nf[0]:.4f} dB")
    assert temperature == pytest.approx(290.0, abs=0.05)
    assert nf == pytest.approx(3.0103, abs=0.002)


def test_kit_resistor_makes_thermal_noise(tmp_path):
    pdk = os.environ.get("PDK_ROOT", "")
    assert pdk and Path(pdk, "sky130A", "libs.tech", "combined").is_dir(), "sky130A is not under $PDK_ROOT"
    ngspice(CASES / "kit_res_noise.sp", tmp_path)
    resistance = read_wrdata(tmp_path / "kit_res_dc.txt")["v(top)"][0] / 10e-6
    density = read_wrdata(tmp_path / "kit_res_noise.txt")["onoise_spectrum"]
    expected = 4 * BOLTZMANN * (105 + 273.15) * resistance
    print(f"res_high_po {resistance:.1f} ohm at 105 C, noise {density[0]**2 / expected:.4f} of 4kTR")
    assert 1000 < resistance < 4000
    assert density**2 == pytest.approx(expected, rel=0.03)
