"""Figures of one bench run, read from the tables that its deck left in SIGNOFF_DIR."""

import os
import sys

import numpy as np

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
        "s12_max_db": measure.s12_max_db(freq, s12),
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


# case: table, settling measured from, switchings counted from, end of the case (s). The ramp
# deck goes on through a supply dip, so the ramp case ends at 2.3 us, 1.3 us after the ramp.
STARTUP_CASES = {
    "ramp": ("startup_ramp.txt", 1e-6, 0.0, 2.3e-6),
    "held": ("startup_held.txt", 0.0, 0.0, None),
    "stuck": ("startup_stuck.txt", 0.0, 0.0, None),
    "dip": ("startup_ramp.txt", 3.85e-6, 2.5e-6, None),
}
STARTUP_COLUMNS = ["rfout", "rep", "supply", "source", "fine", "sink"]
SETTLE_VOLTS = 2e-3
OPERATING_FLOOR = 0.3


def startup_case(name, settle_from, switch_from, end=None):
    """Settling time in ns and booster switchings of one start-up case, from the table of its deck.

    The case takes the table up to end, or the whole of it."""
    data = measure.read_table(name, 1 + len(STARTUP_COLUMNS))
    if end is not None:
        if data[-1, 0] < end:
            raise measure.MeasureError(f"{name}: the run ends at {data[-1, 0]:g} s, before {end:g} s")
        data = data[data[:, 0] <= end]
    time = data[:, 0]
    wave = dict(zip(STARTUP_COLUMNS, data[:, 1:].T))
    settle = measure.settle_time(time, wave["rfout"] - wave["rep"], settle_from, SETTLE_VOLTS,
                                 level=wave["rep"], floor=OPERATING_FLOOR) * 1e9

    # the sources are PMOS, so their drive is counted from the supply down
    drives = [wave["supply"] - wave["source"], wave["supply"] - wave["fine"], wave["sink"]]
    return settle, max(measure.switchings(time, drive, switch_from) for drive in drives)


def startup(path):
    settle, switches = {}, {}
    for case, (table, settle_from, switch_from, end) in STARTUP_CASES.items():
        settle[case], switches[case] = startup_case(os.path.join(path, table), settle_from,
                                                    switch_from, end)
    figures = {
        "settle_ns": max(settle["ramp"], settle["held"]),
        "settle_stuck_ns": settle["stuck"],
        "settle_dip_ns": settle["dip"],
    }
    for case, count in switches.items():
        figures[f"switches_{case}"] = count
    figures["switches"] = max(switches["ramp"], switches["held"], switches["stuck"])
    return figures


WINDOW_THRESHOLD_A = 10e-6
WINDOW_BOOSTERS = [("source", True), ("fine", True), ("sink", False)]


def window(path):
    data = measure.read_table(os.path.join(path, "window.txt"), 6)
    rfin, yg, forcing = data[:, 0], data[:, 1], data[:, 2]
    rest = measure.rest_point(rfin, forcing)
    figures = {}
    margins, currents = [], []
    for k, (name, below) in enumerate(WINDOW_BOOSTERS):
        current = data[:, 3 + k]
        gate = yg if name == "fine" else rfin
        margin = measure.trip_margin(rfin, gate, current, rest, below, WINDOW_THRESHOLD_A) * 1e3
        leak = measure.log_at(rfin, current, rest) * 1e9
        figures[f"margin_{name}_mv"] = margin
        figures[f"rest_{name}_na"] = leak
        margins.append(margin)
        currents.append(leak)
    figures["margin_mv"] = min(margins)
    figures["rest_na"] = max(currents)
    figures["rfin_rest_v"] = rest
    return figures


def waves(name, columns):
    """Time and each named column of a transient table that wrdata wrote."""
    data = measure.read_table(name, 1 + len(columns))
    return data[:, 0], dict(zip(columns, data[:, 1:].T))


CHAIN_COLUMNS = ["clk", "en", "done", "cmp_clk", "rfout", "rep", "p2", "src", "idd",
                 "d0", "d1", "d2", "d3", "d4", "d5", "pd"]
TONE_HZ = 0.9e9
TONE_START_S = 5.4e-6     # ttone of benches/chain.sp
TONE_STOP_S = 5.45e-6     # tstop
HELD_FROM_S = 1.0e-6      # offset with the held code, from pd falling
HELD_SPAN_S = 0.2e-6


def chain(path, tone_start=TONE_START_S, tone_stop=TONE_STOP_S):
    time, wave = waves(os.path.join(path, "chain.txt"), CHAIN_COLUMNS)
    supply = float(os.environ.get("SIGNOFF_VDD", "0")) or wave["clk"].max()
    half = supply / 2
    offset = wave["rfout"] - wave["rep"]
    bits = [wave[f"d{k}"] for k in range(6)]

    # calibration span
    enable = measure.crossings(time, wave["en"], half)
    if len(enable) != 1:
        raise measure.MeasureError(f"en rose {len(enable)} times, expected once")
    done = measure.first_after(measure.crossings(time, wave["done"], half), enable[0])
    clock = measure.crossings(time, wave["clk"], half)
    cycles = measure.edges_between(clock, enable[0], done)

    # each strobe: trial code against rfout - rep
    strobes = [t for t in measure.crossings(time, wave["cmp_clk"], half) if enable[0] < t < done]
    if len(strobes) != 6:
        raise measure.MeasureError(f"{len(strobes)} strobes during calibration, expected 6")
    codes, before = [], []
    for edge in strobes:
        codes.append(measure.code_at(time, bits, edge, half))
        before.append(measure.window_mean(time, offset, edge - 10e-9, edge - 1e-9))
    step = measure.slope(codes, before)

    # after calibration, comparator idle, before the tone
    settled = done + 300e-9
    quiet = tone_start - 10e-9
    if settled >= quiet:
        raise measure.MeasureError("calibration ended too late to leave a quiet window before the tone")
    final = measure.code_at(time, bits, quiet, half)
    residual = measure.window_mean(time, offset, settled, quiet)
    current = measure.window_mean(time, wave["idd"], settled, quiet)

    # tone
    tone_from = tone_start + 10e-9
    gain = 2 * measure.tone_amplitude(time, wave["p2"], TONE_HZ, tone_from, tone_stop) / \
        measure.tone_amplitude(time, wave["src"], TONE_HZ, tone_from, tone_stop)

    # power-down after the tone and wake with the held code
    rise = measure.single_crossing(time, wave["pd"], half, rising=True)
    fall = measure.single_crossing(time, wave["pd"], half, rising=False)
    if not tone_stop <= rise < fall:
        raise measure.MeasureError("pd does not rise after the tone and fall later")
    if measure.crossings(time, wave["cmp_clk"], half)[-1] > done:
        raise measure.MeasureError("the comparator was strobed after done")
    held = fall + HELD_FROM_S
    if held + HELD_SPAN_S > time[-1]:
        raise measure.MeasureError("the run ends before the offset with the held code is read")
    if measure.code_at(time, bits, held + HELD_SPAN_S, half) != final or \
            measure.crossings(time, wave["done"], half, rising=False).size:
        raise measure.MeasureError("the code or done moved through the power-down")
    offset_held = measure.window_mean(time, offset, held, held + HELD_SPAN_S)

    return {
        "cal_cycles": cycles,
        "offset_mv": abs(residual) * 1e3,
        "offset_pre_mv": abs(before[0]) * 1e3,
        "gain_db": 20 * measure.math.log10(gain),
        "idd_ma": current * 1e3,
        "trim_code": final,
        "trim_step_mv": abs(step) * 1e3,
        "trim_range_mv": abs(step) * 32e3,
        "offset_held_mv": abs(offset_held) * 1e3,
    }


PD_COLUMNS = ["pd", "rfout", "rep", "idd"]
WAKE_COLUMNS = ["pd", "rfout", "rep", "source", "fine", "sink"]
PD_GUARD_S = 10e-9
PD_SPAN_S = 500e-9
PD_SETTLED = 0.1
PD_FLOOR_A = 1e-9
OFFSET_LIMIT_V = 20e-3


def pd(path):
    """Supply current with pd high, in a run that starts at its operating point with pd low.

    The run must be at its operating point before pd rises, so that a failed operating point
    cannot read as a power-down."""
    time, wave = waves(os.path.join(path, "pd.txt"), PD_COLUMNS)
    supply = float(os.environ.get("SIGNOFF_VDD", "0")) or wave["pd"].max()
    rise = measure.single_crossing(time, wave["pd"], supply / 2, rising=True)
    if wave["pd"][-1] < supply / 2:
        raise measure.MeasureError("pd is low at the end of the run")
    before = time < rise - PD_GUARD_S
    level = measure.window_mean(time, wave["rep"], time[0], rise - PD_GUARD_S)
    if level < OPERATING_FLOOR or np.abs(wave["rfout"] - wave["rep"])[before].max() > OFFSET_LIMIT_V:
        raise measure.MeasureError("the circuit was not at its operating point before pd rose")
    current = measure.settled_mean(time, wave["idd"], time[-1], PD_SPAN_S, PD_SETTLED, PD_FLOOR_A)
    return {
        "idd_on_ma": measure.window_mean(time, wave["idd"], time[0], rise - PD_GUARD_S) * 1e3,
        "idd_pd_ua": current * 1e6,
    }


def wake(path):
    """Settling of rfout - rep after pd falls, in a run that starts powered down."""
    time, wave = waves(os.path.join(path, "wake.txt"), WAKE_COLUMNS)
    supply = float(os.environ.get("SIGNOFF_VDD", "0")) or wave["pd"].max()
    fall = measure.single_crossing(time, wave["pd"], supply / 2, rising=False)
    if wave["pd"][0] < supply / 2:
        raise measure.MeasureError("pd is low at the start of the run")
    settle = measure.settle_time(time, wave["rfout"] - wave["rep"], fall, SETTLE_VOLTS,
                                 level=wave["rep"], floor=OPERATING_FLOOR)
    drives = [supply - wave["source"], supply - wave["fine"], wave["sink"]]
    return {
        "wake_ns": settle * 1e9,
        "wake_switches": max(measure.switchings(time, drive, fall) for drive in drives),
    }


PD_CAL_COLUMNS = ["clk", "en", "done", "cmp_clk", "rfout", "rep", "pd",
                  "d0", "d1", "d2", "d3", "d4", "d5"]
QUIET_FROM_S = 300e-9
QUIET_SPAN_S = 200e-9


def calibration_after_pd(path, table, pd_at_start):
    """The restarted calibration after pd falls: pd rises during the search, or, with
    pd_at_start, pd is high from power-up and en rises while it is high."""
    time, wave = waves(os.path.join(path, table), PD_CAL_COLUMNS)
    supply = float(os.environ.get("SIGNOFF_VDD", "0")) or wave["clk"].max()
    half = supply / 2
    bits = [wave[f"d{k}"] for k in range(6)]
    enable = measure.single_crossing(time, wave["en"], half, rising=True)
    if pd_at_start:
        if wave["pd"][0] < half:
            raise measure.MeasureError("pd is low at the start of the run")
        rise = time[0]
        fall = measure.single_crossing(time, wave["pd"], half, rising=False)
        if not enable < fall:
            raise measure.MeasureError("en does not rise while pd is high")
    else:
        rise = measure.single_crossing(time, wave["pd"], half, rising=True)
        fall = measure.single_crossing(time, wave["pd"], half, rising=False)
        if not enable < rise < fall:
            raise measure.MeasureError("pd does not rise after en and fall later")
    strobes = measure.crossings(time, wave["cmp_clk"], half)
    clock = measure.crossings(time, wave["clk"], half)

    # done after the restarted search
    finished = [t for t in measure.crossings(time, wave["done"], half) if t > enable]
    done = finished[0] if finished else None
    done_low = done is None or done < fall or wave["done"][-1] < half
    quiet = (done + QUIET_FROM_S) if done is not None else time[-1] - QUIET_SPAN_S
    if quiet + QUIET_SPAN_S > time[-1]:
        raise measure.MeasureError("the run ends before the offset after done is read")
    code = measure.code_at(time, bits, quiet + QUIET_SPAN_S, half)
    offset = measure.window_mean(time, wave["rfout"] - wave["rep"], quiet, quiet + QUIET_SPAN_S)
    return {
        "offset_mv": abs(offset) * 1e3,
        "done_low": int(done_low),
        "rail_code": int(code in (0, 63)),
        "code": code,
        "strobes_before_pd": int(((strobes > enable) & (strobes < max(rise, enable))).sum()),
        "strobes_during_pd": int(((strobes > max(rise, enable)) & (strobes < fall)).sum()),
        "strobes_after_pd": int((strobes > fall).sum()),
        "cycles_after_pd": measure.edges_between(clock, fall, done) if done is not None else 0,
    }


def pd_cal(path):
    return calibration_after_pd(path, "pd_cal.txt", pd_at_start=False)


def pd_en(path):
    return calibration_after_pd(path, "pd_en.txt", pd_at_start=True)


NODE_NAMES = ["in", "x", "y", "z", "out"]
VOLTAGE_NAMES = NODE_NAMES + ["rep", "vbp"]


def nodes(path):
    name = os.path.join(path, "voltages.txt")
    try:
        with open(name) as handle:
            words = handle.read().split()
        values = [float(word) for word in words]
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {name}: {error}") from error
    if len(values) != len(VOLTAGE_NAMES) + 1:
        raise measure.MeasureError(f"{name}: {len(values)} values, expected {len(VOLTAGE_NAMES) + 1}")
    figures = {f"v_{node}_v": value for node, value in zip(VOLTAGE_NAMES, values)}
    figures["idd_op_ma"] = values[-1] * 1e3
    freq, waves = measure.complex_columns(
        measure.read_table(os.path.join(path, "nodes.txt"), 1 + 2 * len(NODE_NAMES)))
    for node, wave in zip(NODE_NAMES, waves):
        figures[f"edge_{node}_ghz"] = measure.f3db_ghz(freq, wave)
    return figures


BENCHES = {"sp": sp, "noise": noise, "stab": stab, "startup": startup, "chain": chain,
           "nodes": nodes, "window": window, "pd": pd, "wake": wake, "pd_cal": pd_cal,
           "pd_en": pd_en}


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
