"""Model bench: simulates the blocks at signoff's corner, builds the model from them and prints
its figures, with the transistors' S21 at 0.9 GHz and, at tt, their two-tone IIP3 beside the
model's."""

import dataclasses
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fit
import sloop_model as model

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "model", "decks")
S21_FREQ = 0.9e9
TONE_FREQ = 1.0e9
OFFSET = 1e6                # two tones at 1 GHz +/- 1 MHz
WIDE_OFFSET = 10e6
LOW_TONE_FREQ = 1e6         # below the PMOS gate high-pass; its second harmonic is the 2 MHz beat
SINGLE_TONE_LEVELS_DBM = (-48, -44, -40)
HIGH_TONE_START = 30e-9     # then 20 periods
LOW_TONE_START = 2e-6       # then 2 periods
TWO_TONE_BELOW_IIP3_DB = (35, 30, 25)   # third-order products 70 to 50 dB below the tones
TWO_TONE_START = 150e-9     # then one period of the 2 MHz beat
MISMATCH_SEEDS = range(1001, 1021)
YIELD_LIMIT = 20e-3
YIELD_COUNT = 1000


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


# SIMULATION
def run_deck(deck, folder, header, netlist, tag=None, settle_checked=False, params=None, nodesets=None):
    """Run one deck of model/decks with signoff's header and cells, in folder.

    nodesets, the front's inner nodes by name, are set on the deck's instance of front_open. A
    transient operating point fails the run unless the deck writes its own check of it."""
    with open(os.path.join(DECKS, deck)) as handle:
        lines = handle.read().splitlines()
    if nodesets:
        instances = [line.split()[0] for line in lines if line.split()[-1:] == ["front_open"]]
        if len(instances) != 1:
            raise fit.ModelError(f"{deck}: expected one instance of front_open, found {len(instances)}")
        where = lines.index(".control")
        lines[where:where] = [f".nodeset v({instances[0]}.{node})={value:.6g}"
                              for node, value in nodesets.items()]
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


def operating_point(path):
    """Voltages of the front's inner nodes from model/decks/operating_point.sp, by name under its
    instance xf.

    The core must be in its working state, x and y within 0.1 V of each other, and not the stuck
    state of DR13 with x near 0 V."""
    voltages = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise fit.ModelError(f"cannot read {path}: {error}") from error
    for line in lines:
        name, sep, value = line.partition(" = ")
        name = name.strip()
        if not sep or not name.startswith("xf.") or "#" in name:
            continue
        try:
            voltages[name[3:]] = float(value)
        except ValueError as error:
            raise fit.ModelError(f"{path}: unparsed value in {line!r}") from error
    if not all(node in voltages for node in ("xcore.x", "xcore.y")):
        raise fit.ModelError(f"{path}: no voltages of the core's x and y")
    if not abs(voltages["xcore.x"] - voltages["xcore.y"]) < 0.1:
        raise fit.ModelError(f"{path}: x at {voltages['xcore.x']:.3f} V and y at "
                             f"{voltages['xcore.y']:.3f} V, not the core's working state")
    return voltages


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


# DISTORTION
# Node names of the distortion model and the vectors that model/decks/injection.sp and
# single_tone_*.sp write for them. injection.sp names its tables after the drains.
NODES = {
    "in": "v(in)", "x": "v(xf.xcore.x)", "y": "v(xf.xcore.y)", "z": "v(z)", "out": "v(out)",
    "g1": "v(xf.xcore.g1)", "g2": "v(xf.xcore.g2)", "g3": "v(xf.xcore.g3)",
    "g4": "v(xf.xcore.g4)", "g5": "v(xf.xcore.g5)", model.LOAD: "v(q)",
}
STAGES = [
    model.Stage("inv1", drain="x", gate="in", pmos_gate="g1"),
    model.Stage("inv2", drain="y", gate="x", pmos_gate="g2"),
    model.Stage("inv3", drain="in", gate="y", pmos_gate="g3"),
    model.Stage("inv4", drain="z", gate="y", pmos_gate="g4"),
    model.Stage("inv5", drain="out", gate="z", pmos_gate="g5"),
]
DRAINS = [stage.drain for stage in STAGES]


def node_table(path, scale):
    """Every node's column of one table of model/decks/injection.sp or single_tone_*.sp, with the
    table's scale vector (frequency or time)."""
    table = fit.read_table(path, [scale] + list(NODES.values()))
    return {scale: table[scale]} | {node: table[vector] for node, vector in NODES.items()}


def injection_networks(folder):
    """The networks at every frequency of model/decks/injection.sp, by frequency."""
    networks = {}
    for band in ("high", "low"):
        source = node_table(os.path.join(folder, f"source_{band}.txt"), "frequency")
        injected = {drain: node_table(os.path.join(folder, f"{drain}_{band}.txt"), "frequency")
                    for drain in DRAINS}
        freqs = source["frequency"].real
        for drain, table in injected.items():
            if table["frequency"].shape != freqs.shape or not np.allclose(table["frequency"].real, freqs):
                raise fit.ModelError(f"{drain}_{band}.txt: its frequencies differ from the source's")
        for k, freq in enumerate(freqs):
            networks[float(freq)] = model.Network(
                freq=float(freq),
                source={node: complex(source[node][k]) for node in NODES},
                injection={drain: {node: complex(table[node][k]) for node in NODES}
                           for drain, table in injected.items()})
    return networks


def network_at(networks, freq):
    for known, network in networks.items():
        if abs(known - freq) < 1e-6 * freq:
            return network
    raise fit.ModelError(f"no injection run at {freq:g} Hz")


def single_tone(path, freq, start):
    """The first three harmonics at every node of one single-tone run."""
    table = node_table(path, "time")
    return {node: fit.harmonics(table["time"], table[node], freq, 3, start) for node in NODES}


def drain_currents(levels, network, order):
    """Each level's nonlinear current into every drain at one harmonic, from the drains' voltages
    at that harmonic and the network there."""
    transfer = [[network.injection[source][drain] for source in DRAINS] for drain in DRAINS]
    return [dict(zip(DRAINS, fit.injected_currents(transfer, [level[drain][order - 1] for drain in DRAINS])))
            for level in levels]


def level_fits(levels, values):
    """Each stage's coefficient at zero level from its values at the levels, as a line in the square
    of its gate's amplitude. Every fit is held to the largest coefficient of its kind in the front,
    because a stage that adds almost nothing is measured in the simulator's noise."""
    scale = max(np.max(np.abs(per_level)) for per_level in values.values())
    return {stage.name: fit.level_intercept([level[stage.gate][0] for level in levels],
                                            values[stage.name], scale)
            for stage in STAGES}


def stage_coefficients(high, low, networks):
    """Every stage with n2, p2 and k3 from the single-tone levels at TONE_FREQ (high) and at
    LOW_TONE_FREQ (low), below the PMOS gates' high-pass."""
    second_high = drain_currents(high, network_at(networks, 2 * TONE_FREQ), 2)
    second_low = drain_currents(low, network_at(networks, 2 * LOW_TONE_FREQ), 2)
    third = drain_currents(high, network_at(networks, 3 * TONE_FREQ), 3)

    # SECOND ORDER, NMOS AND PMOS
    def ratios(levels, currents):
        return {s.name: [2 * current[s.drain] / level[s.gate][0] ** 2
                         for level, current in zip(levels, currents)] for s in STAGES}

    ratio_high = level_fits(high, ratios(high, second_high))
    ratio_low = level_fits(low, ratios(low, second_low))
    split = {s.name: fit.split_second_order(ratio_high[s.name], ratio_low[s.name],
                                            high[0][s.pmos_gate][0] / high[0][s.gate][0],
                                            low[0][s.pmos_gate][0] / low[0][s.gate][0])
             for s in STAGES}

    # THIRD ORDER, LESS THE TONE MIXED WITH THE SECOND HARMONIC AT BOTH GATES
    cubic = {}
    for s in STAGES:
        n2, p2 = split[s.name]
        cubic[s.name] = [4 * (current[s.drain] - n2 * level[s.gate][0] * level[s.gate][1]
                              - p2 * level[s.pmos_gate][0] * level[s.pmos_gate][1]) / level[s.gate][0] ** 3
                         for level, current in zip(high, third)]
    k3 = level_fits(high, cubic)
    return [dataclasses.replace(s, n2=split[s.name][0], p2=split[s.name][1], k3=k3[s.name]) for s in STAGES]


def write_intermod(path, stages, networks):
    """Each stage's coefficients, and the IIP3 that each term of the third-order product would
    give alone at both tone offsets (lower product)."""
    tone, second = network_at(networks, TONE_FREQ), network_at(networks, 2 * TONE_FREQ)
    gain = abs(tone.source[model.LOAD])
    with open(path, "w") as handle:
        handle.write("stage drain gate pmos_gate n2 p2 k3\n")
        for stage in stages:
            handle.write(f"{stage.name} {stage.drain} {stage.gate} {stage.pmos_gate} "
                         f"{stage.n2:.5g} {stage.p2:.5g} {stage.k3:.5g}\n")
        handle.write("\nterm offset_mhz iip3_alone_dbm\n")
        for offset in (OFFSET, WIDE_OFFSET):
            terms = model.intermod_terms(stages, tone, network_at(networks, 2 * offset), second)
            for (kind, where), value in terms.items():
                alone = fit.available_dbm(np.sqrt(gain / abs(value))) if abs(value) > 0 else np.inf
                handle.write(f"{kind}:{where} {offset / 1e6:g} {alone:.2f}\n")


def transistor_offsets(corner):
    """Tone offsets of the transistor two-tone at this corner: the specification's at tt, and both
    offsets at any corner run with --at two_tone=1, for the record."""
    if float(os.environ.get("SIGNOFF_TWO_TONE", "0")) == 1:
        return (OFFSET, WIDE_OFFSET)
    return (OFFSET,) if corner == "tt" else ()


def load_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * model.PORT_OHMS) / 1e-3)


def two_tone_levels(iip3_dbm):
    """Tone levels of the transistor two-tone, in whole dBm, TWO_TONE_BELOW_IIP3_DB under the
    model's IIP3.

    A product 85 dB under its tone moved the IIP3 by 0.35 dB at tt, which we take as the
    transient's floor, and nearer the intercept the fifth order bends the 3:1 slope."""
    return [round(iip3_dbm) - below for below in TWO_TONE_BELOW_IIP3_DB]


def two_tone_sweep(folder, header, netlist, offset, levels, nodesets):
    """The transistors' IIP3 for tones at TONE_FREQ +/- offset, one run a level in its own folder."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")
    tones, products = [], []
    for level in levels:
        tag = f"offset{offset / 1e6:g}meg_level{-level}"
        run_deck("two_tone.sp", folder, header, netlist, tag, params={"level": level, "offset": offset},
                 nodesets=nodesets)
        path = os.path.join(folder, f"two_tone_{tag}.txt")
        os.replace(os.path.join(folder, "two_tone.txt"), path)
        table = fit.read_table(path, ["time", "v(q)"])
        amplitudes = fit.two_tone_products(table["time"], table["v(q)"], TONE_FREQ - offset,
                                           TONE_FREQ + offset, TWO_TONE_START)
        tones.append(load_dbm(min(amplitudes["tone1"], amplitudes["tone2"])))
        products.append(load_dbm(max(amplitudes["lower"], amplitudes["upper"])))
    return fit.two_tone_iip3(levels, tones, products)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")
    figures = {}

    # OPERATING POINT
    # Every deck of the front starts from this one. Newton alone failed in some decks at ss_cold,
    # -40 C, 1.62 V, and ngspice's transient fallback can leave the core in its stuck state.
    run_deck("operating_point.sp", folder, header, netlist, settle_checked=True)
    nodesets = operating_point(os.path.join(folder, "operating_point.txt"))

    # DISTORTION
    run_deck("injection.sp", folder, header, netlist, nodesets=nodesets)
    networks = injection_networks(folder)
    high, low = [], []
    for level in SINGLE_TONE_LEVELS_DBM:
        for band, freq, start, runs in (("rf", TONE_FREQ, HIGH_TONE_START, high),
                                        ("lf", LOW_TONE_FREQ, LOW_TONE_START, low)):
            tag = f"level{-level}"
            run_deck(f"single_tone_{band}.sp", folder, header, netlist, tag, params={"level": level},
                     nodesets=nodesets)
            path = os.path.join(folder, f"single_tone_{band}_{tag}.txt")
            os.replace(os.path.join(folder, f"single_tone_{band}.txt"), path)
            runs.append(single_tone(path, freq, start))
    stages = stage_coefficients(high, low, networks)
    tone, second = network_at(networks, TONE_FREQ), network_at(networks, 2 * TONE_FREQ)
    difference = network_at(networks, 2 * OFFSET)
    figures["iip3_dbm"] = model.two_tone_iip3_dbm(stages, tone, difference, second)
    figures["iip3_wide_dbm"] = model.two_tone_iip3_dbm(
        stages, tone, network_at(networks, 2 * WIDE_OFFSET), second)
    figures["iip3_cubic_dbm"] = model.two_tone_iip3_dbm(
        [dataclasses.replace(stage, n2=0j, p2=0j) for stage in stages], tone, difference, second)
    write_intermod(os.path.join(folder, "model_intermod.txt"), stages, networks)

    # TWO TONES ON THE TRANSISTORS
    # The sweep runs beside the rest of the bench, one ngspice run at a time in a folder of its
    # own, because its levels alone take longer than the rest. Its levels follow the model's IIP3.
    model_iip3 = {OFFSET: figures["iip3_dbm"], WIDE_OFFSET: figures["iip3_wide_dbm"]}
    tone_offsets = transistor_offsets(environment("SIGNOFF_CORNER"))
    if tone_offsets:
        sweep = ThreadPoolExecutor(max_workers=1).submit(
            lambda: {offset: two_tone_sweep(os.path.join(folder, "two_tone"), header, netlist, offset,
                                            two_tone_levels(model_iip3[offset]), nodesets)
                     for offset in tone_offsets})

    # GAIN AND MATCH
    # One run a circuit. Each AC analysis solves its own operating point, and for the four
    # circuits in one deck that took over twice as long as four runs of one.
    for circuit in AC_VECTORS:
        run_deck(f"small_signal_{circuit}.sp", folder, header, netlist, nodesets=nodesets)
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
    run_deck("noise.sp", folder, header, netlist, nodesets=nodesets)
    shares = model.noise_factors(fit.noise_by_block(os.path.join(folder, "noise.txt")),
                                 abs(s21_points[index]) / 2)
    figures["nf_db"] = model.noise_figure_db(shares)
    for block in ("xcore", "xstart", "xdac"):
        figures[f"nf_share_{block[1:]}"] = shares.get(block, 0.0)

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

    if tone_offsets:
        transistors = sweep.result()
        figures["iip3_transistor"] = transistors[OFFSET]
        figures["model_iip3_err"] = abs(figures["iip3_dbm"] - transistors[OFFSET])
        if WIDE_OFFSET in transistors:
            figures["iip3_wide_transistor"] = transistors[WIDE_OFFSET]
            figures["model_iip3_wide_err"] = abs(figures["iip3_wide_dbm"] - transistors[WIDE_OFFSET])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except fit.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
