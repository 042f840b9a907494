"""Results table of the datasheet, written from the reports of whole signoff runs."""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = ["signoff/sloop_front.toml", "signoff/sloop_core.toml", "signoff/crossings.toml"]
OUTPUT = "doc/datasheet_table.md"
# Magic's netlist, or the project's with its fingers merged (layout/merge_fingers.py)
EXTRACTED_MARKS = ("sloop_core, extracted by Magic", "sloop_core, extracted by the project")
KIT_CELL_PREFIX = "sky130_fd_sc_"


class TableError(Exception):
    pass


# CONFIGURATION

def read_config(path, root):
    """Kind, corners, rows and benches of a configuration, its includes first."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    merged = {"kind": None, "corner": [], "spec": [], "bench": []}
    include = data.get("include")
    if include:
        merged = read_config(os.path.join(root, include), root)
    merged["kind"] = data.get("kind", merged["kind"])
    for key in ("corner", "spec", "bench"):
        merged[key] = merged[key] + list(data.get(key, []))
    merged["name"] = data.get("name", os.path.splitext(os.path.basename(path))[0])
    return merged


# REPORT

def read_report(folder):
    name = os.path.join(folder, "report.json")
    try:
        with open(name) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        figures = report["figures"]
        verdict = report["verdict"]
        inputs = report.get("inputs", {})
    except OSError as error:
        raise TableError(f"cannot read {name}: {error}") from error
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{name}: not a signoff report ({error!r})") from error
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(name), datetime.timezone.utc)
    return {"path": name, "name": report.get("name"), "verdict": verdict, "items": items,
            "notes": notes, "figures": figures, "inputs": inputs,
            "date": stamp.strftime("%Y-%m-%d %H:%M UTC")}


def read_values(folder):
    """Every value of spec/values.csv, grouped by row in file order."""
    name = os.path.join(folder, "spec", "values.csv")
    values = {}
    try:
        with open(name, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{name}: expected the columns row, where, value, unit")
            for line, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{name}:{line}: unparsed value {record['value']!r}") from error
                if not math.isfinite(value):
                    raise TableError(f"{name}:{line}: value is not finite")
                values.setdefault(record["row"], []).append(
                    {"where": record["where"] or "", "value": value, "unit": record["unit"] or ""})
    except OSError as error:
        raise TableError(f"cannot read {name}: {error}") from error
    return values


# ROWS

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "none"


def worst(row, values):
    """The value nearest its limit, or None for a row without one."""
    has_min, has_max = "min" in row, "max" in row
    if not has_min and not has_max:
        return None

    def margin(entry):
        margins = []
        if has_min:
            margins.append(entry["value"] - row["min"])
        if has_max:
            margins.append(row["max"] - entry["value"])
        return min(margins)

    return min(values, key=margin)


def split_where(where, corners):
    """Corner and point of a value's place, e.g. 'ss_cold temp=85 vdd=1.62'."""
    head, _, rest = where.replace(",", " ", 1).partition(" ")
    if head in corners:
        return head, rest.strip()
    return "", where


def source_of(row, config, folder):
    """Which netlist the row's figure comes from, by the figure and the bench's own cells."""
    figure = row["figure"]
    bench_name, _, _ = figure.partition(".")
    if bench_name == "model":
        return "model"
    if figure.endswith(".area_um2"):
        return "drawn layout"
    bench = next((bench for bench in config["bench"] if bench["name"] == bench_name), None)
    if bench is None:
        raise TableError(f"{config['name']}: row {row['name']} names bench {bench_name}, "
                         "which the configuration does not hold")
    if "command" in bench and "no_corners" in bench:
        return "logic"
    runs = os.path.join(folder, "spec", bench_name)
    try:
        points = sorted(name for name in os.listdir(runs)
                        if os.path.isfile(os.path.join(runs, name, "cells.spice")))
    except OSError as error:
        raise TableError(f"cannot list the runs of bench {bench_name}: {error}") from error
    if not points:
        raise TableError(f"{runs}: no run holds cells.spice")
    with open(os.path.join(runs, points[0], "cells.spice")) as handle:
        titles = [line[1:].strip() for line in handle if line.startswith("* ")]
    if any(title.startswith(EXTRACTED_MARKS) for title in titles):
        return "extracted core"
    blocks = [title for title in titles[1:] if not title.startswith(KIT_CELL_PREFIX)]
    if not blocks:
        raise TableError(f"{runs}/{points[0]}/cells.spice names no block")
    return f"schematic ({', '.join(blocks)})"


def stretch_note(notes, name):
    prefix = f"stretch row {name},"
    found = [note for note in notes if note.startswith(prefix)]
    if not found:
        raise TableError(f"the report has no entry for the stretch row {name}")
    return found[0][len(prefix):].strip()


def number(value):
    return f"{value:.5g}"


def table_rows(config, report, values, folder, prefix):
    corners = {corner["name"] for corner in config["corner"]}
    rows = []
    for row in config["spec"]:
        name = row["name"]
        stretch = bool(row.get("stretch"))
        item = report["items"].get(name)
        if stretch:
            note = stretch_note(report["notes"], name)
        elif item is None:
            raise TableError(f"{report['path']}: row {name} is missing")
        found = values.get(name, [])
        unit = row.get("unit", "")
        for entry in found:
            if entry["unit"] != unit:
                raise TableError(f"row {name}: unit {entry['unit']!r} in values.csv, {unit!r} in "
                                 "the configuration")
        figure = report["figures"].get(f"spec.{name}")

        if not found:
            if figure is not None:
                raise TableError(f"row {name}: the report has a figure but values.csv has none")
            measured, corner, point = "", "", ""
            status = "not measured"
        else:
            picked = worst(row, found)
            if picked is None:
                low = min(found, key=lambda entry: entry["value"])
                high = max(found, key=lambda entry: entry["value"])
                if len(found) == 1:
                    measured = number(low["value"])
                    corner, point = split_where(low["where"], corners)
                else:
                    measured = f"{number(low['value'])} to {number(high['value'])}"
                    places = sorted({split_where(entry["where"], corners)[0] for entry in found})
                    corner, point = ", ".join(places), f"{len(found)} values"
                status = "measured"
            else:
                if figure is None:
                    raise TableError(f"row {name}: values.csv has values but the report no figure")
                if not math.isclose(picked["value"], figure, rel_tol=1e-4, abs_tol=1e-12):
                    raise TableError(f"row {name}: worst of values.csv {picked['value']:g} differs "
                                     f"from the report's {figure:g}")
                measured = number(picked["value"])
                corner, point = split_where(picked["where"], corners)
                if stretch:
                    status = "measured"
                else:
                    status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])

        if stretch:
            status += " (stretch)"
        if item is not None and item.get("pending"):
            status += ", pending"
        if not found:
            reason = note.partition(":")[2] if stretch else item.get("text", "")
            if reason.strip():
                status += f": {reason.strip()}"
        rows.append({
            "name": prefix + name,
            "about": row.get("about", ""),
            "limit": limit_text(row),
            "worst": measured,
            "unit": unit,
            "corner": corner,
            "point": point,
            "source": "model" if row["figure"].startswith("model.") else
                      (source_of(row, config, folder) if found else ""),
            "status": status,
        })
    return rows


# RUN

def git_commit(root):
    try:
        result = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"cannot read the commit checked out in {root}: {error}") from error
    return result.stdout.strip()


def differing_inputs(inputs, root):
    """Source inputs of the run whose files in the checkout differ from the run's.

    Files under build/ are left out, because a rebuilt GDS carries a new time stamp."""
    differ = []
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        try:
            with open(os.path.join(root, path), "rb") as handle:
                if hashlib.sha256(handle.read()).hexdigest() != digest:
                    differ.append(path)
        except OSError:
            differ.append(path)
    return differ


def render(runs, rows, script):
    lines = [
        "# Results table",
        "",
        f"Generated by `{script}` from the reports of `signoff run`. Do not edit by hand.",
        "",
        "| configuration | kind | verdict | report written | commit checked out | inputs of the run |",
        "|---|---|---|---|---|---|",
    ]
    for run in runs:
        differ = run["differ"]
        inputs = (f"{run['inputs']} of {run['inputs']} source files match the commit" if not differ else
                  f"{len(differ)} of {run['inputs']} source files differ from the commit: "
                  + ", ".join(f"`{path}`" for path in differ))
        lines.append(f"| `{run['config']}` | {run['kind']} | {run['verdict']} | {run['date']} | "
                     f"{run['commit']} | {inputs} |")
    lines += [
        "",
        "Worst is the value nearest the limit over every corner, point and sample that the row "
        "runs at. A row without a limit gives the range of its values. A blank point is the "
        "corner's own supply and temperature. Rows of every configuration but the first carry "
        "its name.",
        "",
        "| Row | What it is | Limit | Worst | Unit | Corner | Point | Source | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append("| " + " | ".join(row[key].replace("|", "/") for key in (
            "name", "about", "limit", "worst", "unit", "corner", "point", "source", "status"))
            + " |")
    return "\n".join(lines) + "\n"


def build(runs_folder, configs, root, commit):
    runs, rows = [], []
    for path in configs:
        config = read_config(os.path.join(root, path), root)
        folder = os.path.join(runs_folder, config["name"])
        report = read_report(folder)
        if report["name"] != config["name"]:
            raise TableError(f"{report['path']} is the report of {report['name']}, "
                             f"not of {config['name']}")
        values = read_values(folder)
        prefix = f"{config['name']}:" if runs else ""
        rows += table_rows(config, report, values, folder, prefix)
        runs.append({"config": path, "kind": config["kind"], "verdict": report["verdict"],
                     "date": report["date"], "commit": commit,
                     "inputs": sum(not path.startswith("build/") for path in report["inputs"]),
                     "differ": differing_inputs(report["inputs"], root)})
    return runs, rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff"),
                        help="folder that holds one run folder for each configuration")
    parser.add_argument("--out", default=os.path.join(ROOT, OUTPUT))
    parser.add_argument("--root", default=ROOT, help="the project checkout the runs were made in")
    parser.add_argument("configs", nargs="*", default=CONFIGS)
    args = parser.parse_args(argv[1:])
    try:
        runs, rows = build(args.runs, args.configs, args.root, git_commit(args.root))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    text = render(runs, rows, "doc/datasheet_table.py")
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"datasheet_table: {len(rows)} rows written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
