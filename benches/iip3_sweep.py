"""Two-tone level sweep of the schematic at tt through signoff sim, recorded in doc/iip3_sweep.md."""

import argparse
import datetime
import glob
import os
import re
import subprocess
import sys

import linearity
import measure
import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "iip3")
RECORD = os.path.join(ROOT, "doc", "iip3_sweep.md")
LEVELS = [-60.0, -55.0, -50.0, -45.0, -40.0, -35.0, -30.0, -25.0, -20.0]
TONES = (0.999e9, 1.001e9)
NODES = ["rfin", "x", "y", "z", "rfout"]      # columns of tones.txt; rfout is read across the load

# The sweep is not a sign-off check, so its configuration is written here, outside signoff/.
CONFIG = """kind = "models"
kit = "sky130"

[models]
no_liberty = "two-tone sweep of the schematic, outside sign-off"

[library]
cells = ["sloop_core", "input_start", "bias", "trim_dac", "comparator"]
schematic = "ip/{cell}.sp"

[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = ""

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[bench]]
name = "iip3"
deck = "benches/iip3.sp"
minutes = 30
"""

HEADER = """# Two-tone sweep

The IIP3 of the schematic is taken from a level sweep of two tones at 0.999 and 1.001 GHz,
each of the power in the table available from a 50 Ohm source, at tt (1.80 V, 27 C), with
code 100000 and the comparator idle. `make iip3` runs `benches/iip3.sp` through `signoff sim`
at every level and fits the tones and the IM3 products over the last 500 ns of each run,
one period of the beat, with a 10 ps step. Output powers are read across the 50 Ohm load. The weaker tone and the
stronger IM3 product are shown. IIP3 comes from a 1:1 line through the tone and a 3:1 line
through IM3, fitted over the longest run of adjacent levels whose local slopes stay within 10 %
of 1 and 3. The columns for y and z give IM3 relative to the tone at those nodes.
"""


def run_sweep(levels, jobs):
    os.makedirs(OUT, exist_ok=True)
    config = os.path.join(OUT, "iip3.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG)
    runs = os.path.join(OUT, "runs")
    command = ["signoff", "sim", os.path.relpath(config, ROOT), "iip3", "-j", str(jobs), "--corner", "tt",
               "--out", os.path.relpath(runs, ROOT), "--at", "ptone=" + ",".join(f"{v:g}" for v in levels)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"{' '.join(command)} exited {result.returncode}: "
                                   f"{(result.stdout + result.stderr)[-600:]}")
    return runs


def folder_of(runs, level):
    matches = [path for path in glob.glob(os.path.join(runs, "spec", "iip3", "tt_*"))
               if re.search(rf"ptone_{re.escape(f'{level:.1f}')}(_|$)", os.path.basename(path))]
    if len(matches) != 1:
        raise measure.MeasureError(f"{len(matches)} run folders for {level:g} dBm")
    return matches[0]


def analyse(runs, levels):
    points, relative = [], []
    for level in levels:
        data = measure.read_table(os.path.join(folder_of(runs, level), "tones.txt"), 1 + len(NODES))
        waves = dict(zip(NODES, data[:, 1:].T))
        amplitudes = {node: linearity.tone_amplitudes(data[:, 0], wave, *TONES)
                      for node, wave in waves.items()}
        points.append(linearity.point(level, amplitudes["rfout"]))
        relative.append({node: 20 * linearity.math.log10(
            max(a["im3_low"], a["im3_high"]) / min(a["tone1"], a["tone2"]))
            for node, a in amplitudes.items()})
    return points, relative


def section(title, levels, jobs):
    lines = [f"## {title}", "",
             f"Run on {datetime.date.today()} with `make iip3`, schematic, tt.", ""]
    try:
        runs = run_sweep(levels, jobs)
        points, relative = analyse(runs, levels)
    except measure.MeasureError as error:
        return lines + [f"The sweep failed: {error}", ""], False
    lines += ["| input, dBm per tone | tone out, dBm | IM3 out, dBm | IM3 at y, dBc | IM3 at z, dBc | IM3 out, dBc |",
              "|---|---|---|---|---|---|"]
    for p, r in zip(points, relative):
        lines.append(f"| {p['input_dbm']:g} | {p['tone_dbm']:.2f} | {p['im3_dbm']:.2f} | "
                     f"{r['y']:.1f} | {r['z']:.1f} | {r['rfout']:.1f} |")
    lines.append("")
    try:
        fit = linearity.fit_iip3(points)
    except measure.MeasureError as error:
        return lines + [f"No IIP3: {error}.", ""], False
    lines += [f"Fitted from {fit['fit_from_dbm']:g} to {fit['fit_to_dbm']:g} dBm: IIP3 "
              f"{fit['iip3_dbm']:.1f} dBm, OIP3 {fit['oip3_dbm']:.1f} dBm, gain {fit['gain_db']:.2f} dB.", ""]
    return lines, True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--title", default="Current design")
    parser.add_argument("--levels", default=",".join(f"{v:g}" for v in LEVELS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    levels = [float(v) for v in args.levels.split(",")]
    lines, ok = section(args.title, levels, args.jobs)
    report.write_section(RECORD, HEADER, args.title, lines)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
