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

from sizing_core import (L1_CENTRE_HZ, balance, core_operating_point, core_passives, gate_two, load_ra_share,  # noqa: E402
                         netlist_params, planned_core, wire)
from sizing_devices import choose_m1, load_tables, m1_operating_point, transit_frequency  # noqa: E402
from sizing_kit import (CORNERS, SizingError, corner, hipo_length, hipo_sheet, mim_side, mim_square, mim_value,  # noqa: E402
                        plate_parameters, plate_value, run_corners)
from sizing_network import (BANDS_HZ, CENTRES_HZ, GM_SPREAD, Match, Stage, band_points, coil_losses,  # noqa: E402
                            edge_s11_db, gate_gain_db, input_impedance, noise_figure_db, noise_split, reflection, scaling_cases,
                            worst_s11_db)

ROOT = Path(__file__).resolve().parent.parent
M1_DEVICE = "nfet_01v8"
M1_LENGTH = 0.15
M1_GM_ID = 14.0
M1_FINGERS = 30
CT_RANGE = (0.8e-12, 1.5e-12)
NOISE_WEIGHT = 1.0
NF_BUDGET_DB = 4.3
C2_RANGE = (15e-12, 30e-12)
CB_RANGE = (2e-12, 30e-12)
REAL_PART_RANGE = (42.0, 65.0)
TANK_HZ = math.sqrt(CENTRES_HZ[0] * CENTRES_HZ[1])
TANK_SPREAD = 0.04
# The match holds S11 under this over the 27 capacitor and gm cases, 0.3 dB inside the -10 dB that
# make size checks. At -10.5 dB the worst NF (hot devices, L1) was 4.34 dB, over the 4.3 dB budget.
TARGET_DB = -10.3
SPEC_RATIOS = (0.885, 1.115)
SOLVE_RATIOS = ((0.884, 1.122),) * 3
CAPACITORS = ("c2", "cb", "cex")

# Drawn res_high_po of the core: length parameter, resistance parameter, share of it, width (um)
CORE_RESISTORS = (("rload_unit_l", "rload", 1.5, 5.73), ("rb1_l", "rb1", 1.0, 0.69), ("rb2_l", "rb2", 1.0, 0.69),
                  ("rboost_l", "rboost", 1.0, 0.69),
                  ("rdrain_n_l", "rdrain_n", 1.0, 0.69), ("rdrain_p_l", "rdrain_p", 1.0, 0.69))
RB2_CANDIDATES = (1.0e3, 1.3e3, 1.5e3, 2.0e3, 3.0e3)
SCALE_ORDER = ("c2", "cex", "cb")

# Locked corners with their own passives, and the capacitor extremes at tt
NOISE_CASES = (("tt", "typ"), ("tt", "low"), ("tt", "high"), ("ss_cold", "high"), ("ss_hot", "low"),
               ("ff_cold", "high"))

# Hot devices against high capacitors lie outside the locked corners, so they are held under a
# ceiling instead of entering the worst case; unheld, NF reached 6.4 dB there.
CROSSING_NOISE_CASES = (("ss_hot", "high"),)
CROSSING_NOISE_DB = 4.8

# Noise bench over this model, term by term, at the L1 centre (signoff sim noise on the schematic at
# each corner). Refit them with --calibrate after the core changes.
NOISE_CALIBRATION = {
    "tt": {"coils": 0.994, "M1": 1.449, "M2": 1.145, "M3": 0.496, "loads": 1.129, "Rb1": 0.998, "Rb2": 0.945},
    "ss_cold": {"coils": 0.950, "M1": 1.497, "M2": 1.109, "M3": 0.570, "loads": 0.958, "Rb1": 0.912, "Rb2": 0.746},
    "ss_hot": {"coils": 1.022, "M1": 1.578, "M2": 1.248, "M3": 0.543, "loads": 1.384, "Rb1": 1.143, "Rb2": 1.300},
    "ff_cold": {"coils": 0.948, "M1": 1.417, "M2": 1.033, "M3": 0.407, "loads": 1.020, "Rb1": 0.883, "Rb2": 0.648},
}


def gm1_needed(ct):
    """gm1 for M2 and M3 to add at most 0.3 to F, interpolated between 28 mS at 1.2 pF and 35 mS at 1.5 pF."""
    return 28e-3 + (ct - 1.2e-12) / 0.3e-12 * 7e-3


def stage_from(m1, core, item):
    m2, m3 = core["m2"], core["m3"]
    return Stage(
        gm1=m1["gm"], gmb1=m1["gmbs"], gds1=m1["gds"], cgs1=m1["cgs_total"], cgd1=m1["cgd_total"],
        csb1=m1["capbs"] + wire("s1"), cdb1=m1["capbd"], g3=m3["gm"] + m3["gmbs"],
        cd1=m3["cgs_total"] + m3["capbs"] + wire("d1"), cg1_wire=wire("g1"), rb1=core["rb1"],
        cc=core["cc"], cg2=gate_two(core), rb2=core["rb2"], gm2=m2["gm"], gm3=m3["gm"],
        loads=core["loads"], temp_c=item.temp, calibration=tuple(NOISE_CALIBRATION[item.name].items()))


def case_scale(ratios, passives):
    return tuple({"typ": 1.0, "low": pair[0], "high": pair[1]}[passives] for pair in ratios)


def with_plates(match, layout, sides=None):
    """Bottom plates of every capacitor, from its cell side, with their spread over the kit's variants."""
    counts, nodes = layout
    plates, spreads = [], []
    for name in SCALE_ORDER:
        side = sides[name] if sides else mim_side(getattr(match, name), counts[name])
        side = max(side, 0.0)
        nominal = plate_value(side)
        plates.append(counts[name] * nominal)
        spreads.append((plate_value(side, "low") / nominal, plate_value(side, "high") / nominal))
    return replace(match, plates=tuple(plates), plate_nodes=tuple(nodes[name] for name in SCALE_ORDER),
                   plate_spread=tuple(spreads))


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


def worst_noise_db(match, stages, ratios, cases=NOISE_CASES):
    """Largest NF (dB) over the band points at every noise case."""
    frequencies = np.concatenate([band_points(band) for band in BANDS_HZ])
    return max(float(noise_figure_db(match, stages[name], frequencies, case_scale(ratios, passives)).max())
               for name, passives in cases)


def solve(stages, ratios, layout):
    """Match values that hold S11 under the target over every case, with the least worst-case NF."""
    stage = stages["tt"]
    cases = scaling_cases(ratios)
    scale = tuple(cases[:, index][:, None] for index in range(3))
    gm_scale = cases[:, 3][:, None]
    omega = 2 * math.pi * np.concatenate([band_points(band) for band in BANDS_HZ])[None, :]
    floor = 10 ** (TARGET_DB / 20)

    def cost(values):
        match, tank_hz = unpack(values)
        match = with_plates(match, layout)
        ct = match.cex + stage.cgs1
        gamma = np.abs(reflection(match, stage, omega, scale, gm_scale)).max()
        real_part = stage.gm1 * match.ls / ct
        bounds = (penalty(match.c2, *C2_RANGE, 1e-12) + penalty(match.cb, *CB_RANGE, 1e-12)
                  + penalty(ct, *CT_RANGE, 1e-14) + penalty(real_part, *REAL_PART_RANGE, 1.0) * 0.05
                  + penalty(tank_hz / TANK_HZ, 1 - TANK_SPREAD, 1 + TANK_SPREAD, 0.01))
        crossing = worst_noise_db(match, stages, ratios, CROSSING_NOISE_CASES)
        return (20 * max(gamma - floor, 0.0) + gamma + NOISE_WEIGHT * worst_noise_db(match, stages, ratios)
                + 10 * NOISE_WEIGHT * max(crossing - CROSSING_NOISE_DB, 0.0) + bounds)

    best = None
    for ct in (0.9e-12, 1.2e-12):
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


def match_layout(netlist):
    """Cell count of each capacitor and the node that its met3 bottom plate faces, from lna_match."""
    if not netlist.exists():
        raise SizingError(f"{netlist} is missing")
    text = netlist.read_text()
    counts, nodes = {}, {}
    for name in CAPACITORS:
        cells = re.findall(rf"^x{name}_\d+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s", text, re.M | re.I)
        if not cells:
            raise SizingError(f"{netlist} has no x{name}_N cap_mim_m3_1 cells")
        bottoms = {bottom.lower() for _, bottom in cells}
        if len(bottoms) != 1:
            raise SizingError(f"the x{name}_N cells of {netlist} face their bottom plates to {sorted(bottoms)}")
        plate = re.findall(rf"^cplate_{name}\s+(\S+)\s+VSS\s+{{(\d+)\s*\*\s*mim_plate\({name}_side\)}}\s*$",
                           text, re.M | re.I)
        if len(plate) != 1 or plate[0][0].lower() not in bottoms or int(plate[0][1]) != len(cells):
            raise SizingError(f"{netlist} needs one cplate_{name} on {bottoms.pop()} of "
                              f"{{{len(cells)}*mim_plate({name}_side)}}, found {plate}")
        counts[name] = len(cells)
        nodes[name] = bottoms.pop()
    return counts, nodes


def realise(match, layout):
    """Square MIM cells for each capacitor, the values they give, and their ratios at the cap corners."""
    counts = layout[0]
    sides, values, ratios = {}, {}, {}
    for name in CAPACITORS:
        side = mim_square(getattr(match, name), counts[name])
        sides[name] = side
        values[name] = counts[name] * mim_value(side, side)
        low = mim_value(side, side, "low") / mim_value(side, side)
        high = mim_value(side, side, "high") / mim_value(side, side)
        ratios[name] = (min(low, SPEC_RATIOS[0]), max(high, SPEC_RATIOS[1]))
    realised = with_plates(replace(match, c2=values["c2"], cb=values["cb"], cex=values["cex"]), layout, sides)
    return realised, sides, (ratios["c2"], ratios["cex"], ratios["cb"])


def edge_noise_db(match, stage, scale):
    return {band: noise_figure_db(match, stage, np.array(edges), scale) for band, edges in BANDS_HZ.items()}


def table_row(label, s11, noise, note=""):
    return (f"  {label:<20}" + "".join(f"{value:8.2f}" for band in BANDS_HZ for value in s11[band]) + "  "
            + "".join(f"{value:7.2f}" for band in BANDS_HZ for value in noise[band]) + note)


def print_corner_table(match, stages, ratios):
    """S11 and NF at the band edges for each capacitor case and at each locked corner."""
    stage = stages["tt"]
    (low2, high2), (lowx, highx), (lowb, highb) = ratios
    rows = [("nominal, gm x1", (1, 1, 1), (1.0,)),
            ("nominal", (1, 1, 1), GM_SPREAD),
            ("C2 low", (low2, 1, 1), GM_SPREAD), ("C2 high", (high2, 1, 1), GM_SPREAD),
            ("Cex low", (1, lowx, 1), GM_SPREAD), ("Cex high", (1, highx, 1), GM_SPREAD),
            ("Cb low", (1, 1, lowb), GM_SPREAD), ("Cb high", (1, 1, highb), GM_SPREAD),
            ("all low", (low2, lowx, lowb), GM_SPREAD), ("all high", (high2, highx, highb), GM_SPREAD)]
    print("S11 and NF (dB) at the band edges, bottom plates included, coils at Q = 15. S11 is the worst over")
    print("gm x0.8, x1, x1.2 unless noted. NF is at gm x1 at tt, or at the corner's own operating point.")
    print(f"  {'capacitors':<20}{'S11 1207':>8}{'1228':>8}{'1561':>8}{'1602':>8}  {'NF 1207':>7}{'1228':>7}{'1561':>7}{'1602':>7}")
    for label, scale, gm_scales in rows:
        print(table_row(label, edge_s11_db(match, stage, scale, gm_scales), edge_noise_db(match, stage, scale)))
    worst_noise = 0.0
    for name, passives in NOISE_CASES:
        scale = case_scale(ratios, passives)
        noise = edge_noise_db(match, stages[name], scale)
        worst_noise = max([worst_noise] + [float(value.max()) for value in noise.values()])
        if name != "tt":
            print(table_row(f"{name}, caps {passives}", edge_s11_db(match, stages[name], scale, (1.0,)), noise,
                            f"   (gm1 {stages[name].gm1 * 1e3:.1f} mS)"))
    for name, passives in CROSSING_NOISE_CASES:
        scale = case_scale(ratios, passives)
        print(table_row(f"{name}, caps {passives}", edge_s11_db(match, stages[name], scale, (1.0,)),
                        edge_noise_db(match, stages[name], scale), f"   (crossing, held under {CROSSING_NOISE_DB} dB)"))
    worst = worst_s11_db(match, stage, ratios, points=5)
    print(f"  {'all 27 x gm':<20}{'L2 ' + format(worst['L2'], '.2f'):>16}{'L1 ' + format(worst['L1'], '.2f'):>16}"
          f"  {'worst NF ' + format(worst_noise, '.2f'):>28}")
    print("  (S11 worst over 5 points a band; NF worst over the edges of the six noise cases)")
    return worst, worst_noise


def print_noise(stages, match, ratios):
    print("NF split as F - 1 terms at the band edges, each locked corner with its own passives (calibrated")
    print("to the noise bench; channel gamma = 1.2 before calibration, flicker left out)")
    terms = ("coils", "M1", "M2", "M3", "loads", "Rb1", "Rb2")
    print(f"  {'corner':<8}{'MHz':>8}" + "".join(f"{term:>7}" for term in terms) + f"{'F':>7}{'NF dB':>7}")
    for name, stage in stages.items():
        scale = case_scale(ratios, corner(name).passives)
        for band, edges in BANDS_HZ.items():
            split = noise_split(match, stage, np.array(edges), scale)
            for index, frequency in enumerate(edges):
                total = 1 + sum(split[term][index] for term in terms)
                print(f"  {name:<8}{frequency / 1e6:8.1f}" + "".join(f"{split[term][index]:7.3f}" for term in terms)
                      + f"{total:7.3f}{10 * math.log10(total):7.2f}")


def passive_ratios(core, passives):
    """Cc and res_high_po at a passive corner over their nominal values."""
    side = mim_side(core["cc"], 1)
    return mim_value(side, side, passives) / mim_value(side, side), hipo_sheet(passives) / hipo_sheet("typ")


def corner_balance(core, name, frequency=L1_CENTRE_HZ, rb2=None):
    cc_ratio, res_ratio = passive_ratios(core, corner(name).passives)
    return balance(core, frequency, rb2, cc_ratio, res_ratio)


def print_balance(cores, source):
    print(f"Balance at the L1 centre, Cc, Rb2 and the loads at each corner's passives ({source})")
    print("  half B over half A from gm, gmb, gds and the output loads, with Rb shorted in RANGE=1")
    print(f"  {'corner':<8}{'product':>9}{'Cg2 fF':>8}{'lead deg':>10}{'lag deg':>9}{'amp r0':>8}{'amp r1':>8}"
          f"{'deg r0':>8}{'deg r1':>8}")
    for name, core in cores.items():
        figures = corner_balance(core, name)
        print(f"  {name:<8}{figures['product']:9.3f}{figures['cg2'] * 1e15:8.1f}{figures['lead_deg']:10.2f}"
              f"{figures['lag_deg']:9.2f}{figures['amp_r0_db']:8.2f}{figures['amp_r1_db']:8.2f}"
              f"{figures['phase_r0_deg']:8.2f}{figures['phase_r1_deg']:8.2f}")


def print_rb2_trade(match, stages, cores, ratios, candidates=RB2_CANDIDATES):
    """Rb2's own F - 1 term against the phase lead it gives and the phase error it leaves at the band edges."""
    edges = (BANDS_HZ["L2"][0], BANDS_HZ["L1"][1])
    chosen = cores["tt"]["rb2"]
    print(f"Rb2 against the phase lead (model), Rb2 = {chosen:.0f} ohm in lna_bias. Rb2's F - 1 term and NF are the")
    print(f"worst over both bands. Lead and phase error (half B over half A, less 180 degrees) at "
          f"{edges[0] / 1e6:.0f} and {edges[1] / 1e6:.0f} MHz")
    print(f"  {'Rb2 ohm':>8}{'corner':>9}{'Rb2 F-1':>9}{'NF dB':>7}{'lead lo':>9}{'lead hi':>9}"
          f"{'r0 lo':>8}{'r0 hi':>8}{'r1 lo':>8}{'r1 hi':>8}{'worst':>8}")
    frequencies = np.concatenate([np.array(band) for band in BANDS_HZ.values()])
    for rb2 in sorted(set(candidates) | {chosen}):
        for name, stage in stages.items():
            trial = replace(stage, rb2=rb2)
            scale = case_scale(ratios, corner(name).passives)
            term = float(noise_split(match, trial, frequencies, scale)["Rb2"].max())
            noise = float(noise_figure_db(match, trial, frequencies, scale).max())
            low, high = (corner_balance(cores[name], name, frequency, rb2) for frequency in edges)
            phases = (low["phase_r0_deg"], high["phase_r0_deg"], low["phase_r1_deg"], high["phase_r1_deg"])
            mark = " *" if rb2 == chosen else ""
            print(f"  {rb2:8.0f}{name:>9}{term:9.3f}{noise:7.2f}{low['lead_deg']:9.2f}{high['lead_deg']:9.2f}"
                  + "".join(f"{value:8.2f}" for value in phases) + f"{max(abs(value) for value in phases):8.2f}{mark}")


def calibrate(folder, match, stages, ratios):
    """Compare the model with a noise bench run (folder/CORNER/noise_*.txt) and print the fitted ratios."""
    sys.path.insert(0, str(ROOT))
    from daula.measure import noise_groups
    from daula.output import read_wrdata

    def term_of(instance):
        name = instance.removeprefix("xdut.")
        if name.startswith("xmatch.xl"):
            return "coils"
        if name.startswith("xcore.xload"):
            return "loads"
        return {"xcore.xa.xm1": "M1", "xcore.xb.xm2": "M2", "xcore.xb.xm4": "M2", "xcore.xa.xm3": "M3",
                "xcore.xbias.xrb1": "Rb1", "xcore.xbias.xrb2": "Rb2"}.get(name, "rest")

    reference = 4 * 1.380649e-23 * 290.0 * 50.0
    print(f"size: calibrating against {folder}")
    for name, stage in stages.items():
        scale = case_scale(ratios, corner(name).passives)
        data = read_wrdata(Path(folder) / name / "noise_split.txt")
        frequency = float(data["frequency"][0])
        groups = noise_groups(data)
        source = groups.pop("rsrc")
        bench = {}
        for instance, power in groups.items():
            bench[term_of(instance)] = bench.get(term_of(instance), 0.0) + power / source
        model = {term: float(value[0]) for term, value in
                 noise_split(match, stage, np.array([frequency]), scale, calibrated=False).items()}
        print(f"size:   {name:<8} at {frequency / 1e6:.1f} MHz, bench / model: "
              + ", ".join(f"{term} {bench.get(term, 0.0):.3f}/{model[term]:.3f} = {bench.get(term, 0.0) / model[term]:.3f}"
                          for term in model) + f", rest {bench.get('rest', 0.0):.3f}")
        for band in ("l2", "l1"):
            data = read_wrdata(Path(folder) / name / f"noise_{band}.txt")
            measured = 10 * np.log10(np.asarray(data["inoise_spectrum"]) ** 2 / reference)
            modelled = noise_figure_db(match, stage, np.asarray(data["frequency"]), scale)
            print(f"size:   {name:<8} {band} NF bench " + " ".join(f"{value:.2f}" for value in measured)
                  + ", model " + " ".join(f"{value:.2f}" for value in modelled)
                  + f", largest gap {np.abs(modelled - measured).max():.2f} dB")


def core_geometry(root):
    """Drawn lengths of the core's resistors and the side of Cc, on the 0.01 um grid that the layout
    uses, so that the schematic and the extracted core hold the same devices."""
    params = netlist_params(root)
    missing = [name for _, name, _, _ in CORE_RESISTORS if name not in params] + ([] if "cc" in params else ["cc"])
    if missing:
        raise SizingError(f"the netlists give no numeric .param for {', '.join(missing)}")
    lines = ["* Core geometry: res_high_po lengths and the Cc side (um), from the kit's head, sheet and MIM",
             "* figures at nominal"]
    for length, name, share, width in CORE_RESISTORS:
        lines.append(f".param {length}={hipo_length(params[name] * share, width):.2f}")
    lines.append(f".param cc_side={mim_side(params['cc'], 1):.2f}")
    return lines


def write_sizes(path, m1, match, sides, counts, ct, real_part):
    figures, enclosure = plate_parameters()
    area, fringe = figures["typ"]
    lines = [
        "* Generated by scripts/size.py: do not edit, run make size",
        f"* M1 {m1['device']}, {m1['nf']} fingers of 100 uA, gm/ID {m1['gm_id']:.2f} S/A at tt",
        f".param m1_wf={m1['wf']:.2f}",
        f".param m1_nf={m1['nf']}",
        f".param m1_l={m1['l']:.2f}",
        f"* Dual-resonance match, Ct = {ct * 1e12:.3f} pF, gm1*Ls/Ct = {real_part:.1f} ohm, "
        f"tank {1 / (2 * math.pi * math.sqrt(match.l2 * match.c2)) / 1e6:.0f} MHz at nominal",
        f".param l1={match.l1 * 1e9:.2f}n",
        f".param l2={match.l2 * 1e9:.3f}n",
        f".param ls={match.ls * 1e9:.2f}n",
    ]
    for name in CAPACITORS:
        value = getattr(match, name)
        plate = match.plates[SCALE_ORDER.index(name)]
        lines.append(f"* {name}: {counts[name]} square cap_mim_m3_1 cells, {value * 1e12:.3f} pF at nominal, "
                     f"bottom plate {plate * 1e15:.1f} fF")
        lines.append(f".param {name}_side={sides[name]:.2f}")
    lines += [
        "* Met3 to substrate (F/um2, F/um) and met3 enclosure of the MIM (um), typical variant of the",
        "* ngspice extraction style and rule capm.3 in the kit's sky130A.tech",
        f".param mim_plate_area={area:.4g}",
        f".param mim_plate_fringe={fringe:.4g}",
        f".param mim_plate_enclosure={enclosure:.4g}",
    ] + core_geometry(ROOT)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build/tables"))
    parser.add_argument("--out", default=str(ROOT / "build/size/sizes.spice"))
    parser.add_argument("--work", default=str(ROOT / "build/size"))
    parser.add_argument("--calibrate", metavar="FOLDER",
                        help="compare the noise model with a noise bench run (signoff sim's spec/noise folder)")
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
        # Give the core its geometry here, because the committed sizes may predate a new resistor
        geometry = core_geometry(ROOT)
        points = run_corners(lambda item: core_operating_point(item, ROOT, work / "core", tables, geometry), CORNERS)
        cores = {name: {**{key: planned[key] for key in missing}, **devices, **passives}
                 for name, devices in points.items()}
        core_source = "core operating point, simulated"
        if missing:
            core_source += f", with {', '.join(missing)} PLANNED"
            print(f"size: the netlists give no numeric .param for {', '.join(missing)}, so these are planned: "
                  + ", ".join(f"{key} {planned[key]:.4g}" for key in missing), flush=True)
    else:
        planned = {**planned_core(tables), "ra_share": load_ra_share(ROOT)}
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
    layout = match_layout(ROOT / "netlist/lna_match.spice")
    print("size: bottom plates face " + ", ".join(f"{name} {layout[1][name]}" for name in CAPACITORS)
          + ", solving the match", flush=True)
    match = rounded(solve(stages, SOLVE_RATIOS, layout))

    # Realise the capacitors as MIM cells and check again with the kit's corner ratios
    counts = layout[0]
    match, sides, ratios = realise(match, layout)
    ct = match.cex + stage.cgs1
    real_part = stage.gm1 * match.ls / ct
    impedance = input_impedance(match, stage, 2 * math.pi * np.array(CENTRES_HZ))
    if stage.gm1 < gm1_needed(ct):
        print(f"size: gm1 {stage.gm1 * 1e3:.1f} mS is below the {gm1_needed(ct) * 1e3:.1f} mS that M2 and M3 need "
              f"at this Ct", file=sys.stderr)
    tank_hz = 1 / (2 * math.pi * math.sqrt(match.l2 * match.c2))
    print(f"size: chosen Ct {ct * 1e12:.3f} pF (Cex {match.cex * 1e12:.3f} pF + Cgs1 {stage.cgs1 * 1e15:.0f} fF), "
          f"gm1 {stage.gm1 * 1e3:.1f} mS (needs {gm1_needed(ct) * 1e3:.1f}), gm1*Ls/Ct {real_part:.1f} ohm")
    print(f"size: L1 {match.l1 * 1e9:.2f} nH, L2 {match.l2 * 1e9:.3f} nH, C2 {match.c2 * 1e12:.2f} pF, "
          f"Cb {match.cb * 1e12:.2f} pF, Ls {match.ls * 1e9:.2f} nH")
    (low2, high2) = ratios[0]
    print(f"size: tank {tank_hz / 1e6:.0f} MHz at nominal, {tank_hz / math.sqrt(high2) / 1e6:.0f} to "
          f"{tank_hz / math.sqrt(low2) / 1e6:.0f} MHz over C2's corners")
    for name in CAPACITORS:
        index = SCALE_ORDER.index(name)
        (low, high) = ratios[index]
        (plate_low, plate_high) = match.plate_spread[index]
        print(f"size:   {name} {counts[name]} cells of {sides[name]:.2f} um square, corner ratios {low:.4f} / {high:.4f}, "
              f"bottom plate on {match.plate_nodes[index]} {match.plates[index] * 1e15:.1f} fF "
              f"(x{plate_low:.3f} / x{plate_high:.3f})")
    print("size: Zin at the band centres " + ", ".join(f"{value.real:.1f}{value.imag:+.1f}j ohm" for value in impedance))
    print(f"size: coil series loss at the centres: L1 {coil_losses(match.l1)[0]:.2f}, Ls {coil_losses(match.ls)[0]:.2f}, "
          f"L2 {coil_losses(match.l2)[0]:.2f} ohm")
    centres = np.array((1215e6, 1575e6))
    print("size: gate swing over the available source voltage at 1215 and 1575 MHz (higher costs IIP3): "
          + ", ".join(f"{name} " + " / ".join(f"{value:.2f}" for value in
                                              gate_gain_db(match, stages[name], centres,
                                                           case_scale(ratios, corner(name).passives)))
                      + " dB" for name in stages))
    worst, worst_noise = print_corner_table(match, stages, ratios)

    # Print the noise split, the balance and the Rb2 trade
    print_noise(stages, match, ratios)
    print_balance(cores, core_source)
    print_rb2_trade(match, stages, cores, ratios)
    if arguments.calibrate:
        calibrate(arguments.calibrate, match, stages, ratios)

    write_sizes(Path(arguments.out), m1, match, sides, counts, ct, real_part)
    print(f"size: wrote {arguments.out}")
    if worst_noise > NF_BUDGET_DB:
        print(f"size: worst NF {worst_noise:.2f} dB misses the {NF_BUDGET_DB} dB budget", file=sys.stderr)
    if max(worst.values()) > -10.0:
        print(f"size: worst S11 {max(worst.values()):.2f} dB misses -10 dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        sys.exit(f"size: {error}")
