"""Block benches at the crossed corners through signoff sim, recorded in doc/crossings.md."""

import argparse
import datetime
import os
import re
import subprocess
import sys

import report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "crossings")
RECORD = os.path.join(ROOT, "doc", "crossings.md")
BENCHES = ["sp", "noise", "stab", "startup", "chain"]

# Crossed points from signoff/crossings.toml, matched ones from the locked corners
RUNS = [
    ("signoff/crossings.toml", "ss_low,ff_high", ["--at", "temp=-40,85", "--at", "vdd=1.62,1.98"]),
    ("signoff/sloop_front.toml", "ss_cold", ["--at", "temp=-40", "--at", "vdd=1.62", "--samples", "0"]),
    ("signoff/sloop_front.toml", "ff_hot", ["--at", "temp=85", "--at", "vdd=1.62", "--samples", "0"]),
]

# figure, heading, least, greatest (the specification's limits; None where it sets none)
COLUMNS = [
    ("sp.s21_min_db", "S21 dB", 12.0, None),
    ("sp.s11_max_db", "S11 dB", None, -8.0),
    ("sp.f3db_ghz", "edge GHz", 1.5, None),
    ("sp.k_min", "K", 1.0, None),
    ("sp.mu_min", "mu", 1.0, None),
    ("noise.nf_db", "NF dB", None, 5.0),
    ("stab.loop_pm_deg", "loop PM deg", 45.0, None),
    ("stab.buf_pm_deg", "buffer PM deg", 45.0, None),
    ("startup.settle_ns", "settle ns", None, 1000.0),
    ("startup.settle_stuck_ns", "stuck ns", None, 1000.0),
    ("startup.settle_dip_ns", "dip ns", None, 1000.0),
    ("chain.cal_cycles", "cycles", None, 64.0),
    ("chain.offset_mv", "offset mV", None, 20.0),
    ("chain.gain_db", "gain dB", 12.0, None),
    ("chain.idd_ma", "idd mA", None, None),
]

HEADER = """# Crossed corners

The block benches `sp`, `noise`, `stab`, `startup` and `chain` are run once, outside CI, with
transistors and passives on opposite corners: ss with res and cap low (ss_low) and ff with res
and cap high (ff_high), each at -40 and 85 C and at 1.62 and 1.98 V. The crossings that the
locked corners already cover with matched passives (ss at -40 C and 1.62 V, ff at 85 C and
1.62 V, both with their own passives) run beside them, since the transient benches otherwise
see ff_hot only at 1.98 V. `make crossings` runs them through `signoff sim` on the schematic
and writes this record. A figure outside the specification's limit is marked with an asterisk.
A crossing that missed keeps a row in `signoff/crossings.toml`, which CI runs.
"""


def simulate(config, corners, extra, out):
    command = ["signoff", "sim", config, *BENCHES, "-j", "2", "--corner", corners, "--out", out, *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


def parse(text):
    """Figures by (corner, point), from the lines that signoff sim prints for each run."""
    found = {}
    for match in re.finditer(r"^(\w+) (\w+) (temp=\S+ vdd=\S+): (.*)$", text, re.M):
        bench, corner, point, pairs = match.groups()
        key = (corner, point.replace(".0 ", " ").replace("temp=", "").replace("vdd=", ""))
        for pair in pairs.split(", "):
            name, _, value = pair.partition("=")
            try:
                found.setdefault(key, {})[f"{bench}.{name.strip()}"] = float(value)
            except ValueError:
                pass
    return found


def cell(value, least, greatest):
    if value is None:
        return "failed"
    text = f"{value:.4g}"
    if (least is not None and value < least) or (greatest is not None and value > greatest):
        text += " *"
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--title", default="Current design")
    parser.add_argument("--logs", nargs="*", help="saved output of the same signoff sim runs, in place of running them")
    args = parser.parse_args()

    figures, failures = {}, []
    if args.logs:
        texts = []
        for name in args.logs:
            with open(name) as handle:
                texts.append((name, handle.read()))
    else:
        texts = []
        for k, (config, corners, extra) in enumerate(RUNS):
            out = os.path.relpath(os.path.join(OUT, f"run{k}"), ROOT)
            texts.append((f"signoff sim {config} --corner {corners}", simulate(config, corners, extra, out)))
    for name, text in texts:
        found = parse(text)
        if not found:
            failures.append(f"`{name}` printed no figures: {text.strip()[-300:]}")
        for key, values in found.items():
            figures.setdefault(key, {}).update(values)

    source = ("from the saved output of `signoff sim` runs of the same benches and points"
              if args.logs else "with `make crossings`")
    lines = [f"## {args.title}", "",
             f"Run on {datetime.date.today()} {source}, schematic.", "",
             "| corner | C, V | " + " | ".join(h for _, h, _, _ in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    misses = []
    for (corner, point), values in sorted(figures.items()):
        row = []
        for name, heading, least, greatest in COLUMNS:
            value = values.get(name)
            row.append(cell(value, least, greatest))
            if value is None:
                failures.append(f"{name} has no figure at {corner} {point}")
            elif row[-1].endswith("*"):
                misses.append(f"{heading} {value:.4g} at {corner} {point}")
        lines.append(f"| {corner} | {point.replace(' ', ', ')} | " + " | ".join(row) + " |")
    lines.append("")
    lines.append("Misses: " + ("; ".join(misses) if misses else "none") + ".")
    if failures:
        lines += ["", "Failed:", ""] + [f"- {failure}" for failure in failures]
    lines.append("")
    report.write_section(RECORD, HEADER, args.title, lines)
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
