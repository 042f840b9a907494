"""Large-signal figures of the extracted core at tt through signoff sim, recorded in doc/large_signal.md."""

import argparse
import datetime
import glob
import math
import os
import re
import subprocess
import sys

import measure
import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "large_signal")
RECORD = os.path.join(ROOT, "doc", "large_signal.md")
LOAD_OHMS = 50.0
TT_VDD = 1.80

# The benches are not sign-off checks, so their configuration is written here, outside signoff/.
CONFIG = """kind = "models"
kit = "sky130"

[models]
no_liberty = "large-signal benches of the extracted core, outside sign-off"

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
name = "p1db"
deck = "benches/p1db.sp"
minutes = 10

[[bench]]
name = "supply"
deck = "benches/supply.sp"
minutes = 5

[[bench]]
name = "blocker"
deck = "benches/blocker.sp"
minutes = 15
"""

# COMPRESSION
P1DB_FREQS = ["0.6g", "0.9g"]
P1DB_LEVELS = [-50.0, -40.0, -36.0, -34.0, -32.0, -30.0, -28.0, -26.0, -23.0, -20.0]
P1DB_NODES = ["rfin", "y", "z", "rfout"]     # columns of tone.txt; rfout is read across the load
P1DB_HALVES = [(300e-9, 400e-9), (400e-9, 500e-9)]

# SUPPLY
COUPLINGS = ["300p", "3.3n"]                 # the application's and the AC benches'
COUPLING_NAMES = {"300p": "300 pF", "3.3n": "3.3 nF"}
SPUR_DBM = -100.0
SUPPLY_BANDS = [(1e6, 10e6), (10e6, 100e6), (100e6, 1e9), (1e9, 3e9)]
SUPPLY_POINTS = [1e6, 3e6, 10e6, 30e6, 100e6, 300e6, 600e6, 900e6, 1.5e9, 3e9]

# BLOCKER, as in benches/blocker.sp
BLOCK_FREQ = 0.9e9
BLOCK_START = 100e-9
BLOCK_LENGTH = 200e-9
BLOCK_DBM = -20.0
RECOVERY_VOLTS = 2e-3
BLOCKER_COLUMNS = ["rfout", "rep", "source", "fine", "sink", "rfin", "yg"]

HEADER = """# Large-signal figures

These figures are taken on the extracted core (Magic, capacitance only) with the other blocks as
schematics and their estimated wire loads, at tt (1.80 V, 27 C), through `signoff sim`. The runs
drive rfin from a 50 Ohm source through 300 pF and read rfout across a 50 Ohm load through
300 pF, with the comparator idle, unless a bench says otherwise below. Each section names the
make target that wrote it, its commit and its netlist. `TITLE=...` names the section, the
targets run with `-j 2`, and `make large-signal` runs all three.

- Input P1dB (`make p1db`, `benches/p1db.sp`). One tone at 0.6 and 0.9 GHz, swept in level, with
  code 100000. Each run starts from the operating point, and the tone is fitted with its second
  and third harmonics over 300 to 400 ns and 400 to 500 ns, after rfin and the gate networks have
  taken up their large-signal shift. Gain is the power in the load over the power available from
  the source, from the later window. The small-signal gain is that of the lowest level, and the
  input P1dB is where the gain has fallen 1 dB below it. The drift column is the tone's change
  between the two windows, and the y and z columns give the change of each node's gain from the
  lowest level, which shows the stage that compresses.
- Supply rejection (`make supply-rejection`, `benches/supply.sp`). An AC signal on vdd, which feeds
  the whole IP with the bias, from 1 MHz to 3 GHz at 40 points a decade, with code 100000. The
  gain is the voltage across the load over the voltage on vdd, once with the 300 pF couplings and
  once with the AC benches' 3.3 nF.
- Blocker recovery (`make blocker`, `benches/blocker.sp`). The trim code is first found by the
  SAR's search on operating points, which gives the code that calibration reaches without
  mismatch, and the transient starts from the operating point at that code. A -20 dBm tone at
  0.9 GHz then arrives at 100 ns and lasts 200 ns (180 periods). The step is at most 20 ps. The
  move is the largest departure of rfout - rep, averaged over one period of the tone, from its
  mean over the 50 ns before the burst, and the recovery is the time from the end of the burst
  until it stays within 2 mV of that mean. A switch is an on or off transition of a booster's
  output drive, counted as in the start-up rows. The search leaves out the comparator, whose
  trip point without mismatch lies within a few uV of zero (row `cmp_trip`).
"""


def source_volts(power_dbm):
    """Open-circuit peak amplitude of a 50 Ohm source that makes power_dbm available."""
    return 2 * math.sqrt(2 * LOAD_OHMS * 1e-3 * 10 ** (power_dbm / 10))


def load_dbm(amplitude):
    if not amplitude > 0:
        raise measure.MeasureError(f"tone amplitude {amplitude} is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHMS) / 1e-3)


def frequency_text(freq):
    return f"{freq / 1e9:.3g} GHz" if freq >= 1e9 else f"{freq / 1e6:.3g} MHz"


def hertz(text):
    scale = {"g": 1e9, "meg": 1e6, "k": 1e3}
    match = re.fullmatch(r"([0-9.]+)(g|meg|k)?", text.lower())
    if not match:
        raise measure.MeasureError(f"cannot read the frequency {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# RUNS

def simulate(bench, extra, jobs):
    os.makedirs(OUT, exist_ok=True)
    config = os.path.join(OUT, "large_signal.toml")
    with open(config, "w") as handle:
        handle.write(CONFIG)
    runs = os.path.join(OUT, bench)
    command = ["signoff", "sim", os.path.relpath(config, ROOT), bench, "-j", str(jobs), "--corner", "tt",
               "--out", os.path.relpath(runs, ROOT), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"{' '.join(command)} exited {result.returncode}: "
                                   f"{(result.stdout + result.stderr)[-600:]}")
    return runs, result.stdout


def folder_of(runs, bench, **keys):
    """The one run folder of a bench whose name carries every key at its value."""
    found = []
    for path in glob.glob(os.path.join(runs, "spec", bench, "tt*")):
        name = os.path.basename(path)
        if all(re.search(rf"_{key}_{re.escape(value)}(_|$)", name) for key, value in keys.items()):
            found.append(path)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} run folders of {bench} for {keys}")
    return found[0]


def summary(rows, target, revision):
    lines = ["| figure | value | command | commit | netlist |", "|---|---|---|---|---|"]
    for figure, value in rows:
        lines.append(f"| {figure} | {value} | `{target}` | {revision} | extracted core |")
    return lines + [""]


# INPUT P1DB

def compression(runs, freq_text, levels):
    """Rows of one frequency's sweep and its P1dB."""
    freq = hertz(freq_text)
    rows = []
    for level in levels:
        path = os.path.join(folder_of(runs, "p1db", ftone=freq_text, ptone=f"{level:.1f}"), "tone.txt")
        data = measure.read_table(path, 1 + len(P1DB_NODES))
        time = data[:, 0]
        waves = dict(zip(P1DB_NODES, data[:, 1:].T))
        early, late = (measure.harmonic_amplitudes(time, waves["rfout"], freq, *half) for half in P1DB_HALVES)
        nodes = {node: measure.harmonic_amplitudes(time, waves[node], freq, *P1DB_HALVES[1], count=1)[0]
                 for node in P1DB_NODES}
        rows.append({
            "level": level,
            "gain": load_dbm(late[0]) - level,
            "out": load_dbm(late[0]),
            "hd2": 20 * math.log10(late[1] / late[0]),
            "hd3": 20 * math.log10(late[2] / late[0]),
            "drift": 20 * math.log10(late[0] / early[0]),
            "node_gain": {node: 20 * math.log10(amplitude / source_volts(level)) for node, amplitude in nodes.items()},
        })
    point, small = measure.compression_point([r["level"] for r in rows], [r["gain"] for r in rows])
    return rows, point, small


def p1db_section(title, levels, jobs):
    target = f'make p1db TITLE="{title}"'
    revision = report.commit(ROOT)
    lines = [f"## Input P1dB: {title}", "",
             f"Run on {datetime.date.today()} with `{target}` on commit {revision}, extracted core, tt.", ""]
    try:
        runs, _ = simulate("p1db", ["--at", "ptone=" + ",".join(f"{v:g}" for v in levels),
                                    "--at", "ftone=" + ",".join(P1DB_FREQS)], jobs)
        sweeps = {freq: compression(runs, freq, levels) for freq in P1DB_FREQS}
    except measure.MeasureError as error:
        return lines + [f"The sweep failed: {error}", ""], False
    figures = []
    for freq, (rows, point, small) in sweeps.items():
        ghz = hertz(freq) / 1e9
        figures += [(f"input P1dB at {ghz:g} GHz", f"{point:.1f} dBm"),
                    (f"output P1dB at {ghz:g} GHz", f"{point + small - 1:.1f} dBm"),
                    (f"small-signal gain at {ghz:g} GHz, at {rows[0]['level']:g} dBm", f"{small:.2f} dB")]
    lines += summary(figures, target, revision)
    for freq, (rows, point, small) in sweeps.items():
        lowest = rows[0]["node_gain"]
        lines += [f"At {hertz(freq) / 1e9:g} GHz:", "",
                  "| input, dBm | output, dBm | gain, dB | change at y, dB | change at z, dB | "
                  "HD2, dBc | HD3, dBc | drift, dB |",
                  "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            change = {node: r["node_gain"][node] - lowest[node] for node in ("y", "z")}
            lines.append(f"| {r['level']:g} | {r['out']:.2f} | {r['gain']:.2f} | {change['y']:+.2f} | "
                         f"{change['z']:+.2f} | {r['hd2']:.1f} | {r['hd3']:.1f} | {r['drift']:+.3f} |")
        lines.append("")
    return lines, True


# SUPPLY REJECTION

def supply_curve(runs, coupling):
    data = measure.read_table(os.path.join(folder_of(runs, "supply", ccpl=coupling), "supply.txt"), 7)
    freq, (load, _, _) = measure.complex_columns(data)
    return freq, load


def filtering(limits, low_limits):
    """The supply filtering statement, from the ripple limits with the application's couplings."""
    in_band = next(limit for (low, high), _, _, limit in limits if low <= 0.3e9 and high >= 1e9)
    above = min(limit for (low, _), _, _, limit in limits if low >= 10e6)
    need = 20 * math.log10(1e-3 / in_band)
    return [
        "### Supply filtering",
        "",
        f"We hold a supply spur at rfout to {SPUR_DBM:g} dBm, about {SPUR_DBM - 20:g} dBm referred to the "
        "input, near the sensitivity of a narrow-band sub-GHz receiver, so that a spur landing in the "
        "channel does not block it. Every 20 dB of spur that a system allows raises the limits below "
        "tenfold.",
        "",
        f"- From 100 MHz to 1 GHz the supply reaches the load with gain, so the ripple and noise on "
        f"vdd must stay below {in_band * 1e6:.2g} uV rms in any one tone there, and below "
        f"{above * 1e6:.2g} uV rms anywhere from 10 MHz to 3 GHz. A rail shared with logic that "
        f"carries 1 mV in the band needs about {need:.0f} dB of filtering before vdd, for example an "
        "LC or RC section from the rail with its decoupling capacitor placed at the vdd pin, whose own "
        "resonance must lie outside 0.1 to 1 GHz.",
        f"- At 1 MHz, where a switching regulator's ripple sits, the 300 pF output coupling keeps "
        f"most of the ripple off the load, and the limit is {low_limits[COUPLINGS[0]] * 1e3:.2g} mV rms. "
        f"A larger output coupling lets more through: with 3.3 nF the limit is "
        f"{low_limits[COUPLINGS[1]] * 1e3:.2g} mV rms.",
        "- The gain modulation that a low-frequency ripple causes on a received signal is not "
        "measured here.",
        "",
    ]


def supply_section(title, jobs):
    target = f'make supply-rejection TITLE="{title}"'
    revision = report.commit(ROOT)
    lines = [f"## Supply rejection: {title}", "",
             f"Run on {datetime.date.today()} with `{target}` on commit {revision}, extracted core, tt.", ""]
    try:
        runs, _ = simulate("supply", ["--at", "ccpl=" + ",".join(COUPLINGS)], jobs)
        curves = {coupling: supply_curve(runs, coupling) for coupling in COUPLINGS}
        application = curves[COUPLINGS[0]]
        limits = []
        for low, high in SUPPLY_BANDS:
            peak, where = measure.band_peak_db(*application, low, high)
            limits.append(((low, high), peak, where, measure.ripple_limit_v(peak, SPUR_DBM)))
        figures = []
        for coupling, (freq, load) in curves.items():
            figures.append((f"vdd to the load at 1 MHz, {COUPLING_NAMES[coupling]} couplings",
                            f"{measure.gain_at_db(freq, load, 1e6):.1f} dB"))
        for coupling, (freq, load) in curves.items():
            peak, where = measure.band_peak_db(freq, load, 0.3e9, 1.0e9)
            figures.append((f"largest vdd to the load, 0.3 to 1.0 GHz, {COUPLING_NAMES[coupling]} couplings",
                            f"{peak:.1f} dB at {frequency_text(where)}"))
        peak, where = measure.band_peak_db(*application, 1e6, 3e9)
        figures.append((f"largest vdd to the load, 1 MHz to 3 GHz, {COUPLING_NAMES[COUPLINGS[0]]} couplings",
                        f"{peak:.1f} dB at {frequency_text(where)}"))
        points = [(f, [measure.gain_at_db(*curves[c], f) for c in COUPLINGS]) for f in SUPPLY_POINTS]
        low_limits = {c: measure.ripple_limit_v(measure.gain_at_db(*curves[c], 1e6), SPUR_DBM) for c in COUPLINGS}
    except measure.MeasureError as error:
        return lines + [f"The run failed: {error}", ""], False
    lines += summary(figures, target, revision)
    lines += ["| frequency | 300 pF, dB | 3.3 nF, dB |", "|---|---|---|"]
    for freq, gains in points:
        lines.append(f"| {frequency_text(freq)} | {gains[0]:.1f} | {gains[1]:.1f} |")
    lines += ["", f"Ripple at vdd that gives {SPUR_DBM:g} dBm at the load, with 300 pF couplings:", "",
              "| band | largest gain, dB | at | ripple limit, uV rms |", "|---|---|---|---|"]
    for (low, high), peak, where, limit in limits:
        lines.append(f"| {frequency_text(low)} to {frequency_text(high)} | {peak:.1f} | {frequency_text(where)} | "
                     f"{limit * 1e6:.3g} |")
    lines.append("")
    return lines + filtering(limits, low_limits), True


# BLOCKER RECOVERY

def blocker_figures(path):
    data = measure.read_table(os.path.join(path, "blocker.txt"), 1 + len(BLOCKER_COLUMNS))
    time = data[:, 0]
    wave = dict(zip(BLOCKER_COLUMNS, data[:, 1:].T))
    move, recovery = measure.burst_response(time, wave["rfout"] - wave["rep"], BLOCK_START,
                                            BLOCK_START + BLOCK_LENGTH, 1 / BLOCK_FREQ, RECOVERY_VOLTS)

    # the sources are PMOS, so their drive is counted from the supply down
    drives = {"source": TT_VDD - wave["source"], "fine": TT_VDD - wave["fine"], "sink": wave["sink"]}
    switches = {name: measure.switchings(time, drive) for name, drive in drives.items()}
    return move, recovery, switches


def blocker_section(title, jobs):
    target = f'make blocker TITLE="{title}"'
    revision = report.commit(ROOT)
    lines = [f"## Blocker recovery: {title}", "",
             f"Run on {datetime.date.today()} with `{target}` on commit {revision}, extracted core, tt.", ""]
    try:
        runs, printed = simulate("blocker", [], jobs)
        code = re.search(r"trim_code=(\d+)", printed)
        if not code:
            raise measure.MeasureError("the trim search printed no code")
        move, recovery, switches = blocker_figures(folder_of(runs, "blocker"))
    except measure.MeasureError as error:
        return lines + [f"The run failed: {error}", ""], False
    figures = [("trim code from the search", code.group(1)),
               (f"move of rfout - rep, {BLOCK_DBM:g} dBm at {BLOCK_FREQ / 1e9:g} GHz for "
                f"{BLOCK_LENGTH * 1e9:g} ns", f"{move * 1e3:.1f} mV"),
               (f"recovery to within {RECOVERY_VOLTS * 1e3:g} mV after the burst", f"{recovery * 1e9:.0f} ns")]
    figures += [(f"switches of the {name} booster", str(count)) for name, count in switches.items()]
    return lines + summary(figures, target, revision), True


SECTIONS = {"p1db": lambda args: p1db_section(args.title, args.levels, args.jobs),
            "supply": lambda args: supply_section(args.title, args.jobs),
            "blocker": lambda args: blocker_section(args.title, args.jobs)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("figure", choices=list(SECTIONS))
    parser.add_argument("--title", default="Current design")
    parser.add_argument("--levels", default=",".join(f"{v:g}" for v in P1DB_LEVELS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    args.levels = [float(v) for v in args.levels.split(",")]
    lines, ok = SECTIONS[args.figure](args)
    report.write_section(RECORD, HEADER, lines[0][3:], lines)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
