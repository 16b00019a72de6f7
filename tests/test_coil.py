"""Coil model quality factor"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CENTRES_HZ = (1217e6, 1582e6)
POINTS = 366


def coil_q(folder, inductance):
    deck = folder / "coil_q.sp"
    data = folder / "coil_q.dat"
    deck.write_text(f"""* coil Q
.include {ROOT / 'netlist/coil.spice'}
iin 0 a dc 0 ac 1
xcoil a 0 coil l={inductance}
.control
set wr_singlescale
ac lin {POINTS} {CENTRES_HZ[0]} {CENTRES_HZ[1]}
let q = imag(v(a))/real(v(a))
wrdata {data.name} q
.endc
.end
""")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not data.exists():
        pytest.fail(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    values = {}
    for line in data.read_text().split("\n"):
        words = line.split()
        if len(words) == 2:
            values[float(words[0])] = float(words[1])
    if len(values) != POINTS:
        pytest.fail(f"cannot read {data}: {data.read_text()[:200]!r}")
    return values


@pytest.mark.parametrize("inductance", ["0.5n", "2n", "8n"])
def test_q_at_band_centres(tmp_path, inductance):
    print(f"coil: AC of l={inductance} at {', '.join(f'{f / 1e6:.0f}' for f in CENTRES_HZ)} MHz")
    values = coil_q(tmp_path, inductance)
    for frequency in CENTRES_HZ:
        quality = values[min(values, key=lambda f: abs(f - frequency))]
        print(f"coil: l={inductance} Q={quality:.3f} at {frequency / 1e6:.0f} MHz")
        assert quality == pytest.approx(15, abs=0.5)
