#!/usr/bin/env python3
"""gm/ID and fT tables"""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ("nfet_01v8", "nfet_01v8_lvt")
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0)
WIDTH_UM = 5.0
VDS = 0.6
TEMP = 27
VGS_STEP = 0.01
CAP_FREQUENCY = 1e9
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")
COLUMNS = ("l_um", "vgs", "vov", "id_a", "id_per_w", "gm_id", "ft_hz", "gmb_gm", "gds_s", "gm_gds",
           "cgg_per_w", "cgs_per_w", "cgd_per_w", "vdsat")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        sys.exit(f"tables: kit library {path} not found (set PDK_ROOT)")
    return path


def vector(device, index, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, data_file, cap_file):
    diffusion = 0.29
    count = len(LENGTHS_UM)
    geometry = (f"w={WIDTH_UM} nf=1 ad={WIDTH_UM * diffusion:.4f} as={WIDTH_UM * diffusion:.4f} "
                f"pd={2 * (WIDTH_UM + diffusion):.4f} ps={2 * (WIDTH_UM + diffusion):.4f}")
    lines = [f"* {device} sweep", f".lib {library()} tt", f".temp {TEMP}", "vg g 0 0", f"vd d 0 {VDS}"]
    for index, length in enumerate(LENGTHS_UM):
        lines += [f"vgg{index} gg{index} g dc 0 ac 1",
                  f"x{index} d gg{index} 0 0 sky130_fd_pr__{device} l={length} {geometry}",
                  f"vgd{index} gd{index} g 0", f"vdd{index} dd{index} d dc 0 ac 1",
                  f"xd{index} dd{index} gd{index} 0 0 sky130_fd_pr__{device} l={length} {geometry}"]

    # Sweep every length at once for the static figures
    vectors = [vector(device, index, quantity) for index in range(count) for quantity in QUANTITIES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors),
              f"dc vg 0 1.8 {VGS_STEP}", f"wrdata {data_file} " + " ".join(vectors), "destroy all", "save all"]

    # Take Cgg from the gate current and Cgd from a drain-driven copy, because the reported cgg and cgd leave out overlaps
    steps = round(1.8 / VGS_STEP)
    lines += ["set appendwrite", "let step = 0", f"while step <= {steps}", f"  let v = step * {VGS_STEP}",
              "  alter vg dc = $&v",
              f"  ac lin 1 {CAP_FREQUENCY} {CAP_FREQUENCY}", "  let vgs = v"]
    for index in range(count):
        lines += [f"  let cgg{index} = imag(-i(vgg{index}))/(2*pi*{CAP_FREQUENCY})",
                  f"  let cgd{index} = imag(i(vgd{index}))/(2*pi*{CAP_FREQUENCY})"]
    lines += [f"  wrdata {cap_file} vgs " + " ".join(f"cgg{index} cgd{index}" for index in range(count)),
              "  destroy all", "  let step = step + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, folder):
    data_file, cap_file = folder / f"{device}.dat", folder / f"{device}_cap.dat"
    deck_file = folder / f"{device}.sp"
    deck_file.write_text(deck(device, data_file.name, cap_file.name))
    (folder / ".spiceinit").write_text(SPICEINIT)
    for path in (data_file, cap_file):
        if path.exists():
            path.unlink()
    try:
        done = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, capture_output=True, text=True,
                              timeout=900)
    except FileNotFoundError:
        sys.exit("tables: ngspice not found")
    (folder / f"{device}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data_file.exists() or not cap_file.exists():
        sys.exit(f"tables: ngspice failed for {device}, see {folder / (device + '.log')}")
    return read_columns(data_file), read_columns(cap_file)


def read_columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = rows[0]
    body = [row for row in rows[1:] if row != names]
    if not body:
        sys.exit(f"tables: {path} holds no data")
    try:
        return {name: [float(row[column]) for row in body] for column, name in enumerate(names)}
    except (ValueError, IndexError):
        sys.exit(f"tables: {path} cannot be read")


def table(device, data, caps):
    rows = []
    if len(caps["vgs"]) != len(data["v-sweep"]):
        sys.exit(f"tables: {device} AC points ({len(caps['vgs'])}) differ from DC points ({len(data['v-sweep'])})")
    for index, length in enumerate(LENGTHS_UM):
        values = {quantity: data[vector(device, index, quantity)] for quantity in QUANTITIES}
        for point, vgs in enumerate(data["v-sweep"]):
            current = values["id"][point]
            gm = values["gm"][point]
            if current < 1e-9 or gm <= 0:
                continue
            cgg = caps[f"cgg{index}"][point]
            cgd = caps[f"cgd{index}"][point]
            rows.append({
                "l_um": length,
                "vgs": vgs,
                "vov": vgs - values["vth"][point],
                "id_a": current,
                "id_per_w": current / WIDTH_UM,
                "gm_id": gm / current,
                "ft_hz": gm / (2 * math.pi * cgg),
                "gmb_gm": values["gmbs"][point] / gm,
                "gds_s": values["gds"][point],
                "gm_gds": gm / values["gds"][point],
                "cgg_per_w": cgg / WIDTH_UM,
                "cgs_per_w": (cgg - cgd) / WIDTH_UM,
                "cgd_per_w": cgd / WIDTH_UM,
                "vdsat": values["vdsat"][point],
            })
    return rows


def write_csv(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" for name in COLUMNS])


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=80)
    styles = {"nfet_01v8": "-", "nfet_01v8_lvt": "--"}
    shown = (0.15, 0.25, 0.5, 1.0)
    for device, rows in tables.items():
        for number, length in enumerate(shown):
            points = [row for row in rows if row["l_um"] == length and -0.3 < row["vov"] < 0.8]
            colour = f"C{number}"
            label = f"{'lvt' if device.endswith('lvt') else 'svt'} L={length}"
            left.plot([p["vov"] for p in points], [p["gm_id"] for p in points], styles[device], color=colour,
                      lw=1, label=label)
            points = [p for p in points if 4 < p["gm_id"] < 25]
            right.plot([p["gm_id"] for p in points], [p["ft_hz"] / 1e9 for p in points], styles[device],
                       color=colour, lw=1)
    left.set_xlabel("Vgs - Vth (V)")
    left.set_ylabel("gm/ID (S/A)")
    right.set_xlabel("gm/ID (S/A)")
    right.set_ylabel("fT (GHz)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    left.legend(fontsize=5, ncol=2)
    figure.suptitle(f"nfet_01v8 (solid) and _lvt (dashed), tt, {TEMP} C, Vds = {VDS} V", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--plot", default=str(ROOT / "doc/gmid.png"))
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    tables = {}
    for device in DEVICES:
        print(f"tables: sweeping {device} at L = {', '.join(map(str, LENGTHS_UM))} um, W = {WIDTH_UM} um, "
              f"Vds = {VDS} V", flush=True)
        rows = table(device, *simulate(device, folder))
        write_csv(folder / f"{device}.csv", rows)
        tables[device] = rows
        print(f"tables: wrote {folder / (device + '.csv')} ({len(rows)} rows)", flush=True)

    # Draw the summary plot
    Path(arguments.plot).parent.mkdir(parents=True, exist_ok=True)
    plot(tables, Path(arguments.plot))
    print(f"tables: wrote {arguments.plot} ({Path(arguments.plot).stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    main()
