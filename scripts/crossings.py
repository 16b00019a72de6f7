#!/usr/bin/env python3
"""Crossings run"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/lna.toml"
BENCH_CONFIG = ROOT / "signoff/lna.toml"
LIMITS = ROOT / "signoff/lna.limits.toml"
ROW = re.compile(r"^row (\S+), (met|missed)(?: on the ([^:]+))?: (\S+) ?(\S*) \((.*)\) at (.*)$")
CLOSING = "Not a sign-off."


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    vdd: float
    temp: float
    about: str


CROSSINGS = (
    Crossing("ss_cold_low", "ss_hot", 1.62, -40, "slow and cold at low supply, low passives"),
    Crossing("ff_hot_high", "ff_cold", 1.62, 105, "fast and hot at low supply, high passives"),
    Crossing("ff_hot_low", "ff_low", 1.62, 105, "fast and hot at low supply, low passives"),
    Crossing("ff_cold_low", "ff_low", 1.98, -40, "fast and cold at high supply, low passives"),
    Crossing("tt_low", "tt_low", 1.8, 27, "typical devices, low passives"),
    Crossing("tt_high", "tt_high", 1.8, 27, "typical devices, high passives"),
    Crossing("sf", "sf", 1.8, 27, "slow nfets, fast pfets, typical passives"),
    Crossing("fs", "fs", 1.8, 27, "fast nfets, slow pfets, typical passives"),
)

# Fast devices against low passives move Cc against Cg2 the most, so the mismatch balance runs there too
MISMATCH = tuple(crossing for crossing in CROSSINGS if crossing.name in ("ff_cold_low", "ff_hot_low"))
MISMATCH_BENCH = "balance"
SEEDS = 40
NOMINAL_UA = 100


def load(path):
    with path.open("rb") as handle:
        return tomllib.load(handle)


def benches():
    """Every bench of the LNA but the whole-circuit transient, whose gain the ac bench also holds."""
    return [bench["name"] for bench in load(BENCH_CONFIG)["bench"] if bench["name"] != "tran"]


def project_rows():
    """Rows of the project's own, which the locked limits do not hold."""
    locked = {spec["name"] for spec in load(LIMITS).get("spec", [])}
    return {spec["name"] for spec in load(BENCH_CONFIG).get("spec", [])} - locked


def stretch_rows():
    specs = load(LIMITS).get("spec", []) + load(BENCH_CONFIG).get("spec", [])
    return {spec["name"] for spec in specs if spec.get("stretch")}


def run(crossing, names, out, samples=0, suffix=""):
    folder = out / f"{crossing.name}{suffix}"
    # Hold IBIAS at 100 uA, because the rows at 80 and 120 uA would triple the two-tone runs
    command = ["signoff", "sim", CONFIG, *names, "--corner", crossing.corner, "--samples", str(samples),
               "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}", "--at", f"ibias_ua={NOMINAL_UA}",
               "--out", str(folder)]
    print(f"crossings: {crossing.name}: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    (folder / "exit").write_text(f"{done.returncode}\n")
    print(f"crossings: {crossing.name}: exit {done.returncode}", flush=True)
    return done


def saved(crossing, out, suffix=""):
    """A finished run read back from its folder, with stdout and stderr together."""
    folder = out / f"{crossing.name}{suffix}"
    try:
        returncode = int((folder / "exit").read_text())
        log = (folder / "sim.log").read_text()
    except (OSError, ValueError) as error:
        sys.exit(f"crossings: {crossing.name} has no finished run in {folder}: {error}")
    return subprocess.CompletedProcess([], returncode, log, "")


def parse(done, names):
    rows, figures, unread = [], [], []
    for line in done.stdout.splitlines():
        found = ROW.match(line)
        if found:
            rows.append(found.groups())
        elif line.split(" ", 1)[0] in names and ": " in line:
            figures.append(line)
        elif line.startswith("row "):
            unread.append(line)
    return rows, figures, unread


def failed(done, rows, unread):
    """A missed row makes signoff sim exit 1; any other exit, or no closing line, is a failed run."""
    closed = any(line.startswith(CLOSING) for line in done.stdout.splitlines())
    return done.returncode not in (0, 1) or not closed or bool(unread) or not rows


def table(rows):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - figure", "     - limit", "     - netlist", "     - status"]
    for name, status, netlist, value, unit, limit, _ in rows:
        lines += [f"   * - {name}", f"     - {value} {unit}".rstrip(), f"     - {limit}", f"     - {netlist or 'not named'}",
                  f"     - {status}"]
    return lines


def mismatch_lines(results):
    """The mismatch balance at each of its crossings: the seeds' share inside the window."""
    lines = ["Mismatch balance", "----------------", "",
             f"The balance bench ran {SEEDS} fixed mismatch seeds at each crossing below, in the same run as the rest "
             "of this record. The row ``balance`` holds the share of seeds whose outputs stay within 1.5 dB and "
             "180 +- 10 degrees in both bands and ranges, against the specification's 38 of 40 at ss_cold; "
             "the aim at these crossings is the same share.", ""]
    failures = 0
    for crossing, (done, rows, figures, unread) in results.items():
        title = f"{crossing.name}, {SEEDS} seeds"
        lines += [title, "~" * len(title), ""]
        if failed(done, rows, unread):
            failures += 1
            lines += [f"signoff sim exited {done.returncode}, with {len(rows)} rows read. Its last lines:", "", "::", ""]
            lines += [f"   {line}" for line in (done.stdout + done.stderr).strip().splitlines()[-12:]] + [""]
        if rows:
            lines += table(rows) + [""]
        if figures:
            lines += ["::", ""] + [f"   {line}" for line in figures] + [""]
    return lines, failures


def write(path, results, stretch, project, mismatch):
    failures = 0
    lines = ["..  Generated by scripts/crossings.py (make crossings): do not edit.", "",
             "Crossings", "=========", "",
             "The locked corners pair the passives with the devices for each row's worst case. The crossings "
             "below are the other combinations that the specification's ranges allow. Each was run once with "
             f"`signoff sim {CONFIG}` on every bench of the LNA but the whole-circuit transient, without "
             f"mismatch and with IBIAS at {NOMINAL_UA} uA, outside CI, on {date.today().isoformat()}. lna_core is its extracted layout and "
             "lna_match its SPICE netlist. The netlist column gives signoff sim's own word, which is "
             "'schematic' while any cell (here lna_match, which is never drawn) has no layout. "
             "The status of each row is the one that signoff sim printed. Stretch rows are listed too and "
             "gate nothing. Rows marked (project) are the project's own, from its design review; the others are the "
             "specification's.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - crossing", "     - corner", "     - supply", "     - temperature", "     - what it tests",
             "     - rows missed"]
    for crossing, (done, rows, _, unread) in results.items():
        missed = [row[0] for row in rows if row[1] == "missed" and row[0] not in stretch]
        missed = [f"{name} (project)" if name in project else name for name in missed]
        state = ", ".join(missed) if missed else "none"
        goals = [row[0] for row in rows if row[1] == "missed" and row[0] in stretch]
        if goals:
            state += f" (stretch: {', '.join(goals)})"
        if failed(done, rows, unread):
            state = "the run failed, see below"
        lines += [f"   * - {crossing.name}", f"     - {crossing.corner}", f"     - {crossing.vdd} V",
                  f"     - {crossing.temp} C", f"     - {crossing.about}", f"     - {state}"]
    lines.append("")

    for crossing, (done, rows, figures, unread) in results.items():
        title = f"{crossing.name} ({crossing.about})"
        lines += [title, "-" * len(title), ""]
        if failed(done, rows, unread):
            failures += 1
            lines += [f"signoff sim exited {done.returncode}, with {len(rows)} rows read and "
                      f"{len(unread)} row lines that could not be read. Its last lines:", "", "::", ""]
            tail = (done.stdout + done.stderr).strip().splitlines()[-12:]
            lines += [f"   {line}" for line in tail] + [""]
        if rows:
            lines += table(rows) + [""]
        if figures:
            lines += ["Every figure that the benches printed:", "", "::", ""]
            lines += [f"   {line}" for line in figures] + [""]
    extra, more = mismatch_lines(mismatch)
    path.write_text("\n".join(lines + extra))
    return failures + more


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    parser.add_argument("--doc", default=str(ROOT / "doc/crossings.rst"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--rewrite", action="store_true", help="write the record again from the last runs")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    # Run every bench at each crossing
    # Each signoff sim runs its benches side by side, and a stability run of the extracted core
    # takes 1.2 GB, so only a few crossings run at once.
    names = benches()
    print(f"crossings: {len(CROSSINGS)} crossings, benches {', '.join(names)}", flush=True)
    if arguments.rewrite:
        runs = {crossing: saved(crossing, out) for crossing in CROSSINGS}
        seeded = {crossing: saved(crossing, out, "_mismatch") for crossing in MISMATCH}
    else:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = dict(zip(CROSSINGS, pool.map(lambda crossing: run(crossing, names, out), CROSSINGS)))

        # Run the balance bench over the seeds where the passives oppose the devices
        print(f"crossings: mismatch balance at {', '.join(item.name for item in MISMATCH)}, {SEEDS} seeds", flush=True)
        seeded = {crossing: run(crossing, [MISMATCH_BENCH], out, SEEDS, "_mismatch") for crossing in MISMATCH}
    results = {crossing: (done, *parse(done, names)) for crossing, done in runs.items()}
    mismatch = {crossing: (done, *parse(done, [MISMATCH_BENCH])) for crossing, done in seeded.items()}

    # Write the record, failures too
    failures = write(Path(arguments.doc), results, stretch_rows(), project_rows(), mismatch)
    total = len(CROSSINGS) + len(MISMATCH)
    print(f"crossings: wrote {arguments.doc}; {failures} of {total} runs failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
