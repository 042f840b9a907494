import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def tian_runs(loop, driver=1.0, load=1.0):
    """The two probe runs that a loop of return ratio `loop` gives, from its node equations."""
    gain = -loop * (driver + load)
    v1 = driver / (driver + load - gain)
    i1 = -load * v1
    v2 = 1 / (driver + load - gain)
    i2 = -(gain - driver) * v2
    return v1, i1, v2, i2


# TABLES

def test_table_reads_pairs(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "a", "a"], [[1, 2, 3], [2, 4, 5], [3, 6, 7]])
    freq, (a,) = measure.complex_columns(measure.read_table(path, 3))
    assert list(freq) == [1, 2, 3]
    assert a[1] == 4 + 5j


def test_table_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", 3)


def test_table_garbled_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency a a\n1 2 3\n2 4.0e 5\n3 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 3)


def test_table_wrong_columns_fails(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "a"], [[1, 2], [2, 3], [3, 4]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 3)


def test_table_unsorted_scale_fails(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, ["frequency", "a", "a"], [[1, 2, 3], [3, 4, 5], [2, 6, 7]])
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, 3)


# S-PARAMETERS

FREQ = np.logspace(7, 10.3, 400)


@pytest.mark.parametrize("order", [1, -1])
def test_band_extremes_in_both_orders(order):
    freq = np.array([0.3e9, 0.5e9, 0.7e9, 1.0e9])
    gain = np.array([5.0, 4.0, 6.0, 5.5])[::order]
    match = np.array([0.1, 0.3, 0.2, 0.05])[::order]
    assert measure.s21_min_db(freq, gain) == pytest.approx(20 * math.log10(4.0))
    assert measure.s11_max_db(freq, match) == pytest.approx(20 * math.log10(0.3))


def test_band_ignores_points_outside():
    freq = np.array([0.1e9, 0.3e9, 1.0e9, 2e9])
    gain = np.array([0.01, 5.0, 5.0, 0.01])
    assert measure.s21_min_db(freq, gain) == pytest.approx(20 * math.log10(5.0))


def test_edge_of_one_pole():
    pole = 2e9
    s21 = 10 / (1 + 1j * FREQ / pole)
    expected = pole * math.sqrt(1 + 2 * (0.3e9 / pole) ** 2) / 1e9
    assert measure.f3db_ghz(FREQ, s21) == pytest.approx(expected, rel=0.01)


def test_edge_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.f3db_ghz(FREQ, np.full(FREQ.shape, 3.0))


def test_rollett_of_attenuator():
    half = np.array([0.5 + 0j])
    zero = np.array([0j])
    k, mu = measure.rollett(zero, half, half, zero)
    assert k[0] == pytest.approx(2.125)
    assert mu[0] == pytest.approx(4.0)


def test_rollett_of_active_port():
    k, mu = measure.rollett(np.array([1.2 + 0j]), np.array([0.1 + 0j]), np.array([3 + 0j]), np.array([0j]))
    assert k[0] < 1
    assert mu[0] < 1


@pytest.mark.parametrize("order", [1, -1])
def test_stability_takes_worst_point(order):
    freq = np.array([1e7, 1e8, 1e9])
    s12 = np.array([0.5, 0.5, 0.5], dtype=complex)
    s21 = s12.copy()
    s11 = np.array([0, 0.5, 0], dtype=complex)[::order]
    s22 = np.zeros(3, dtype=complex)
    k_min, mu_min = measure.stability_min(freq, s11, s12, s21, s22)
    k, mu = measure.rollett(s11, s12, s21, s22)
    assert k_min == pytest.approx(k.min())
    assert mu_min == pytest.approx(mu.min())
    assert k_min < 2.125


# NOISE

def test_noise_figure_of_resistor_noise():
    source = 4 * measure.BOLTZMANN * measure.T0 * 50
    assert measure.nf_db(source) == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert measure.nf_db(3 * source) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("value", [0.0, -1e-18, float("nan")])
def test_noise_figure_rejects_bad_density(value):
    with pytest.raises(measure.MeasureError):
        measure.nf_db(value)


# LOOP GAIN

def test_tian_recovers_return_ratio():
    loop = 10 / (1 + 1j * FREQ / 1e8) / (1 + 1j * FREQ / 3e9)
    got = measure.tian_loop_gain(*tian_runs(loop, driver=2e-3, load=5e-4))
    assert np.allclose(got, loop)


def test_one_pole_loop_below_unity():
    loop = 0.8 / (1 + 1j * FREQ / 1e9)
    margin, peak = measure.phase_margin(FREQ, measure.tian_loop_gain(*tian_runs(loop)))
    assert margin == 180.0
    assert peak == pytest.approx(0.8, rel=1e-3)


def test_three_pole_loop_margin():
    pole = 1e8
    loop = 10 / (1 + 1j * FREQ / pole) ** 3
    x = math.sqrt(10 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(x))
    margin, peak = measure.phase_margin(FREQ, measure.tian_loop_gain(*tian_runs(loop)))
    assert margin == pytest.approx(expected, abs=0.5)
    assert expected < 0


def test_one_pole_loop_with_gain_margin():
    loop = 100 / (1 + 1j * FREQ / 1e7)
    margin, _ = measure.phase_margin(FREQ, loop)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.5)


def test_loop_above_unity_at_end_fails():
    loop = 100 / (1 + 1j * FREQ / 1e12)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQ, loop)


# SETTLING

def test_settle_of_exponential():
    time = np.linspace(0, 3e-6, 30001)
    tau = 100e-9
    start = 1e-6
    signal = np.where(time < start, 0.5, 0.1 * np.exp(-(time - start) / tau))
    got = measure.settle_time(time, signal, start, 2e-3)
    assert got == pytest.approx(tau * math.log(0.1 / 2e-3), rel=0.01)


def test_settle_dead_operating_point_never_settles():
    time = np.linspace(0, 3e-6, 3001)
    flat = np.zeros_like(time)
    got = measure.settle_time(time, flat, 1e-6, 2e-3, level=flat, floor=0.3)
    assert got == pytest.approx(2e-6)


def test_settle_still_moving_never_settles():
    time = np.linspace(0, 3e-6, 3001)
    ramp = time * 1e5
    assert measure.settle_time(time, ramp, 1e-6, 2e-3) == pytest.approx(2e-6)


def test_settle_garbled_time_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 2, 1, 3], [0, 0, 0, 0], 0.5, 1e-3)


# POST SCRIPT

def run_post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), bench],
                          capture_output=True, text=True, env=env)


def test_post_noise_prints_figure(tmp_path):
    (tmp_path / "noise.txt").write_text(f"input_noise_v2 {4 * measure.BOLTZMANN * 290 * 50:.6e}\n")
    result = run_post("noise", tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "nf_db = 3.0103"


@pytest.mark.parametrize("bench", ["sp", "noise", "stab"])
def test_post_missing_table_fails(tmp_path, bench):
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_post_garbled_noise_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("input_noise_v2 abc\n")
    assert run_post("noise", tmp_path).returncode != 0


# CHAIN

def synthetic_chain(path, enable_at=0.9e-6, cycles=39, residual=0.004, gain=8.0, drop_strobe=False,
                    held=0.006, pd_at=5.46e-6, pd_fall=5.96e-6, end=7.2e-6, code_after=None):
    """A chain table with known answers: a SAR that decides bit by bit toward code 45, then pd high
    from pd_at to pd_fall, after which rfout - rep is held from 0.5 us on."""
    coarse = np.arange(0, 5.4e-6, 1e-9)
    fine = np.arange(5.4e-6, 5.45e-6, 10e-12)
    late = np.arange(5.451e-6, end, 1e-9)
    time = np.concatenate([coarse, fine, late])
    vdd = 1.8
    period = 100e-9
    clk = np.where(((time - 50e-9) % period) < period / 2, vdd, 0.0) * (time >= 50e-9)
    en = np.where(time >= enable_at, vdd, 0.0)
    first = 50e-9 + period * math.ceil((enable_at - 50e-9) / period)
    done_at = first + (cycles - 1) * period + 1e-9
    done = np.where(time >= done_at, vdd, 0.0)
    target = 45
    step = -0.002
    code = np.full(time.shape, 32)
    strobe = np.zeros(time.shape)
    trial = 0
    start = first + 14 * period
    for bit in range(5, -1, -1):
        set_at = start + (5 - bit) * 4 * period + 1e-9
        trial |= 1 << bit
        code[time >= set_at] = trial
        on = set_at + 3 * period
        if not (drop_strobe and bit == 0):
            strobe[(time >= on) & (time < on + period)] = vdd
        if trial > target:
            trial &= ~(1 << bit)
        code[time >= on + period] = trial
    offset = step * (code - target) + residual
    pd = np.where((time >= pd_at) & (time < pd_fall), vdd, 0.0)
    offset[time >= pd_at] = -0.3
    offset[time >= pd_fall + 0.5e-6] = held
    if code_after is not None:
        code[time >= pd_fall] = code_after
    rep = np.full(time.shape, 0.8)
    rfout = rep + offset
    tone = (time >= 5.4e-6) & (time < 5.45e-6)
    src = np.where(tone, 0.01 * np.sin(2 * np.pi * 0.9e9 * (time - 5.4e-6)), 0.0)
    p2 = gain / 2 * src
    idd = np.full(time.shape, 9.5e-3)
    bits = [np.where((code >> k) & 1, vdd, 0.0) for k in range(6)]
    columns = [clk, en, done, strobe, rfout, rep, p2, src, idd] + bits + [pd]
    header = ["time"] + [f"c{k}" for k in range(len(columns))]
    write_table(path / "chain.txt", header, np.column_stack([time] + columns))
    return step, residual


def test_chain_known_answers(tmp_path, monkeypatch):
    import post
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    step, residual = synthetic_chain(tmp_path, residual=0.004, gain=8.0)
    figures = post.chain(str(tmp_path))
    assert figures["cal_cycles"] == 39
    assert figures["trim_code"] == 45
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["offset_pre_mv"] == pytest.approx(abs(step * (32 - 45) + residual) * 1e3, abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(8.0), abs=0.05)
    assert figures["idd_ma"] == pytest.approx(9.5, abs=1e-3)
    assert figures["trim_step_mv"] == pytest.approx(2.0, rel=0.01)


def test_chain_offset_with_held_code(tmp_path, monkeypatch):
    import post
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_chain(tmp_path, residual=0.004, held=-0.009)
    figures = post.chain(str(tmp_path))
    assert figures["offset_held_mv"] == pytest.approx(9.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.05)


def test_chain_held_offset_read_after_the_wake(tmp_path, monkeypatch):
    import post
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_chain(tmp_path, pd_fall=6.5e-6, end=7.8e-6, held=0.002)
    assert post.chain(str(tmp_path))["offset_held_mv"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("changes", [dict(code_after=44), dict(end=7.0e-6), dict(pd_at=7.5e-6)],
                         ids=["code moved", "short run", "no pd"])
def test_chain_power_down_faults_fail(tmp_path, monkeypatch, changes):
    import post
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_chain(tmp_path, **changes)
    with pytest.raises(measure.MeasureError):
        post.chain(str(tmp_path))


def test_chain_sign_of_offset_is_magnitude(tmp_path, monkeypatch):
    import post
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_chain(tmp_path, residual=-0.007)
    assert post.chain(str(tmp_path))["offset_mv"] == pytest.approx(7.0, abs=0.05)


def test_chain_counts_cycles(tmp_path, monkeypatch):
    import post
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_chain(tmp_path, enable_at=0.5e-6, cycles=45)
    assert post.chain(str(tmp_path))["cal_cycles"] == 45


def test_chain_missing_strobe_fails(tmp_path, monkeypatch):
    import post
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_chain(tmp_path, drop_strobe=True)
    with pytest.raises(measure.MeasureError):
        post.chain(str(tmp_path))


def test_post_chain_missing_table_fails(tmp_path):
    assert run_post("chain", tmp_path).returncode != 0


# NODES

def test_nodes_known_answers(tmp_path):
    import post
    (tmp_path / "voltages.txt").write_text("0.78 0.77 0.79 0.80 0.81 0.82 0.94 0.0087\n")
    poles = [8e9, 5e9, 3e9, 2.5e9, 2e9]
    columns = []
    for pole in poles:
        wave = 1 / (1 + 1j * FREQ / pole)
        columns += [wave.real, wave.imag]
    write_table(tmp_path / "nodes.txt", ["frequency"] + ["v"] * 10, np.column_stack([FREQ] + columns))
    figures = post.nodes(str(tmp_path))
    assert figures["v_x_v"] == pytest.approx(0.77)
    assert figures["v_vbp_v"] == pytest.approx(0.94)
    assert figures["idd_op_ma"] == pytest.approx(8.7)
    for node, pole in zip(post.NODE_NAMES, poles):
        expected = pole * math.sqrt(1 + 2 * (0.3e9 / pole) ** 2) / 1e9
        assert figures[f"edge_{node}_ghz"] == pytest.approx(expected, rel=0.01)


def test_nodes_short_voltage_line_fails(tmp_path):
    import post
    (tmp_path / "voltages.txt").write_text("0.78 0.77\n")
    with pytest.raises(measure.MeasureError):
        post.nodes(str(tmp_path))


# REVIEW RUNS

def test_noise_groups_known_shares(tmp_path):
    import review_runs
    path = tmp_path / "contributions.txt"
    path.write_text(
        "frequency = 9.0e+08\n"
        "onoise_spectrum = 5.0e-09\n"
        "onoise.m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8 = 4.0e-09\n"
        "onoise.m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8.id = 3.9e-09\n"
        "onoise_r.xdut.xcore.xrf.rbody = 3.0e-09\n"
        "onoise_r.xdut.xcore.xrf.rbody_thermal = 3.0e-09\n")
    shares = review_runs.noise_groups(str(path))
    assert shares["INV1"] == pytest.approx(0.64)
    assert shares["Rf"] == pytest.approx(0.36)
    assert shares["INV3"] == 0.0


def test_noise_groups_without_total_fails(tmp_path):
    import review_runs
    path = tmp_path / "contributions.txt"
    path.write_text("onoise.m.xdut.xcore.xn1.msky130_fd_pr__nfet_01v8 = 4.0e-09\n")
    with pytest.raises(measure.MeasureError):
        review_runs.noise_groups(str(path))


def test_noise_groups_garbled_value_fails(tmp_path):
    import review_runs
    path = tmp_path / "contributions.txt"
    path.write_text("onoise_spectrum = 5.0e-09\nonoise.m.xdut.xcore.xn1.m = 4.0e-0x\n")
    with pytest.raises(ValueError):
        review_runs.noise_groups(str(path))


# BOOSTER SWITCHING

def burst(time, on_at, off_at, cycles=0, period=2.5e-9):
    """A drive on from on_at to off_at, then ringing on and off for cycles periods."""
    drive = np.where((time >= on_at) & (time < off_at), 1.0, 0.35)
    if cycles:
        ringing = (time >= off_at) & (time < off_at + cycles * period)
        drive[ringing] = np.where(((time[ringing] - off_at) % period) < period / 2, 1.0, 0.35)
    return drive


def test_switchings_of_one_turn_on():
    time = np.linspace(0, 2e-6, 20001)
    assert measure.switchings(time, burst(time, 0.3e-6, 0.6e-6)) == 2


def test_switchings_count_a_limit_cycle():
    time = np.linspace(0, 2e-6, 200001)
    assert measure.switchings(time, burst(time, 0.3e-6, 0.6e-6, cycles=20)) == 2 * 20


def test_switchings_skip_an_output_that_starts_on():
    time = np.linspace(0, 2e-6, 20001)
    drive = burst(time, 0.3e-6, 0.6e-6)
    drive[time < 20e-9] = 1.0
    assert measure.switchings(time, drive) == 2


def test_switchings_ignore_small_ripple_and_start():
    time = np.linspace(0, 2e-6, 20001)
    ripple = 0.35 + 0.05 * np.sin(2 * np.pi * 400e6 * time)
    assert measure.switchings(time, ripple) == 0
    assert measure.switchings(time, burst(time, 0.3e-6, 0.6e-6), start=1e-6) == 0


@pytest.mark.parametrize("drive", [[0.3, float("nan"), 0.3], [0.3, 0.3]])
def test_switchings_garbled_drive_fails(drive):
    with pytest.raises(measure.MeasureError):
        measure.switchings(np.arange(len(drive)) * 1e-9, drive)


STARTUP_TIME = np.arange(0, 5e-6, 0.5e-9)


def synthetic_case(path, name, events):
    """A start-up table of one deck. Each event (from, settle_from, ring, step) moves rfout by step
    from its start, lets it settle with tau = 50 ns from settle_from, and turns the source booster
    on 50 ns after its start for 100 ns, then rings ring times."""
    rep = np.full(STARTUP_TIME.shape, 0.8)
    rfout = rep.copy()
    source = np.full(STARTUP_TIME.shape, 0.35)
    fine = source.copy()
    for start, settle_from, ring, step in events:
        held = (STARTUP_TIME >= start) & (STARTUP_TIME < settle_from)
        after = STARTUP_TIME >= settle_from
        rfout[held] += step
        rfout[after] += step * np.exp(-(STARTUP_TIME[after] - settle_from) / 50e-9)
        on_at = start + 50e-9
        source = np.maximum(source, burst(STARTUP_TIME, on_at, on_at + 100e-9, cycles=ring))
        fine = np.maximum(fine, burst(STARTUP_TIME, on_at + 150e-9, on_at + 200e-9))
    supply = np.full(STARTUP_TIME.shape, 1.8)
    sink = np.full(STARTUP_TIME.shape, 0.3)
    write_table(path / name, ["time", "a", "b", "c", "d", "e", "f"],
                np.column_stack([STARTUP_TIME, rfout, rep, supply, supply - source, supply - fine,
                                 sink]))


def synthetic_startup(path, cycles=(0, 0, 0, 0), steps=(0.1, 0.1, 0.1, 0.1)):
    """The three decks of the startup bench, cases ramp, held, stuck and dip in that order."""
    import post
    events = {}
    for (case, (name, settle_from, switch_from, end)), ring, step in zip(
            post.STARTUP_CASES.items(), cycles, steps):
        events.setdefault(name, []).append((switch_from, max(settle_from, switch_from), ring, step))
    for name, made in events.items():
        synthetic_case(path, name, made)


def test_startup_known_answers(tmp_path):
    import post
    synthetic_startup(tmp_path)
    figures = post.startup(str(tmp_path))
    assert figures["settle_ns"] == pytest.approx(50 * math.log(0.1 / 2e-3), abs=1)
    assert figures["settle_stuck_ns"] == pytest.approx(50 * math.log(0.1 / 2e-3), abs=1)
    assert figures["settle_dip_ns"] == pytest.approx(50 * math.log(0.1 / 2e-3), abs=1)
    assert figures["switches"] == 2
    assert figures["switches_dip"] == 2


def test_startup_ramp_and_dip_share_a_deck_but_not_their_figures(tmp_path):
    import post
    synthetic_startup(tmp_path, cycles=(0, 0, 0, 5), steps=(0.1, 0.1, 0.1, 1.0))
    figures = post.startup(str(tmp_path))
    assert figures["switches_ramp"] == 2
    assert figures["switches_dip"] == 2 * 5
    assert figures["switches"] == 2
    assert figures["settle_ns"] == pytest.approx(50 * math.log(0.1 / 2e-3), abs=1)
    assert figures["settle_dip_ns"] == pytest.approx(50 * math.log(1.0 / 2e-3), abs=1)


@pytest.mark.parametrize("cycles, worst", [((0, 7, 1, 0), "held"), ((1, 0, 7, 0), "stuck"),
                                           ((7, 1, 0, 0), "ramp")])
def test_startup_takes_worst_case_in_both_orders(tmp_path, cycles, worst):
    import post
    synthetic_startup(tmp_path, cycles)
    figures = post.startup(str(tmp_path))
    assert figures["switches"] == 2 * 7
    assert figures[f"switches_{worst}"] == 2 * 7


@pytest.mark.parametrize("steps", [(0.1, 1.0, 0.1, 0.1), (1.0, 0.1, 0.1, 0.1)], ids=["held", "ramp"])
def test_startup_settle_takes_worse_of_ramp_and_held(tmp_path, steps):
    import post
    synthetic_startup(tmp_path, steps=steps)
    figures = post.startup(str(tmp_path))
    assert figures["settle_ns"] == pytest.approx(50 * math.log(1.0 / 2e-3), abs=1)
    assert figures["settle_stuck_ns"] == pytest.approx(50 * math.log(0.1 / 2e-3), abs=1)


def test_startup_ramp_case_ends_at_its_own_end(tmp_path):
    import post
    synthetic_startup(tmp_path)
    name, settle_from, switch_from, end = post.STARTUP_CASES["ramp"]
    settle, switches = post.startup_case(str(tmp_path / name), settle_from, switch_from, end)
    assert settle == pytest.approx(50 * math.log(0.1 / 2e-3), abs=1)
    short = tmp_path / "short.txt"
    data = measure.read_table(tmp_path / name, 7)
    write_table(short, ["time", "a", "b", "c", "d", "e", "f"], data[data[:, 0] < 2e-6])
    with pytest.raises(measure.MeasureError, match="before"):
        post.startup_case(str(short), settle_from, switch_from, end)


def test_post_startup_garbled_table_fails(tmp_path):
    synthetic_startup(tmp_path)
    (tmp_path / "startup_held.txt").write_text("time a b\n0 1 2\n1e-9 1 2\n2e-9 1 x\n")
    assert run_post("startup", tmp_path).returncode != 0
    assert run_post("startup", tmp_path / "none").returncode != 0


def test_post_startup_missing_deck_fails(tmp_path):
    import post
    synthetic_startup(tmp_path)
    os.remove(tmp_path / "startup_stuck.txt")
    with pytest.raises(measure.MeasureError):
        post.startup(str(tmp_path))


# BOOSTER WINDOW

def synthetic_window(path, rest=0.78, source_trip=0.69, fine_trip=0.65, sink_trip=0.93,
                     gain=20.0, rfin=None):
    """A window table with exponential booster currents that reach 10 uA at known trips.

    yg follows rfin with the given gain about rest, clipped to the rails."""
    if rfin is None:
        rfin = np.arange(0.45, 1.35, 0.5e-3)
    yg = np.clip(0.78 + gain * (rfin - rest), 0.05, 1.75)
    forcing = 1e-3 * np.tanh((rfin - rest) / 0.01)
    slope = 0.03
    source = 10e-6 * np.exp((source_trip - rfin) / slope)
    fine = 10e-6 * np.exp((fine_trip - yg) / slope)
    sink = 10e-6 * np.exp((rfin - sink_trip) / slope)
    write_table(path / "window.txt", ["v", "yg", "i", "a", "b", "c"],
                np.column_stack([rfin, yg, forcing, source, fine, sink]))


def test_window_known_answers(tmp_path):
    import post
    synthetic_window(tmp_path)
    figures = post.window(str(tmp_path))
    assert figures["rfin_rest_v"] == pytest.approx(0.78, abs=1e-4)
    assert figures["margin_source_mv"] == pytest.approx(90, abs=0.5)
    assert figures["margin_fine_mv"] == pytest.approx(130, abs=0.5)
    assert figures["margin_sink_mv"] == pytest.approx(150, abs=0.5)
    assert figures["margin_mv"] == pytest.approx(90, abs=0.5)
    assert figures["rest_sink_na"] == pytest.approx(1e4 * math.exp(-0.15 / 0.03), rel=0.01)


def test_window_reads_uneven_points(tmp_path):
    import post
    # the deck's spacing, shifted so that no point lands exactly on rest
    rfin = np.concatenate([np.linspace(0.57, 0.70, 130, endpoint=False),
                           np.linspace(0.70, 0.85, 600, endpoint=False),
                           np.linspace(0.85, 1.15, 301)]) + 1e-5
    synthetic_window(tmp_path, gain=10.0, rfin=rfin)
    figures = post.window(str(tmp_path))
    assert figures["rfin_rest_v"] == pytest.approx(0.78, abs=1e-4)
    assert figures["margin_source_mv"] == pytest.approx(90, abs=0.5)
    assert figures["margin_fine_mv"] == pytest.approx(130, abs=0.5)
    assert figures["margin_sink_mv"] == pytest.approx(150, abs=0.5)


@pytest.mark.parametrize("source_trip, sink_trip, worst", [(0.75, 0.93, "source"),
                                                          (0.69, 0.80, "sink")])
def test_window_takes_least_margin_in_both_orders(tmp_path, source_trip, sink_trip, worst):
    import post
    synthetic_window(tmp_path, source_trip=source_trip, sink_trip=sink_trip)
    figures = post.window(str(tmp_path))
    assert figures["margin_mv"] == pytest.approx(30 if worst == "source" else 20, abs=0.5)
    assert figures["margin_mv"] == figures[f"margin_{worst}_mv"]


def test_window_conducting_at_rest_is_negative(tmp_path):
    import post
    synthetic_window(tmp_path, source_trip=0.80)
    figures = post.window(str(tmp_path))
    assert figures["margin_source_mv"] == pytest.approx(-20, abs=0.5)
    assert figures["rest_source_na"] > 1e4


def test_window_without_rest_or_trip_fails(tmp_path):
    import post
    synthetic_window(tmp_path, sink_trip=2.0)
    with pytest.raises(measure.MeasureError):
        post.window(str(tmp_path))
    rfin = np.arange(0.45, 1.35, 0.5e-3)
    write_table(tmp_path / "window.txt", ["v", "yg", "i", "a", "b", "c"],
                np.column_stack([rfin] + [np.full(rfin.shape, 1e-3)] * 5))
    with pytest.raises(measure.MeasureError):
        post.window(str(tmp_path))


def test_post_window_garbled_table_fails(tmp_path):
    (tmp_path / "window.txt").write_text("v yg i a b c\n0.5 1 2 3 4 5\n0.6 1 2 3 4\n0.7 1 2 3 4 5\n")
    assert run_post("window", tmp_path).returncode != 0
