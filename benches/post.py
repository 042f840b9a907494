"""Figures of one bench run, read from the tables that its deck left in SIGNOFF_DIR."""

import os
import sys

import measure


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return path


def sp(path):
    freq, (s11, s12, s21, s22) = measure.complex_columns(
        measure.read_table(os.path.join(path, "sp.txt"), 9))
    k_min, mu_min = measure.stability_min(freq, s11, s12, s21, s22)
    return {
        "s21_min_db": measure.s21_min_db(freq, s21),
        "s11_max_db": measure.s11_max_db(freq, s11),
        "f3db_ghz": measure.f3db_ghz(freq, s21),
        "k_min": k_min,
        "mu_min": mu_min,
    }


def noise(path):
    name = os.path.join(path, "noise.txt")
    try:
        with open(name) as handle:
            words = handle.read().split()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {name}: {error}") from error
    if len(words) != 2 or words[0] != "input_noise_v2":
        raise measure.MeasureError(f"{name}: expected 'input_noise_v2 VALUE'")
    try:
        value = float(words[1])
    except ValueError as error:
        raise measure.MeasureError(f"{name}: unparsed value {words[1]!r}") from error
    return {"nf_db": measure.nf_db(value)}


def stab(path):
    figures = {}
    for table, prefix in (("loop.txt", "loop"), ("buffer.txt", "buf")):
        freq, (v1, i1, v2, i2) = measure.complex_columns(
            measure.read_table(os.path.join(path, table), 9))
        margin, peak = measure.phase_margin(freq, measure.tian_loop_gain(v1, i1, v2, i2))
        figures[f"{prefix}_pm_deg"] = margin
        figures[f"{prefix}_peak_gain"] = peak
    return figures


BENCHES = {"sp": sp, "noise": noise, "stab": stab}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder())
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        measure.emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
