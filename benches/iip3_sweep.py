"""Two-tone level sweeps of the extracted core at tt through signoff sim, recorded in doc/iip3_sweep.md."""

import argparse
import datetime
import glob
import math
import os
import re
import subprocess
import sys
import time

import linearity
import measure
import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "iip3")
RECORD = os.path.join(ROOT, "doc", "iip3_sweep.md")
PLOT = os.path.join(ROOT, "doc", "plots", "two_tone.png")
CENTRE = 1e9
SPACINGS = {"1meg": 1e6, "10meg": 10e6}    # deck parameter fdelta, each tone's offset from 1 GHz
LEVELS = [-60.0, -55.0, -50.0, -45.0, -40.0, -35.0, -30.0, -25.0]
BUFFER_LEVELS = [30.0, 35.0, 40.0, 45.0, 50.0, 55.0, 60.0, 65.0, 70.0]
FRONT_NODES = ["x", "y", "z", "rfout"]     # columns of tones.txt; rfout is read across the load
BUFFER_NODES = ["y", "z", "rfout"]
EXTRACTED = "sloop_core, extracted by the project"

# The sweeps are not sign-off checks, so their configuration is written here, outside signoff/.
CONFIG = """kind = "models"
kit = "sky130"

[models]
no_liberty = "two-tone sweeps of the extracted core, outside sign-off"

[library]
cells = ["sloop_core", "input_start", "bias", "trim_dac", "comparator"]
schematic = "ip/{cell}.sp"

[[cell]]
name = "sloop_core"
layout = "build/layout/sloop_core.gds"
parasitics = "c"
# Magic's extraction with its parallel fingers merged (make layout, doc/merged_fingers.md)
extracted = "build/extracted/sloop_core_merged.spice"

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

[[bench]]
name = "buffer_iip3"
deck = "benches/buffer_iip3.sp"
minutes = 30
"""

HEADER = """# Two-tone sweeps

The IIP3 is taken from a level sweep of two tones at 1 GHz +/- fdelta, each of the power in the
table available from a 50 Ohm source, at tt (1.80 V, 27 C), with code 100000 and the comparator
idle. `make iip3` runs `benches/iip3.sp` through `signoff sim -j 3` at every level and both
spacings (fdelta of 1 MHz and 10 MHz), on the extracted core (Magic, capacitance only, parallel
fingers merged) with the other blocks as schematics. Each run starts from the operating point,
settles for 150 ns, and is analysed over one period of the beat that follows (500 ns at 1 MHz,
50 ns at 10 MHz) with a 10 ps step. One least-squares fit at each node gives both tones, both
IM3 products, the fifth-order products, and the second-order products at f2 - f1, f1 + f2, 2 f1
and 2 f2.

- Output powers are read across the 50 Ohm load. The weaker tone and the stronger IM3 product
  are shown.
- The dBc columns give the stronger IM3 product, or the product at f2 - f1, relative to the
  weaker tone at the same node (x and y inside the core, z at the buffer's input, rfout across
  the load).
- IIP3 comes from a 1:1 line through the tone and a 3:1 line through IM3, fitted over the longest
  run of adjacent levels whose local slopes stay within 10 % of 1 and 3.

The buffer (INV5 with Rf_b) is measured alone by `make buffer-iip3`, which runs
`benches/buffer_iip3.sp` in the same way. It holds the blocks of sloop_front with rfin at AC
ground through 10 nF, so x and y carry almost no tone and INV4 is only an output conductance at z.
The two tones enter z as a current from a 10 kOhm Norton source through 300 pF, and the level is
the peak current of each tone in dB above 1 uA. The output load is the application's 50 Ohm
through 300 pF. The buffer's OIP3 is output referred, across the load, and does not depend on
the unit of the input. The y column gives the tone at y relative to the tone at z.

The first two sections below are older runs of the schematic, with tones 1 GHz +/- 1 MHz only
and nine levels up to -20 dBm.
"""


def write_config():
    os.makedirs(OUT, exist_ok=True)
    config = os.path.join(OUT, "iip3.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG)
    return config


def run_sweep(bench, level_name, levels, jobs):
    """One signoff sim over every level and both spacings; returns the runs' folder and seconds."""
    config = write_config()
    runs = os.path.join(OUT, bench)
    command = ["signoff", "sim", os.path.relpath(config, ROOT), bench, "-j", str(jobs), "--corner", "tt",
               "--out", os.path.relpath(runs, ROOT),
               "--at", f"{level_name}=" + ",".join(f"{v:g}" for v in levels),
               "--at", "fdelta=" + ",".join(SPACINGS)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise measure.MeasureError(f"{' '.join(command)} exited {result.returncode}: "
                                   f"{(result.stdout + result.stderr)[-600:]}")
    return runs, seconds


def folder_of(runs, bench, values):
    """The run folder whose name holds every NAME_VALUE pair; the core in it must be extracted."""
    patterns = [rf"(^|_){re.escape(name)}_{re.escape(text)}(_|$)" for name, text in values.items()]
    matches = [path for path in glob.glob(os.path.join(runs, "spec", bench, "tt_*"))
               if all(re.search(pattern, os.path.basename(path)) for pattern in patterns)]
    if len(matches) != 1:
        raise measure.MeasureError(f"{len(matches)} run folders of {bench} for {values}")
    try:
        with open(os.path.join(matches[0], "cells.spice")) as handle:
            cells = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"no netlist in {matches[0]}: {error}") from error
    if EXTRACTED not in cells:
        raise measure.MeasureError(f"{matches[0]} did not simulate the extracted core")
    return matches[0]


def node_amplitudes(folder, nodes, fdelta):
    data = measure.read_table(os.path.join(folder, "tones.txt"), 1 + len(nodes))
    return {node: linearity.tone_amplitudes(data[:, 0], wave, CENTRE - fdelta, CENTRE + fdelta)
            for node, wave in zip(nodes, data[:, 1:].T)}


def analyse_front(runs, levels, spacing):
    rows = []
    for level in levels:
        folder = folder_of(runs, "iip3", {"fdelta": spacing, "ptone": f"{level:.1f}"})
        amplitudes = node_amplitudes(folder, FRONT_NODES, SPACINGS[spacing])
        row = linearity.point(level, amplitudes["rfout"])
        for node in FRONT_NODES:
            row[f"im3_{node}"] = linearity.dbc(amplitudes[node], "im3_low", "im3_high")
        for node in ("x", "y"):
            row[f"beat_{node}"] = linearity.dbc(amplitudes[node], "beat")
        rows.append(row)
    return rows


def analyse_buffer(runs, levels, spacing):
    # The input is a current in dBuA; the fit takes it in place of dBm, which leaves OIP3 unchanged.
    rows = []
    for level in levels:
        folder = folder_of(runs, "buffer_iip3", {"fdelta": spacing, "itone": f"{level:.1f}"})
        amplitudes = node_amplitudes(folder, BUFFER_NODES, SPACINGS[spacing])
        row = linearity.point(level, amplitudes["rfout"])
        row["im3_rfout"] = linearity.dbc(amplitudes["rfout"], "im3_low", "im3_high")
        row["im3_z"] = linearity.dbc(amplitudes["z"], "im3_low", "im3_high")
        y_tone = min(amplitudes["y"]["tone1"], amplitudes["y"]["tone2"])
        z_tone = min(amplitudes["z"]["tone1"], amplitudes["z"]["tone2"])
        if not (y_tone > 0 and z_tone > 0):
            raise measure.MeasureError(f"no tone at y or z in {folder}")
        row["y_to_z"] = 20 * math.log10(y_tone / z_tone)
        rows.append(row)
    return rows


def spacing_text(spacing):
    return f"1 GHz +/- {SPACINGS[spacing] / 1e6:g} MHz"


def run_line(target, runs, seconds, jobs):
    return (f"Run on {datetime.date.today()} with `{target}` on commit {report.commit(ROOT)}, extracted core, "
            f"tt. Both spacings were one `signoff sim -j {jobs}` of {runs} runs, {seconds:.0f} s in all.")


def plot_front(curves, path):
    """Tone and IM3 at the load against the input level, a panel a spacing, with the fitted lines."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(curves), sharey=True, figsize=(8.0, 4.0), dpi=100)
    for axes, (spacing, rows, fit) in zip(panels, curves):
        inputs = [r["input_dbm"] for r in rows]
        axes.plot(inputs, [r["tone_dbm"] for r in rows], "o-", label="tone")
        axes.plot(inputs, [r["im3_dbm"] for r in rows], "s-", label="IM3")
        if fit:
            line = [min(inputs), fit["iip3_dbm"]]
            axes.plot(line, [v + fit["gain_db"] for v in line], "--", color="grey", linewidth=0.8)
            axes.plot(line, [fit["oip3_dbm"] + 3 * (v - fit["iip3_dbm"]) for v in line], "--",
                      color="grey", linewidth=0.8)
            axes.set_title(f"{spacing_text(spacing)}, IIP3 {fit['iip3_dbm']:.1f} dBm", fontsize=9)
        else:
            axes.set_title(spacing_text(spacing), fontsize=9)
        axes.set_xlabel("input, dBm per tone")
        axes.set_ylim(-130, 10)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("at the 50 Ohm load, dBm")
    panels[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def front_sections(title, levels, jobs):
    titles = [f"{title}: extracted core, tones {spacing_text(s)}" for s in SPACINGS]
    try:
        runs, seconds = run_sweep("iip3", "ptone", levels, jobs)
    except measure.MeasureError as error:
        return [[f"## {t}", "", f"The sweep failed: {error}", ""] for t in titles], False
    ok = True
    sections = []
    curves = []
    for heading, spacing in zip(titles, SPACINGS):
        lines = [f"## {heading}", "", run_line("make iip3", len(levels) * len(SPACINGS), seconds, jobs), ""]
        try:
            rows = analyse_front(runs, levels, spacing)
        except measure.MeasureError as error:
            sections.append(lines + [f"The analysis failed: {error}", ""])
            ok = False
            continue
        lines += ["| input, dBm per tone | tone out, dBm | IM3 out, dBm | IM3 at x, dBc | IM3 at y, dBc "
                  "| IM3 at z, dBc | IM3 out, dBc | f2 - f1 at x, dBc | f2 - f1 at y, dBc |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            lines.append(f"| {r['input_dbm']:g} | {r['tone_dbm']:.2f} | {r['im3_dbm']:.2f} | {r['im3_x']:.1f} | "
                         f"{r['im3_y']:.1f} | {r['im3_z']:.1f} | {r['im3_rfout']:.1f} | {r['beat_x']:.1f} | "
                         f"{r['beat_y']:.1f} |")
        lines.append("")
        try:
            fit = linearity.fit_iip3(rows)
            lines += [f"Fitted from {fit['fit_from_dbm']:g} to {fit['fit_to_dbm']:g} dBm: IIP3 "
                      f"{fit['iip3_dbm']:.1f} dBm, OIP3 {fit['oip3_dbm']:.1f} dBm, gain {fit['gain_db']:.2f} dB.", ""]
        except measure.MeasureError as error:
            fit = None
            lines += [f"No IIP3: {error}.", ""]
            ok = False
        curves.append((spacing, rows, fit))
        sections.append(lines)
    if len(curves) == len(SPACINGS):
        plot_front(curves, PLOT)
        sections[-1] += [f"The curves of both spacings are in `doc/plots/two_tone.png`, written by this run.", ""]
    return sections, ok


def buffer_sections(title, levels, jobs):
    heading = f"{title}: buffer alone"
    lines = [f"## {heading}", ""]
    try:
        runs, seconds = run_sweep("buffer_iip3", "itone", levels, jobs)
    except measure.MeasureError as error:
        return [lines + [f"The sweep failed: {error}", ""]], False
    lines += [run_line("make buffer-iip3", len(levels) * len(SPACINGS), seconds, jobs), ""]
    ok = True
    fits = []
    for spacing in SPACINGS:
        try:
            rows = analyse_buffer(runs, levels, spacing)
        except measure.MeasureError as error:
            lines += [f"Tones {spacing_text(spacing)}: the analysis failed: {error}", ""]
            ok = False
            continue
        lines += [f"Tones {spacing_text(spacing)}:", "",
                  "| input, dBuA per tone | tone out, dBm | IM3 out, dBm | IM3 at z, dBc | IM3 out, dBc "
                  "| tone at y re z, dB |",
                  "|---|---|---|---|---|---|"]
        for r in rows:
            lines.append(f"| {r['input_dbm']:g} | {r['tone_dbm']:.2f} | {r['im3_dbm']:.2f} | {r['im3_z']:.1f} | "
                         f"{r['im3_rfout']:.1f} | {r['y_to_z']:.1f} |")
        lines.append("")
        try:
            fits.append((spacing, linearity.fit_iip3(rows)))
        except measure.MeasureError as error:
            lines += [f"No OIP3 at {spacing_text(spacing)}: {error}.", ""]
            ok = False
    if fits:
        lines += ["| tones | OIP3, dBm | fit from, dBuA | fit to, dBuA | tone out over the fit, dBm |",
                  "|---|---|---|---|---|"]
        for spacing, fit in fits:
            lines.append(f"| {spacing_text(spacing)} | {fit['oip3_dbm']:.1f} | {fit['fit_from_dbm']:g} | "
                         f"{fit['fit_to_dbm']:g} | {fit['tone_from_dbm']:.1f} to {fit['tone_to_dbm']:.1f} |")
        lines.append("")
    return [lines], ok


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", choices=["front", "buffer"])
    parser.add_argument("--title", default="Current design")
    parser.add_argument("--levels", help="levels in dBm (front) or dBuA (buffer), with commas between them")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    if args.sweep == "front":
        levels = [float(v) for v in args.levels.split(",")] if args.levels else LEVELS
        sections, ok = front_sections(args.title, levels, args.jobs)
    else:
        levels = [float(v) for v in args.levels.split(",")] if args.levels else BUFFER_LEVELS
        sections, ok = buffer_sections(args.title, levels, args.jobs)
    for lines in sections:
        report.write_section(RECORD, HEADER, lines[0][3:], lines)
        print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
