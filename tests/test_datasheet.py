"""Datasheet generator"""

import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from daula.measure import BOLTZMANN  # noqa: E402
from datasheet import EXTRACTED, EXTRACTED_CORE, MODEL, SCHEMATIC  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def made_up_rows(folder):
    configs = {run: datasheet.load_config(path) for run, path in datasheet.CONFIGS.items()}
    model = datasheet.read_model(folder / "lna/spec/model", CORNERS)
    rows = []
    for run in datasheet.CONFIGS:
        values = datasheet.read_values(folder / run / "spec/values.csv")
        report, _ = datasheet.read_report(folder / run / "report.json")
        rows += datasheet.build_rows(run, configs[run], values, report, model)
    return configs, {row.name: row for row in rows}


def write_table(path, scale, columns):
    """Write columns the way wrdata does with wr_singlescale and wr_vecnames."""
    names, blocks = [scale[0]], [np.asarray(scale[1], dtype=float)[:, None]]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks.append(np.column_stack([values.real, values.imag]))
        else:
            names.append(name)
            blocks.append(values[:, None])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.hstack(blocks)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def made_up_sweeps(folder):
    # 20 dB of gain, S11 of 0.2, NF of 3 dB and an ideal balun's three ports
    frequency = np.linspace(1e9, 1.8e9, 9)
    inoise = np.full(9, math.sqrt(2 * 4 * BOLTZMANN * 290 * 50))
    sp_frequency = np.linspace(0.1e9, 6e9, 5)
    ports = {f"S_{row}_{col}": np.zeros(5, dtype=complex) for row in range(1, 4) for col in range(1, 4)}
    ports["S_2_1"] += 4 / math.sqrt(2)
    ports["S_3_1"] -= 4 / math.sqrt(2)
    ports["S_1_2"] += 0.1 / math.sqrt(2)
    ports["S_1_3"] -= 0.1 / math.sqrt(2)
    for corner in CORNERS:
        for level in datasheet.RANGES:
            write_table(folder / "spec/ac_sweep" / corner / f"ac_sweep_{level}.txt", ("frequency", frequency),
                        {"v(src)": np.full(9, 2 + 0j), "v(rfin)": np.full(9, 1.2 + 0j),
                         "v(outp)": np.full(9, 5 + 0j), "v(outn)": np.full(9, -5 + 0j)})
            write_table(folder / "spec/noise_sweep" / corner / f"noise_sweep_{level}.txt", ("frequency", frequency),
                        {"inoise_spectrum": inoise, "onoise_spectrum": 10 * inoise,
                         "onoise_rsrc": 10 * inoise / math.sqrt(2)})
            write_table(folder / "spec/sp_sweep" / corner / f"sp_sweep_{level}.txt", ("frequency", sp_frequency),
                        ports)


def made_up_gds(path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("lna_core")
    cell.add(gdstk.rectangle((0, 0), (120.5, 80.25)))
    library.write_gds(str(path))
    return path


def generate(tmp_path, signoff):
    arguments = ["--signoff", str(signoff), "--sweeps", str(tmp_path / "sweeps"), "--gds", str(tmp_path / "core.gds"),
                 "--out", str(tmp_path / "doc/datasheet.md"), "--plots", str(tmp_path / "doc")]
    return datasheet.main(arguments)


def test_rows():
    print("every row with its worst corner and source, from the made-up run")
    configs, rows = made_up_rows(CASES)
    names = [spec["name"] for config in configs.values() for spec in config["spec"]]
    assert sorted(rows) == sorted(names)

    expected = {
        "gain_l1": (21.0, "ss_hot", EXTRACTED_CORE, "met"),
        "s11": (-10.5, "ff_cold", EXTRACTED_CORE, "met"),
        "nf_l2": (3.1, "ss_cold", EXTRACTED_CORE, "met"),
        "stability": (12.5, "ff_cold", EXTRACTED_CORE, "met"),
        "idd": (6.9, "tt", EXTRACTED_CORE, "met"),
        "balance_amp_nominal": (0.6, "ss_cold", EXTRACTED_CORE, "missed"),
        "bias_copy": (4.4, "ss_cold", SCHEMATIC, "met"),
        "bias_copy_ibias": (4.5, "ff_cold ibias_ua=120", SCHEMATIC, "met"),
        "bias_headroom_ibias": (82, "ff_cold ibias_ua=80", SCHEMATIC, "met"),
        "off_current": (0.007, "ss_hot", EXTRACTED_CORE, "met"),
        "iip3_l2": (-6.0, "ss_hot", MODEL, "met"),
        "model_gain": (0.8, "ss_hot", MODEL, "met"),
        "notch": (3.5, "tt", EXTRACTED_CORE, "missed"),
        "gain_g1": (15.5, "ss_hot", EXTRACTED, "met"),
    }
    for name, (value, where, source, status) in expected.items():
        row = rows[name]
        print(f"  {name}: {row.worst.value:g} at {row.worst.where}, {row.source}, {row.status}")
        assert (row.worst.value, row.worst.where, row.source, row.status) == (value, where, source, status)
    assert rows["balance"].worst.where == "ss_cold, mean of 40 samples"
    assert rows["gain_g1"].run == "lna_core"
    assert rows["notch"].stretch and not rows["gain_l1"].stretch


def test_document(tmp_path):
    print("the whole datasheet from the made-up run and made-up sweeps")
    made_up_sweeps(tmp_path / "sweeps")
    made_up_gds(tmp_path / "core.gds")
    assert generate(tmp_path, CASES) == 0

    text = (tmp_path / "doc/datasheet.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by scripts/datasheet.py")
    assert "do not edit by hand" in text.splitlines()[0]
    lines = {line.split(" | ")[0].removeprefix("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "| 21.00 dB | ss_hot | met | extracted core, SPICE match | lna |" in lines["gain_l1"]
    assert "| 15.50 dB | ss_hot | met | extracted layout | lna_core |" in lines["gain_g1"]
    assert "| -6.00 dBm | ss_hot | met | model | lna |" in lines["iip3_l2"]
    assert "120.5 x 80.2 um" in text
    for key, reason in datasheet.read_pending(ROOT / "signoff/pending"):
        assert reason in text
    for name in ("gain_nf", "s11", "rollett_k"):
        size = (tmp_path / f"doc/{name}.png").stat().st_size
        print(f"  {name}.png: {size // 1024} kB")
        assert 0 < size < 150_000
        assert f"]({name}.png)" in text


def made_up_copy(tmp_path):
    copy = tmp_path / "signoff"
    shutil.copytree(CASES, copy)
    return copy


def test_missing_model_log(tmp_path, capsys):
    print("a missing model log stops the datasheet")
    copy = made_up_copy(tmp_path)
    (copy / "lna/spec/model/ss_hot/command.log").unlink()
    assert generate(tmp_path, copy) == 1
    assert "the model figures are missing" in capsys.readouterr().err
    assert not (tmp_path / "doc/datasheet.md").exists()


@pytest.mark.parametrize("path, old, new", [
    ("lna/spec/model/tt/command.log", "iip3_l1_dbm = -1.5", "iip3_l1_dbm = -1.5 dBm"),
    ("lna/spec/model/tt/command.log", "iip3_l1_dbm = -1.5", "iip3_l1_dbm = nan"),
    ("lna/spec/model/tt/command.log", "iip3_l1_dbm = -1.5", "iip3_l1_dbm ="),
    ("lna/spec/model/ff_cold/command.log", "gain_error_db = 0.3", "gain_error_db = 0.3\ngain_error_db = 0.3"),
    ("lna/spec/model/ss_cold/command.log", "nf_l1_db = 2.6", "nf_l1_db: 2.6"),
    ("lna/spec/values.csv", "gain_l2,tt,25,", "gain_l2,tt,25..0,"),
    ("lna/spec/values.csv", "iip3_l1,tt,-1.5,", "iip3_l1,tt,-1.7,"),
])
def test_garbled_input(tmp_path, capsys, path, old, new):
    print(f"{path}: '{old}' as '{new}' fails")
    copy = made_up_copy(tmp_path)
    target = copy / path
    assert old in target.read_text()
    target.write_text(target.read_text().replace(old, new))
    assert generate(tmp_path, copy) == 1
    print(f"  {capsys.readouterr().err.strip()}")
    assert not (tmp_path / "doc/datasheet.md").exists()


def test_other_netlists(tmp_path, capsys):
    print("a run made on other netlists than those here fails")
    copy = made_up_copy(tmp_path)
    report = json.loads((copy / "lna/report.json").read_text())
    report["inputs"] = {"benches/../netlist/lna.spice": "0" * 64}
    (copy / "lna/report.json").write_text(json.dumps(report))
    assert generate(tmp_path, copy) == 1
    assert "run make signoff again" in capsys.readouterr().err
