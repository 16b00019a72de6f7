"""Block nonlinearity at the corners"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from daula.output import read_wrdata  # noqa: E402
from sizing_kit import CORNERS, SizingError, corner, header, printed_values, run_ngspice  # noqa: E402

BLOCKS = ROOT / "benches" / "blocks"
FIT_HALF_RANGE = 0.05
FIT_DEGREE = 5
SOURCE_RESISTANCE = 50.0
BANDS = ("l2", "l1")
NODES = {"g1": "v(xdut.g1)", "d1": "v(xdut.xcore.d1)", "vc": "v(xdut.xcore.vc)",
         "g2": "v(xdut.xcore.g2)", "outp": "v(outp)", "outn": "v(outn)"}


def progress(text):
    print(f"blocks: {text}", flush=True)


def deck(item, fragment, parameters):
    lines = [f"* {fragment} at {item.name}", header(item).rstrip(),
             f".include {ROOT / 'netlist' / 'lna.spice'}"]
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
    lines.append((BLOCKS / f"{fragment}.sp").read_text())
    return "\n".join(lines) + "\n.end\n"


def fit(folder, name):
    """Coefficients 1 to 3 of a polynomial fit of the current against the
    swept deviation over a small symmetric range."""
    data = read_wrdata(folder / f"{name}.txt")
    scale = next(iter(data))
    sweep, current = data[scale], data["current"]
    inside = np.abs(sweep) <= FIT_HALF_RANGE + 1e-9
    if inside.sum() < 2 * FIT_DEGREE:
        raise SizingError(f"{folder / name}.txt: too few points inside +-{FIT_HALF_RANGE} V")
    coefficients = np.polynomial.polynomial.polyfit(sweep[inside], current[inside], FIT_DEGREE)
    return coefficients[1:4]


def inverse(coefficients):
    """Coefficients 1 to 3 of the voltage against the current."""
    first, second, third = coefficients
    return np.array([1 / first, -second / first**3, (2 * second**2 - first * third) / first**5])


def antenna_dbm(amplitude, transfer):
    """Available power at the antenna that puts amplitude on a block input
    whose transfer from the available voltage is transfer."""
    return 10 * math.log10((amplitude / transfer) ** 2 / (2 * SOURCE_RESISTANCE) / 1e-3)


def intercept(coefficients):
    first, _, third = coefficients
    return math.sqrt(4 / 3 * abs(first / third))


def simulate(item, level, folder):
    folder = Path(folder) / item.name / f"r{level}"

    # take the operating point and the transfer
    log = run_ngspice(folder, "operating_point", deck(item, "operating_point", {"range_level": level}))
    values = printed_values(log)
    try:
        node = {name: values[probe] for name, probe in NODES.items()}
    except KeyError as missing:
        raise SizingError(f"{folder / 'operating_point.log'}: {missing} was not printed") from None
    transfer = [read_wrdata(folder / f"transfer_{frequency}.txt", complex_values=True)
                for frequency in ("1215e6", "1575e6")]

    # sweep each block about its operating point
    parameters = {"range_level": level, **{f"{name}_op": value for name, value in node.items()}}
    for fragment in ("m1", "m3", "m2", "load"):
        run_ngspice(folder, fragment, deck(item, fragment, parameters))

    rows = []
    forward = {name: fit(folder, name) for name in ("m1", "m3", "m2", "load")}
    for index, band in enumerate(BANDS):
        gain = {name: abs(transfer[index][name][0]) for name in ("vgs1", "vd1", "vg2", "voutn")}
        blocks = {
            "m1": (forward["m1"], gain["vgs1"]),
            "m2": (forward["m2"], gain["vg2"]),
            "m3": (inverse(forward["m3"]), gain["vd1"] * abs(forward["m3"][0])),
            "load": (inverse(forward["load"]), gain["voutn"] * abs(forward["load"][0])),
        }
        for name, (coefficients, transfer_gain) in blocks.items():
            rows.append((item.name, level, band, name, coefficients, transfer_gain,
                         antenna_dbm(intercept(coefficients), transfer_gain)))
    progress(f"{item.name} RANGE={level}: d1 {node['d1']:.3f} V, vc {node['vc']:.3f} V, "
             f"outn {node['outn']:.3f} V, outp {node['outp']:.3f} V")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=[item.name for item in CORNERS])
    parser.add_argument("--out", default=str(ROOT / "build" / "blocks"))
    arguments = parser.parse_args()

    # run each corner and range, three simulations at a time
    jobs = [(corner(name), level) for name in arguments.corners for level in (1, 0)]
    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            results = list(pool.map(lambda job: simulate(*job, arguments.out), jobs))
    except SizingError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    # print the coefficients and the implied intercepts
    # m1 and m2 are current against gate voltage (A/V^n), m3 the voltage at d1 against the
    # current into it and the load its voltage against current (V/A^n). The transfer is from
    # the available voltage to the block's input, in V/V or A/V.
    print("corner   range band block        c1           c2           c3     transfer  IIP3 dBm")
    for rows in results:
        for name, level, band, block, coefficients, transfer_gain, dbm in rows:
            first, second, third = coefficients
            print(f"{name:8s} {level:5d} {band:4s} {block:5s} {first:12.4e} {second:12.4e} {third:12.4e}"
                  f" {transfer_gain:9.4g} {dbm:8.2f}")

    # name the block with the lowest intercept
    for rows in results:
        for band in BANDS:
            name, level, _, block, _, _, dbm = min((row for row in rows if row[2] == band),
                                                   key=lambda row: row[6])
            print(f"blocks: {name} RANGE={level} {band}: {block} sets IM3 ({dbm:.2f} dBm at the antenna)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
