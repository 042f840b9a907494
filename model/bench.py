"""Model bench: simulates the blocks at signoff's corner, builds the model from them and prints
its figures, with the transistors' S21 at 0.9 GHz beside the model's."""

import os
import re
import subprocess
import sys

import numpy as np

import fit
import sloop_model as model

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "model", "decks")
S21_FREQ = 0.9e9
TONE_FREQ = 1.0e9           # two tones at 1 GHz +/- 1 MHz
TRANSFER_FREQ = 100e6       # tone of the transfer sweep
TRANSFER_LEVELS_DBM = (-44, -41, -38, -35)
TRANSFER_START = 10e-9      # one period of settling after the operating point
MISMATCH_SEEDS = range(1001, 1021)
YIELD_LIMIT = 20e-3
YIELD_COUNT = 1000


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


# SIMULATION
def run_deck(deck, folder, header, netlist, tag=None, settle_checked=False, params=None):
    """Run one deck of model/decks with signoff's header and cells, in folder.

    A transient operating point fails the run unless the deck writes its own check of it."""
    with open(os.path.join(DECKS, deck)) as handle:
        lines = handle.read().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}",
            f".include {os.path.join(ROOT, 'ip', 'sloop_front.sp')}"]
    body += [f".param {name}={value}" for name, value in (params or {}).items()]
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0] == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(DECKS, words[1])}"
        body.append(line)
    name = f"{os.path.splitext(deck)[0]}{'_' + tag if tag else ''}"
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write("\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*Error", line)]
    if not settle_checked:
        errors += [line for line in log.splitlines() if "Transient op" in line]
    if result.returncode != 0 or errors:
        raise fit.ModelError(f"{name}: ngspice failed ({result.returncode}): "
                             f"{errors[0] if errors else 'see ' + name + '.log'}")


def seeded_header(header, folder, seed):
    """Copy of signoff's header with another mismatch seed, one for each sample."""
    with open(header) as handle:
        text = handle.read()
    text, count = re.subn(r"(?m)^\.option seed=\S+", f".option seed={seed}", text)
    if count != 1:
        raise fit.ModelError(f"{header}: expected one '.option seed=' line, found {count}")
    path = os.path.join(folder, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


TRIM_FIRST = 1e-6           # code 0 until then, then one code a hold
TRIM_HOLD = 400e-9
READ_BEFORE_EDGE = 10e-9
LOOKBACK = 100e-9
UNSETTLED_VOLTS = 50e-6


def trim_sweep(path):
    """Offset and preamplifier output at the end of each code's hold."""
    table = fit.read_table(path, ["time", "v(code)", "offset", "preamp"])
    offsets, preamps = [], []
    for code in range(1 << model.SAR_BITS):
        at = TRIM_FIRST + code * TRIM_HOLD - READ_BEFORE_EDGE
        if abs(np.interp(at, table["time"], table["v(code)"]) - code) > 1e-3:
            raise fit.ModelError(f"{path}: code {code} is not held at {at:g} s")
        offsets.append(fit.held_value(table["time"], table["offset"], at, LOOKBACK, UNSETTLED_VOLTS))
        preamps.append(fit.held_value(table["time"], table["preamp"], at, LOOKBACK,
                                      20 * UNSETTLED_VOLTS))
    return np.array(offsets), np.array(preamps)


def mismatch_sample(path):
    table = fit.read_table(path, ["time", "offset", "preamp"])
    end = table["time"][-1]
    return (fit.held_value(table["time"], table["offset"], end, LOOKBACK, UNSETTLED_VOLTS),
            fit.held_value(table["time"], table["preamp"], end, LOOKBACK, 20 * UNSETTLED_VOLTS))


# BLOCKS
# circuit of model/decks/small_signal_*.sp: the vectors of its AC tables
AC_VECTORS = {
    "gain": ["v(ina)", "v(xa.xcore.y)", "i(vsa)", "i(vfa)", "i(vza)"],
    "feedback": ["v(fbb)", "i(vsb)"],
    "buffer": ["v(pc2)"],
    "whole": ["v(pd1)", "v(pd2)"],
}


def ac_tables(folder, sweep):
    """The vectors of every circuit's AC table of one sweep, which must share its frequencies."""
    table = {}
    for circuit, vectors in AC_VECTORS.items():
        path = os.path.join(folder, f"{circuit}_{sweep}.txt")
        part = fit.read_table(path, ["frequency"] + vectors)
        if "frequency" in table and (len(part["frequency"]) != len(table["frequency"]) or
                                     not np.allclose(part["frequency"], table["frequency"])):
            raise fit.ModelError(f"{path}: its frequencies differ from the other circuits'")
        table |= part
    return table


def blocks_from_tables(folder, sweep):
    """Model blocks and the transistors' S21 and S11 at every frequency of one AC sweep."""
    table = ac_tables(folder, sweep)
    freq = table["frequency"].real
    vin, vy = table["v(ina)"], table["v(xa.xcore.y)"]
    if np.any(np.abs(vin) == 0) or np.any(np.abs(vy) == 0) or np.any(np.abs(table["v(fbb)"]) == 0):
        raise fit.ModelError(f"{sweep}: a driven node reads zero")
    blocks = [model.Blocks(
        freq=float(f),
        core_gain=complex(vy[k] / vin[k]),
        input_admittance=complex(-table["i(vsa)"][k] / vin[k]),
        feedback_gm=complex(table["i(vfa)"][k] / vy[k]),
        feedback_admittance=complex(-table["i(vsb)"][k] / table["v(fbb)"][k]),
        buffer_gm=complex(table["i(vza)"][k] / vy[k]),
        buffer_transimpedance=complex(table["v(pc2)"][k]))
        for k, f in enumerate(freq)]
    return blocks, 2 * table["v(pd2)"], 2 * table["v(pd1)"] - 1


def at(blocks, freq):
    for block in blocks:
        if abs(block.freq - freq) < 1e-6 * freq:
            return block
    raise fit.ModelError(f"no AC point at {freq:g} Hz")


def transfer_levels(paths):
    """Source amplitude and the load's first and third harmonics, from one table a level."""
    amplitudes, first, third = [], [], []
    for path in paths:
        table = fit.read_table(path, ["time", "v(s)", "v(q)"])
        source = fit.harmonics(table["time"], table["v(s)"], TRANSFER_FREQ, 1, TRANSFER_START)
        load = fit.signed_harmonics(
            fit.harmonics(table["time"], table["v(q)"], TRANSFER_FREQ, 5, TRANSFER_START))
        amplitudes.append(abs(source[0]))
        first.append(load[0])
        third.append(load[2])
    return np.array(amplitudes), np.array(first), np.array(third)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")
    figures = {}

    # GAIN AND MATCH
    # One run a circuit. Each AC analysis solves its own operating point, and for the four
    # circuits in one deck that took over twice as long as four runs of one.
    for circuit in AC_VECTORS:
        run_deck(f"small_signal_{circuit}.sp", folder, header, netlist)
    curve, s21_curve, s11_curve = blocks_from_tables(folder, "sweep")
    points, s21_points, s11_points = blocks_from_tables(folder, "points")
    band = at(points, S21_FREQ)
    index = points.index(band)
    figures["s21_model_db"] = model.db(model.s21(band))
    figures["s21_transistor_db"] = model.db(s21_points[index])
    figures["s21_err_db"] = abs(figures["s21_model_db"] - figures["s21_transistor_db"])
    figures["s11_model_db"] = model.db(model.s11(band))
    figures["s11_transistor_db"] = model.db(s11_points[index])
    figures["core_gain_db"] = model.db(band.core_gain)
    figures["feedback_gm_ms"] = 1e3 * abs(band.feedback_gm)
    figures["buffer_gm_ms"] = 1e3 * abs(band.buffer_gm)
    figures["buffer_ohm"] = abs(band.buffer_transimpedance)
    with open(os.path.join(folder, "model_curves.txt"), "w") as handle:
        handle.write("frequency s21_model_db s21_transistor_db s11_model_db s11_transistor_db\n")
        for block, s21, s11 in zip(curve, s21_curve, s11_curve):
            handle.write(f"{block.freq:.6e} {model.db(model.s21(block)):.4f} {model.db(s21):.4f} "
                         f"{model.db(model.s11(block)):.4f} {model.db(s11):.4f}\n")

    # NOISE
    run_deck("noise.sp", folder, header, netlist)
    shares = model.noise_factors(fit.noise_by_block(os.path.join(folder, "noise.txt")),
                                 abs(s21_points[index]) / 2)
    figures["nf_db"] = model.noise_figure_db(shares)
    for block in ("xcore", "xstart", "xdac"):
        figures[f"nf_share_{block[1:]}"] = shares.get(block, 0.0)

    # THIRD ORDER
    # One run a level: a deck of four copies took twice as long as four runs of one.
    tables = []
    for level in TRANSFER_LEVELS_DBM:
        tag = f"level{-level}"
        run_deck("transfer.sp", folder, header, netlist, tag, params={"level": level})
        tables.append(os.path.join(folder, f"transfer_{tag}.txt"))
        os.replace(os.path.join(folder, "transfer.txt"), tables[-1])
    amplitudes, first, third = transfer_levels(tables)
    a1, a3, a5 = fit.cubic_fit(amplitudes, first, third)
    figures["iip3_quasi_static_dbm"] = fit.available_dbm(fit.iip3_amplitude(a1, a3))
    figures["iip3_dbm"] = model.iip3_dbm(
        a1, a3, model.input_transfer(at(curve, TRANSFER_FREQ)),
        model.input_transfer(at(points, TONE_FREQ)))

    # OFFSET AGAINST TRIM CODE
    run_deck("trim.sp", folder, header, netlist, settle_checked=True)
    offsets, preamps = trim_sweep(os.path.join(folder, "trim.txt"))
    trim = model.Trim(offsets)
    figures["trim_step_mv"] = -1e3 * trim.step
    figures["trim_range_mv"] = 1e3 * trim.range
    figures["trim_dnl_lsb"] = trim.largest_step_error
    gain = float(np.polyfit(offsets, preamps, 1)[0])
    if not gain > 0:
        raise fit.ModelError(f"the comparator's preamplifier gain reads {gain:g}")
    figures["preamp_gain"] = gain

    pre, comparator = [], []
    for seed in MISMATCH_SEEDS:
        run_deck("mismatch.sp", folder, seeded_header(header, folder, seed), netlist, f"seed{seed}",
                 settle_checked=True)
        offset, preamp = mismatch_sample(os.path.join(folder, "mismatch.txt"))
        os.replace(os.path.join(folder, "mismatch.txt"), os.path.join(folder, f"mismatch_seed{seed}.txt"))
        pre.append(offset)
        comparator.append(preamp / gain - offset)
    pre, comparator = np.array(pre), np.array(comparator)
    figures["offset_pre_mean_mv"] = 1e3 * float(np.mean(pre))
    figures["offset_pre_sigma_mv"] = 1e3 * float(np.std(pre, ddof=1))
    figures["cmp_sigma_mv"] = 1e3 * float(np.std(comparator, ddof=1))
    percent, residuals = model.offset_yield(
        trim, float(np.mean(pre)), float(np.std(pre, ddof=1)),
        float(np.mean(comparator)), float(np.std(comparator, ddof=1)), YIELD_LIMIT, YIELD_COUNT)
    figures["offset_yield_pct"] = percent
    figures["offset_after_max_mv"] = 1e3 * float(np.max(np.abs(residuals)))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except fit.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
