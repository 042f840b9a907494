"""Typical curves of the datasheet, drawn from the run folders that signoff leaves."""

import argparse
import csv
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import post  # noqa: E402

CONFIG = "signoff/sloop_front.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
BAND_HZ = (0.3e9, 1.0e9)
SIZE_IN = (6.0, 4.0)
DPI = 100
# Magic's netlist, or the project's with its fingers merged (layout/merge_fingers.py)
EXTRACTED_MARKS = ("sloop_core, extracted by Magic", "sloop_core, extracted by the project")


class PlotError(Exception):
    pass


# CONFIGURATION

def read_config(path):
    """Rows and corners of a configuration, its includes merged."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    rows, corners = list(data.get("spec", [])), list(data.get("corner", []))
    include = data.get("include")
    if include:
        included = read_config(os.path.join(ROOT, include))
        rows += included["spec"]
        corners += included["corner"]
    return {"spec": rows, "corner": corners}


def row_of(config, name):
    for row in config["spec"]:
        if row["name"] == name:
            return row
    raise PlotError(f"{CONFIG} has no row {name}")


def corner_of(config, name):
    for corner in config["corner"]:
        if corner["name"] == name:
            return corner
    raise PlotError(f"{CONFIG} has no corner {name}")


# RUN FOLDERS

def bench_folder(runs, bench):
    """The spec/BENCH folder, which exactly one of the run folders must hold."""
    found = [os.path.join(run, "spec", bench) for run in runs
             if os.path.isdir(os.path.join(run, "spec", bench))]
    if not found:
        raise PlotError(f"no run folder among {', '.join(runs)} holds spec/{bench}")
    if len(found) > 1:
        raise PlotError(f"spec/{bench} is in more than one run folder: {', '.join(found)}")
    return found[0]


def deck_conditions(folder):
    """Temperature and supply that a run's deck set."""
    name = os.path.join(folder, "run.sp")
    try:
        with open(name) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {name}: {error}") from error
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temp or not vdd:
        raise PlotError(f"{name}: no .temp or .param vdd line")
    return float(temp.group(1)), float(vdd.group(1))


def core_netlist(folder):
    name = os.path.join(folder, "cells.spice")
    try:
        with open(name) as handle:
            head = handle.read(4000)
    except OSError as error:
        raise PlotError(f"cannot read {name}: {error}") from error
    return "extracted core" if any(mark in head for mark in EXTRACTED_MARKS) else "schematic core"


def corner_run(bench_path, corner):
    """The run of a bench at a corner's own temperature and supply, not a mismatch sample.

    A whole run and a sim both name such a folder CORNER (rows without points) or
    CORNER_temp_T_vdd_V (rows with points), so the deck's own lines decide."""
    pattern = re.compile(re.escape(corner["name"]) + r"(_temp_[-0-9.]+_vdd_[0-9.]+)?")
    chosen = []
    for name in sorted(os.listdir(bench_path)):
        folder = os.path.join(bench_path, name)
        if not pattern.fullmatch(name) or not os.path.isdir(folder):
            continue
        temp, vdd = deck_conditions(folder)
        if abs(temp - corner["temp"]) < 1e-6 and abs(vdd - corner["vdd"]) < 1e-6:
            chosen.append(folder)
    if not chosen:
        raise PlotError(f"{bench_path}: no run at {corner['name']}, {corner['temp']} C, "
                        f"{corner['vdd']} V")
    plain = [folder for folder in chosen if os.path.basename(folder) == corner["name"]]
    return (plain or chosen)[0]


# INPUTS

def read_sp(folder):
    freq, (s11, _, s21, _) = measure.complex_columns(
        measure.read_table(os.path.join(folder, "sp.txt"), 9))
    return freq, measure.db20(s21), measure.db20(s11)


def read_noise(folder):
    data = measure.read_table(os.path.join(folder, "noise_sweep.txt"), 2)
    freq = data[:, 0]
    nf = np.array([measure.nf_db(density ** 2) for density in data[:, 1]])
    spot = post.noise(folder)["nf_db"]
    return freq, nf, spot


def read_chain(folder):
    data = measure.read_table(os.path.join(folder, "chain.txt"), 1 + len(post.CHAIN_COLUMNS))
    time = data[:, 0]
    wave = dict(zip(post.CHAIN_COLUMNS, data[:, 1:].T))
    _, vdd = deck_conditions(folder)
    half = vdd / 2
    enable = measure.crossings(time, wave["en"], half)
    if len(enable) != 1:
        raise PlotError(f"{folder}: en rose {len(enable)} times, expected once")
    done = measure.first_after(measure.crossings(time, wave["done"], half), enable[0])
    strobes = [t for t in measure.crossings(time, wave["cmp_clk"], half) if enable[0] < t < done]
    if not strobes:
        raise PlotError(f"{folder}: no comparator strobe between en and done")
    code = sum((wave[f"d{k}"] > half).astype(int) << k for k in range(6))
    return {"time": time, "offset": wave["rfout"] - wave["rep"], "code": code,
            "enable": enable[0], "done": done, "strobes": strobes}


RAMP_COLUMNS = ["vdd", "idd", "vbp", "rfout", "rep"]


def read_ramp(folder):
    data = measure.read_table(os.path.join(folder, "ramp.txt"), 1 + len(RAMP_COLUMNS))
    return dict(zip(["time"] + RAMP_COLUMNS, data.T))


def read_wake(folder):
    time, wave = post.waves(os.path.join(folder, "wake.txt"), post.WAKE_COLUMNS)
    fall = measure.single_crossing(time, wave["pd"], wave["pd"].max() / 2, rising=False)
    return {"time": time - fall, "offset": wave["rfout"] - wave["rep"]}


def read_offsets(run, rows):
    """Mismatch samples of each row from the run's spec/values.csv, by sample number."""
    name = os.path.join(run, "spec", "values.csv")
    try:
        with open(name, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {name}: {error}") from error
    found = {row: {} for row in rows}
    for record in records:
        row = record.get("row")
        if row not in found:
            continue
        match = re.fullmatch(r"(\S+) sample (\d+)", record.get("where") or "")
        if not match:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError) as error:
            raise PlotError(f"{name}: row {row} has an unparsed value {record.get('value')!r}") \
                from error
        if not np.isfinite(value):
            raise PlotError(f"{name}: row {row} has a non-finite value")
        found[row][int(match.group(2))] = value
    return name, found


# PLOTS

def new_axes():
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_sp(curves, limits, out):
    for key, label, limit_name in (("s21", "S21 (dB)", "s21"), ("s11", "S11 (dB)", "s11")):
        figure, axes = new_axes()
        for corner, (freq, s21, s11) in curves.items():
            axes.semilogx(freq / 1e9, s21 if key == "s21" else s11, color=COLOURS[corner],
                          label=corner)
        limit = limits[limit_name]
        axes.plot([BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9], [limit, limit], "k--", linewidth=1,
                  label="specification")
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
        axes.legend(loc="best", fontsize=8)
        save(figure, os.path.join(out, f"{key}.png"))


def plot_nf(curves, limit, out):
    figure, axes = new_axes()
    for corner, (freq, nf, spot) in curves.items():
        axes.semilogx(freq / 1e9, nf, color=COLOURS[corner], label=corner)
        axes.plot([0.9], [spot], "o", color=COLOURS[corner], markersize=4)
    axes.plot([0.9], [limit], "kv", label="specification at 0.9 GHz")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    axes.legend(loc="best", fontsize=8)
    save(figure, os.path.join(out, "nf.png"))


def plot_chain(run, out):
    # Start-up leaves rfout hundreds of mV off before calibration; the window starts 1 us
    # before the first strobe, so the trim steps stay readable.
    start = max(run["enable"], run["strobes"][0] - 1e-6)
    stop = post.TONE_START_S
    shown = (run["time"] >= start) & (run["time"] <= stop)
    if shown.sum() < 10:
        raise PlotError("the calibration window holds fewer than 10 points")
    time = run["time"][shown] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    top.plot(time, run["offset"][shown] * 1e3, color="tab:blue")
    top.set_ylabel("rfout - rep (mV)")
    bottom.step(time, run["code"][shown], where="post", color="tab:red")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
        for strobe in run["strobes"]:
            axes.axvline(strobe * 1e6, color="grey", linewidth=0.5)
        axes.axvline(run["done"] * 1e6, color="k", linestyle="--", linewidth=1)
    save(figure, os.path.join(out, "calibration.png"))


def plot_offsets(samples, out):
    before, after = samples["offset_pre"], samples["offset"]
    numbers = sorted(before)
    figure, axes = new_axes()
    axes.plot(numbers, [before[n] for n in numbers], "o", color="tab:orange",
              label="before trim")
    axes.plot(numbers, [after[n] for n in numbers], "s", color="tab:blue", label="after trim")
    axes.set_xticks(numbers)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("|rfout - rep| (mV)")
    axes.legend(loc="best", fontsize=8)
    save(figure, os.path.join(out, "offset.png"))


def plot_inrush(ramp, limit, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    top.plot(ramp["vdd"], ramp["idd"] * 1e3, color="tab:blue")
    top.axhline(limit, color="k", linestyle="--", linewidth=1, label="row idd_ramp at tt")
    top.set_ylabel("supply current (mA)")
    top.legend(loc="upper left", fontsize=8)
    bottom.plot(ramp["vdd"], ramp["vbp"], color="tab:red", label="vbp")
    bottom.plot(ramp["vdd"], ramp["rfout"], color="tab:green", label="rfout")
    bottom.plot(ramp["vdd"], ramp["vdd"], color="grey", linewidth=0.5, label="vdd")
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("vdd (V), ramped from 0 to 1.98 V in 100 us")
    bottom.legend(loc="upper left", fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, os.path.join(out, "inrush.png"))


def plot_wake(curves, limit_ns, out):
    figure, axes = new_axes()
    for name, wake in curves.items():
        final = wake["offset"][-1]
        axes.plot(wake["time"] * 1e9, (wake["offset"] - final) * 1e3, color=COLOURS[name], label=name)
    for level in (-2, 2):
        axes.axhline(level, color="k", linestyle=":", linewidth=1)
    axes.axvline(limit_ns, color="k", linestyle="--", linewidth=1, label="row wake")
    axes.set_ylim(-20, 20)
    axes.set_xlim(-50, 1500)
    axes.set_xlabel("time after pd falls (ns)")
    axes.set_ylabel("rfout - rep, from its final value (mV)")
    axes.legend(loc="best", fontsize=8)
    save(figure, os.path.join(out, "wake.png"))


# MAIN

def make(runs, out):
    """Read and check every input first, then draw, so that a bad input leaves no plot."""
    for run in runs:
        if not os.path.isdir(os.path.join(run, "spec")):
            raise PlotError(f"{run} is not a run folder of signoff (no spec/ in it)")
    config = read_config(os.path.join(ROOT, CONFIG))
    corners = [corner_of(config, name) for name in CORNERS]
    sources = []

    sp_path, noise_path = bench_folder(runs, "sp"), bench_folder(runs, "noise")
    sp_curves, nf_curves = {}, {}
    for corner in corners:
        folder = corner_run(sp_path, corner)
        sp_curves[corner["name"]] = read_sp(folder)
        sources.append(("s21.png, s11.png", folder, core_netlist(folder)))
        folder = corner_run(noise_path, corner)
        nf_curves[corner["name"]] = read_noise(folder)
        sources.append(("nf.png", folder, core_netlist(folder)))

    chain_path = bench_folder(runs, "chain")
    folder = corner_run(chain_path, corner_of(config, "tt"))
    chain = read_chain(folder)
    sources.append(("calibration.png", folder, core_netlist(folder)))

    ramp_path = bench_folder(runs, "ramp")
    folder = corner_run(ramp_path, corner_of(config, "tt"))
    ramp = read_ramp(folder)
    sources.append(("inrush.png", folder, core_netlist(folder)))

    wake_path = bench_folder(runs, "wake")
    wake_curves = {}
    for corner in corners:
        folder = corner_run(wake_path, corner)
        wake_curves[corner["name"]] = read_wake(folder)
        sources.append(("wake.png", folder, core_netlist(folder)))

    rows = {name: row_of(config, name) for name in ("offset_pre", "offset")}
    values, samples = read_offsets(os.path.dirname(os.path.dirname(chain_path)), rows)
    for name, row in rows.items():
        if len(samples[name]) != row["samples"]:
            raise PlotError(f"{values}: row {name} has {len(samples[name])} samples, "
                            f"expected {row['samples']}")
    if set(samples["offset_pre"]) != set(samples["offset"]):
        raise PlotError(f"{values}: offset_pre and offset hold different samples")
    sample_netlists = {core_netlist(os.path.join(chain_path, f"tt_sample_{n}"))
                       for n in samples["offset"]}
    sources.append(("offset.png", values, ", ".join(sorted(sample_netlists))))

    limits = {"s21": row_of(config, "s21")["min"], "s11": row_of(config, "s11")["max"]}
    os.makedirs(out, exist_ok=True)
    plot_sp(sp_curves, limits, out)
    plot_nf(nf_curves, row_of(config, "nf")["max"], out)
    plot_chain(chain, out)
    plot_offsets(samples, out)
    plot_inrush(ramp, row_of(config, "idd_ramp")["max"], out)
    plot_wake(wake_curves, row_of(config, "wake")["max"], out)
    return sources


def write_sources(sources, out):
    lines = ["# Sources of the plots", "",
             "Generated by `doc/plots/make_plots.py`; do not edit.", "",
             "| plot | run | core |", "|---|---|---|"]
    for plot, folder, netlist in sources:
        lines.append(f"| {plot} | `{os.path.relpath(folder, ROOT)}` | {netlist} |")
    with open(os.path.join(out, "sources.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+",
                        help="run folders of signoff (each holds spec/), e.g. build/signoff/sloop_front")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args(argv[1:])
    try:
        sources = make([os.path.abspath(run) for run in args.runs], args.out)
    except (PlotError, measure.MeasureError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    write_sources(sources, args.out)
    for plot, folder, netlist in sources:
        print(f"{plot}: {os.path.relpath(folder, ROOT)} ({netlist})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
