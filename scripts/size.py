#!/usr/bin/env python3
"""Input match and M1 sizing"""

import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sizing_core import balance, core_operating_point, core_passives, gate_two, planned_core  # noqa: E402
from sizing_devices import choose_m1, load_tables, m1_operating_point, transit_frequency  # noqa: E402
from sizing_kit import CORNERS, SizingError, corner, mim_square, mim_value, run_corners  # noqa: E402
from sizing_network import (BANDS_HZ, CENTRES_HZ, GM_SPREAD, Match, Stage, band_points, coil_losses,  # noqa: E402
                            edge_s11_db, input_impedance, noise_split, reflection, scaling_cases, worst_s11_db)

ROOT = Path(__file__).resolve().parent.parent
M1_DEVICE = "nfet_01v8"
M1_LENGTH = 0.15
M1_GM_ID = 14.0
M1_FINGERS = 30
CT_RANGE = (1.2e-12, 1.5e-12)
NOISE_WEIGHT = 0.5
C2_RANGE = (15e-12, 30e-12)
CB_RANGE = (2e-12, 30e-12)
REAL_PART_RANGE = (42.0, 55.0)
TANK_HZ = math.sqrt(CENTRES_HZ[0] * CENTRES_HZ[1])
TANK_SPREAD = 0.04
TARGET_DB = -11.0
SPEC_RATIOS = (0.885, 1.115)
SOLVE_RATIOS = ((0.884, 1.122),) * 3
G1_WIRE_FARADS = 20e-15
D1_WIRE_FARADS = 20e-15
CAPACITORS = ("c2", "cb", "cex")


def gm1_needed(ct):
    """gm1 for M2 and M3 to add at most 0.3 to F, interpolated between 28 mS at 1.2 pF and 35 mS at 1.5 pF."""
    return 28e-3 + (ct - 1.2e-12) / 0.3e-12 * 7e-3


def stage_from(m1, core, item):
    m2, m3 = core["m2"], core["m3"]
    return Stage(
        gm1=m1["gm"], gmb1=m1["gmbs"], gds1=m1["gds"], cgs1=m1["cgs_total"], cgd1=m1["cgd_total"],
        csb1=m1["capbs"], cdb1=m1["capbd"], g3=m3["gm"] + m3["gmbs"],
        cd1=m3["cgs_total"] + m3["capbs"] + D1_WIRE_FARADS, cg1_wire=G1_WIRE_FARADS, rb1=core["rb1"],
        cc=core["cc"], cg2=gate_two(core), rb2=core["rb2"], gm2=m2["gm"], gm3=m3["gm"],
        loads=core["loads"], temp_c=item.temp)


def initial_match(stage, ct, c2, cb):
    """Lossless dual resonance at the band centres for a given C2 and Cb, with Ls from the real part."""
    omega_b = 2 * math.pi * CENTRES_HZ[1]
    l2 = 1 / ((2 * math.pi * TANK_HZ) ** 2 * c2)

    def tank(omega):
        return omega * l2 / (1 - omega ** 2 * l2 * c2)

    effective = 1 / (1 / cb + 1 / ct)
    # Take the total series inductance from the upper centre, where the tank is capacitive
    total = (1 / (omega_b * effective) - tank(omega_b)) / omega_b
    ls = 50.0 * ct / stage.gm1
    return Match(l1=max(total - ls, 0.5e-9), l2=l2, c2=c2, cb=cb, cex=ct - stage.cgs1, ls=ls)


def pack(match):
    return np.log([match.l1, match.c2, TANK_HZ, match.cb, match.ls, match.cex])


def unpack(values):
    l1, c2, tank_hz, cb, ls, cex = np.exp(values)
    l2 = 1 / ((2 * math.pi * tank_hz) ** 2 * c2)
    return Match(l1=l1, l2=l2, c2=c2, cb=cb, cex=cex, ls=ls), tank_hz


def penalty(value, low, high, unit):
    return max(0.0, low - value) / unit + max(0.0, value - high) / unit


def noise_figure(match, stages, ratios):
    """Largest F over the band edges at tt and at ss_hot with the capacitors low."""
    low = tuple(pair[0] for pair in ratios)
    worst = 0.0
    for name, scale in (("tt", (1.0, 1.0, 1.0)), ("ss_hot", low)):
        for edges in BANDS_HZ.values():
            for frequency in edges:
                worst = max(worst, 1 + sum(noise_split(match, stages[name], frequency, scale).values()))
    return worst


def solve(stages, ratios):
    """Match values that hold S11 under the target over every case, then trade the rest for noise."""
    stage = stages["tt"]
    cases = scaling_cases(ratios)
    scale = tuple(cases[:, index][:, None] for index in range(3))
    gm_scale = cases[:, 3][:, None]
    omega = 2 * math.pi * np.concatenate([band_points(band) for band in BANDS_HZ])[None, :]
    floor = 10 ** (TARGET_DB / 20)

    def cost(values):
        match, tank_hz = unpack(values)
        ct = match.cex + stage.cgs1
        gamma = np.abs(reflection(match, stage, omega, scale, gm_scale)).max()
        real_part = stage.gm1 * match.ls / ct
        bounds = (penalty(match.c2, *C2_RANGE, 1e-12) + penalty(match.cb, *CB_RANGE, 1e-12)
                  + penalty(ct, *CT_RANGE, 1e-14) + penalty(real_part, *REAL_PART_RANGE, 1.0) * 0.05
                  + penalty(tank_hz / TANK_HZ, 1 - TANK_SPREAD, 1 + TANK_SPREAD, 0.01))
        return 20 * max(gamma - floor, 0.0) + gamma + NOISE_WEIGHT * noise_figure(match, stages, ratios) + bounds

    best = None
    for ct in (1.2e-12, 1.35e-12):
        for c2 in (20e-12, 28e-12):
            start = initial_match(stage, ct, c2, 20e-12)
            result = minimize(cost, pack(start), method="Nelder-Mead",
                              options={"maxiter": 3000, "xatol": 1e-5, "fatol": 1e-7})
            print(f"size:   start Ct {ct * 1e12:.2f} pF, C2 {c2 * 1e12:.0f} pF: cost {result.fun:.4f}", flush=True)
            if best is None or result.fun < best.fun:
                best = result
    return unpack(best.x)[0]


def rounded(match):
    def grid(value, step):
        return round(value / step) * step
    return replace(match, l1=grid(match.l1, 1e-11), l2=grid(match.l2, 1e-12), ls=grid(match.ls, 1e-11))


def cell_counts(netlist):
    if not netlist.exists():
        raise SizingError(f"{netlist} is missing")
    text = netlist.read_text()
    counts = {}
    for name in CAPACITORS:
        counts[name] = len(re.findall(rf"^x{name}_\d+\s", text, re.M | re.I))
        if counts[name] == 0:
            raise SizingError(f"{netlist} has no x{name}_N cells")
    return counts


def realise(match, counts):
    """Square MIM cells for each capacitor, the values they give, and their ratios at the cap corners."""
    sides, values, ratios = {}, {}, {}
    for name in CAPACITORS:
        side = mim_square(getattr(match, name), counts[name])
        sides[name] = side
        values[name] = counts[name] * mim_value(side, side)
        low = mim_value(side, side, "low") / mim_value(side, side)
        high = mim_value(side, side, "high") / mim_value(side, side)
        ratios[name] = (min(low, SPEC_RATIOS[0]), max(high, SPEC_RATIOS[1]))
    realised = replace(match, c2=values["c2"], cb=values["cb"], cex=values["cex"])
    return realised, sides, (ratios["c2"], ratios["cex"], ratios["cb"])


def print_s11_table(match, stage, ratios, corner_stages=None):
    (low2, high2), (lowx, highx), (lowb, highb) = ratios
    rows = [("nominal, gm x1", (1, 1, 1), (1.0,)),
            ("nominal", (1, 1, 1), GM_SPREAD),
            ("C2 low", (low2, 1, 1), GM_SPREAD), ("C2 high", (high2, 1, 1), GM_SPREAD),
            ("Cex low", (1, lowx, 1), GM_SPREAD), ("Cex high", (1, highx, 1), GM_SPREAD),
            ("Cb low", (1, 1, lowb), GM_SPREAD), ("Cb high", (1, 1, highb), GM_SPREAD),
            ("all low", (low2, lowx, lowb), GM_SPREAD), ("all high", (high2, highx, highb), GM_SPREAD)]
    print("S11 (dB) at the band edges, worst over gm x0.8, x1, x1.2 unless noted, coils at Q = 15")
    print(f"  {'capacitors':<20}{'1207.14':>9}{'1227.6':>9}{'1561.098':>10}{'1602':>9}")
    for label, scale, gm_scales in rows:
        edges = edge_s11_db(match, stage, scale, gm_scales)
        print(f"  {label:<20}" + f"{edges['L2'][0]:9.2f}{edges['L2'][1]:9.2f}{edges['L1'][0]:10.2f}{edges['L1'][1]:9.2f}")
    for name, corner_stage in (corner_stages or {}).items():
        if name == "tt":
            continue
        passives = corner(name).passives
        scale = tuple({"typ": 1.0, "low": pair[0], "high": pair[1]}[passives] for pair in ratios)
        edges = edge_s11_db(match, corner_stage, scale, (1.0,))
        print(f"  {name + ', caps ' + passives:<20}"
              + f"{edges['L2'][0]:9.2f}{edges['L2'][1]:9.2f}{edges['L1'][0]:10.2f}{edges['L1'][1]:9.2f}"
              + f"   (gm1 {corner_stage.gm1 * 1e3:.1f} mS)")
    worst = worst_s11_db(match, stage, ratios, points=5)
    print(f"  {'all 27 x gm':<20}{'L2 ' + format(worst['L2'], '.2f'):>18}{'L1 ' + format(worst['L1'], '.2f'):>19}"
          "   (worst over 5 points a band)")
    return worst


def print_noise(stages, match, ratios_by_corner, source):
    print(f"NF split as F - 1 terms at the band edges ({source}; channel gamma = 1.2 from an ngspice .noise of M1 at tt, flicker left out)")
    print(f"  {'corner':<8}{'MHz':>9}{'coils':>7}{'M1':>7}{'M2':>7}{'M3':>7}{'loads':>7}{'bias':>7}{'F':>7}{'NF dB':>7}")
    for name, stage in stages.items():
        for band, edges in BANDS_HZ.items():
            for frequency in edges:
                terms = noise_split(match, stage, frequency, ratios_by_corner[name])
                total = 1 + sum(terms.values())
                print(f"  {name:<8}{frequency / 1e6:9.1f}" + "".join(f"{terms[key]:7.3f}" for key in terms)
                      + f"{total:7.3f}{10 * math.log10(total):7.2f}")


def print_balance(cores, source):
    print(f"Balance at the L1 centre ({source})")
    print(f"  {'corner':<8}{'product':>9}{'Cg2 fF':>8}{'lead deg':>10}{'lag deg':>9}{'net deg':>9}")
    for name, core in cores.items():
        figures = balance(core)
        print(f"  {name:<8}{figures['product']:9.3f}{figures['cg2'] * 1e15:8.1f}{figures['lead_deg']:10.2f}"
              f"{figures['lag_deg']:9.2f}{figures['lead_deg'] - figures['lag_deg']:9.2f}")


def write_sizes(path, m1, match, sides, counts, ct, real_part):
    lines = [
        "* Generated by scripts/size.py: do not edit, run make size",
        f"* M1 {m1['device']}, {m1['nf']} fingers of 100 uA, gm/ID {m1['gm_id']:.2f} S/A at tt",
        f".param m1_wf={m1['wf']:.2f}",
        f".param m1_nf={m1['nf']}",
        f".param m1_l={m1['l']:.2f}",
        f"* Dual-resonance match, Ct = {ct * 1e12:.3f} pF, gm1*Ls/Ct = {real_part:.1f} ohm",
        f".param l1={match.l1 * 1e9:.2f}n",
        f".param l2={match.l2 * 1e9:.3f}n",
        f".param ls={match.ls * 1e9:.2f}n",
    ]
    for name in CAPACITORS:
        value = getattr(match, name)
        lines.append(f"* {name}: {counts[name]} square cap_mim_m3_1 cells, {value * 1e12:.3f} pF at nominal")
        lines.append(f".param {name}_side={sides[name]:.2f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build/tables"))
    parser.add_argument("--out", default=str(ROOT / "build/size/sizes.spice"))
    parser.add_argument("--work", default=str(ROOT / "build/size"))
    arguments = parser.parse_args()
    work = Path(arguments.work)

    # Read the tables and pick M1's finger
    tables = load_tables(arguments.tables)
    m1 = choose_m1(tables, M1_DEVICE, M1_LENGTH, M1_GM_ID, M1_FINGERS)
    print(f"size: M1 {m1['device']} L={m1['l']} um, {m1['nf']} x {m1['wf']:.2f} um fingers at 100 uA: "
          f"gm/ID {m1['gm_id']:.2f} S/A, gm {m1['gm'] * 1e3:.1f} mS, fT {m1['ft_hz'] / 1e9:.1f} GHz (tables, tt)",
          flush=True)

    # Simulate M1's bias at each corner
    print("size: simulating M1's bias at " + ", ".join(item.name for item in CORNERS), flush=True)
    m1_points = run_corners(lambda item: m1_operating_point(item, m1, work / "m1"), CORNERS)
    for name, figures in m1_points.items():
        print(f"size:   {name:<8} id {figures['id'] * 1e3:.2f} mA, gm {figures['gm'] * 1e3:.1f} mS, "
              f"gmb/gm {figures['gmbs'] / figures['gm']:.3f}, Cgs {figures['cgs_total'] * 1e15:.0f} fF, "
              f"Cgd {figures['cgd_total'] * 1e15:.0f} fF, fT {transit_frequency(figures) / 1e9:.1f} GHz, "
              f"Vgs {figures['vgs']:.3f} V", flush=True)

    # Take the core's operating point where the core exists, else the planned values
    if (ROOT / "netlist/lna_core.spice").exists():
        print("size: simulating the core's operating point", flush=True)
        planned = planned_core(tables)
        passives = core_passives(ROOT)
        missing = [key for key in ("cc", "rb1", "rb2", "loads") if key not in passives]
        points = run_corners(lambda item: core_operating_point(item, ROOT, work / "core", tables), CORNERS)
        cores = {name: {**{key: planned[key] for key in missing}, **devices, **passives}
                 for name, devices in points.items()}
        core_source = "core operating point, simulated"
        if missing:
            core_source += f", with {', '.join(missing)} PLANNED"
            print(f"size: the netlists give no numeric .param for {', '.join(missing)}, so these are planned: "
                  + ", ".join(f"{key} {planned[key]:.4g}" for key in missing), flush=True)
    else:
        planned = planned_core(tables)
        cores = {item.name: planned for item in CORNERS}
        core_source = "PLANNED core values from the tt tables, not simulated"
        print(f"size: netlist/lna_core.spice not found, so M2, M3, Cc and the loads are planned, not simulated: "
              f"Cc {planned['cc'] * 1e15:.0f} fF, Rb2 {planned['rb2']:.0f} ohm, load {planned['loads']:.0f} ohm",
              flush=True)

    # Use M1 as the core biases it, where the core exists
    m1_source = "M1 simulated alone at each corner, drain at its gate voltage"
    if "m1" in cores["tt"]:
        m1_points = {name: core["m1"] for name, core in cores.items()}
        m1_source = "M1 from the core's operating point"
        for name, figures in m1_points.items():
            print(f"size:   {name:<8} core M1 id {figures['id'] * 1e3:.2f} mA, gm {figures['gm'] * 1e3:.1f} mS, "
                  f"Vds {figures['vds']:.3f} V, Vgs {figures['vgs']:.3f} V", flush=True)
    stages = {item.name: stage_from(m1_points[item.name], cores[item.name], item) for item in CORNERS}
    stage = stages["tt"]

    # Solve the match over every capacitor and gm case, with the kit's ratios for a 28 um cell
    print("size: solving the match", flush=True)
    match = rounded(solve(stages, SOLVE_RATIOS))

    # Realise the capacitors as MIM cells and check again with the kit's corner ratios
    counts = cell_counts(ROOT / "netlist/lna_match.spice")
    match, sides, ratios = realise(match, counts)
    ct = match.cex + stage.cgs1
    real_part = stage.gm1 * match.ls / ct
    impedance = input_impedance(match, stage, 2 * math.pi * np.array(CENTRES_HZ))
    if stage.gm1 < gm1_needed(ct):
        print(f"size: gm1 {stage.gm1 * 1e3:.1f} mS is below the {gm1_needed(ct) * 1e3:.1f} mS that M2 and M3 need "
              f"at this Ct", file=sys.stderr)
    print(f"size: chosen Ct {ct * 1e12:.3f} pF (Cex {match.cex * 1e12:.3f} pF + Cgs1 {stage.cgs1 * 1e15:.0f} fF), "
          f"gm1 {stage.gm1 * 1e3:.1f} mS (needs {gm1_needed(ct) * 1e3:.1f}), gm1*Ls/Ct {real_part:.1f} ohm")
    print(f"size: L1 {match.l1 * 1e9:.2f} nH, L2 {match.l2 * 1e9:.3f} nH, C2 {match.c2 * 1e12:.2f} pF "
          f"(tank {1 / (2 * math.pi * math.sqrt(match.l2 * match.c2)) / 1e6:.0f} MHz), Cb {match.cb * 1e12:.2f} pF, "
          f"Ls {match.ls * 1e9:.2f} nH")
    for name in CAPACITORS:
        (low, high) = dict(zip(("c2", "cex", "cb"), ratios))[name]
        print(f"size:   {name} {counts[name]} cells of {sides[name]:.2f} um square, corner ratios {low:.4f} / {high:.4f}")
    print("size: Zin at the band centres " + ", ".join(f"{value.real:.1f}{value.imag:+.1f}j ohm" for value in impedance))
    print(f"size: coil series loss at the centres: L1 {coil_losses(match.l1)[0]:.2f}, Ls {coil_losses(match.ls)[0]:.2f}, "
          f"L2 {coil_losses(match.l2)[0]:.2f} ohm")
    worst = print_s11_table(match, stage, ratios, stages)

    # Print the noise split and the balance
    low_ratios = tuple(pair[0] for pair in ratios)
    print_noise({"tt": stage, "ss_hot": stages["ss_hot"]}, match,
                {"tt": (1.0, 1.0, 1.0), "ss_hot": low_ratios}, f"{m1_source}, {core_source}")
    print_balance(cores, core_source)

    write_sizes(Path(arguments.out), m1, match, sides, counts, ct, real_part)
    print(f"size: wrote {arguments.out}")
    if max(worst.values()) > -10.0:
        print(f"size: worst S11 {max(worst.values()):.2f} dB misses -10 dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        sys.exit(f"size: {error}")
