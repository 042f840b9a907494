import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import post  # noqa: E402

VDD = 1.8


def write_table(path, columns):
    header = ["time"] + [f"c{k}" for k in range(len(columns) - 1)]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(bench, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), bench],
                          capture_output=True, text=True, env=env)


# CROSSINGS AND SETTLED MEANS

def test_single_crossing_finds_each_edge():
    time = np.linspace(0, 4e-6, 4001)
    pulse = np.where((time >= 1e-6) & (time < 3e-6), VDD, 0.0)
    assert measure.single_crossing(time, pulse, VDD / 2, rising=True) == pytest.approx(1e-6, abs=2e-9)
    assert measure.single_crossing(time, pulse, VDD / 2, rising=False) == pytest.approx(3e-6, abs=2e-9)


@pytest.mark.parametrize("wave", [np.zeros(101), np.tile([0.0, VDD], 51)[:101]], ids=["none", "many"])
def test_single_crossing_none_or_many_fails(wave):
    with pytest.raises(measure.MeasureError):
        measure.single_crossing(np.arange(101) * 1e-9, wave, VDD / 2)


def test_settled_mean_of_a_step_to_a_floor():
    time = np.linspace(0, 10e-6, 10001)
    current = 2e-7 + 5e-3 * np.exp(-time / 50e-9)
    assert measure.settled_mean(time, current, 10e-6, 0.5e-6, 0.1) == pytest.approx(2e-7, rel=1e-6)


@pytest.mark.parametrize("direction", [1, -1], ids=["falling", "rising"])
def test_settled_mean_of_a_moving_signal_fails(direction):
    time = np.linspace(0, 10e-6, 10001)
    current = 1e-6 * (1 + direction * 0.5 * (1 - time / 10e-6))
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.settled_mean(time, current, 10e-6, 0.5e-6, 0.02)


def test_settled_mean_floor_takes_small_changes():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where(time < 9.5e-6, 2e-10, 6e-10)
    assert measure.settled_mean(time, current, 10e-6, 0.5e-6, 0.1, floor=1e-9) == \
        pytest.approx(6e-10, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.settled_mean(time, current, 10e-6, 0.5e-6, 0.1)


def test_settled_mean_spans_outside_the_run_fail():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settled_mean(time, np.ones_like(time), 1e-6, 0.6e-6, 0.1)


# POWER-DOWN CURRENT

def synthetic_pd(path, on=8.9e-3, off=2e-7, tail=0.0, offset=0.5e-3, rise=50e-9, end=10.05e-6):
    """pd rises at rise; the current falls from on to off with tau = 50 ns, plus a tail that decays
    with tau = 2 us; rfout sits offset above rep before pd and both fall after it."""
    time = np.arange(0, end, 2e-9)
    pd = np.where(time >= rise, VDD, 0.0)
    after = np.maximum(time - rise, 0)
    idd = np.where(time < rise, on, off + (on - off) * np.exp(-after / 50e-9) + tail * np.exp(-after / 2e-6))
    rep = np.where(time < rise, 0.8, 0.8 - 0.3 * (1 - np.exp(-after / 1e-6)))
    rfout = rep + np.where(time < rise, offset, -0.1)
    write_table(path / "pd.txt", [time, pd, rfout, rep, idd])


def test_pd_known_answers(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd(tmp_path, on=8.9e-3, off=2e-7)
    figures = post.pd(str(tmp_path))
    assert figures["idd_pd_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["idd_on_ma"] == pytest.approx(8.9, rel=1e-3)


def test_pd_slow_tail_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd(tmp_path, off=1e-8, tail=1e-5)
    with pytest.raises(measure.MeasureError, match="still moving"):
        post.pd(str(tmp_path))


def test_pd_without_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd(tmp_path, offset=0.3)
    with pytest.raises(measure.MeasureError, match="operating point"):
        post.pd(str(tmp_path))


def test_post_pd_prints_figures_and_fails_on_bad_tables(tmp_path):
    synthetic_pd(tmp_path)
    result = run_post("pd", tmp_path)
    assert result.returncode == 0
    assert "idd_pd_ua = 0.2" in result.stdout
    (tmp_path / "pd.txt").write_text("time a b c d\n0 0 1 1 x\n1e-9 0 1 1 2\n2e-9 0 1 1 2\n")
    assert run_post("pd", tmp_path).returncode != 0
    assert run_post("pd", tmp_path / "none").returncode != 0


# WAKE

def synthetic_wake(path, fall=50e-9, delay=300e-9, step=0.1, tau=50e-9, end=1.55e-6, ring=0,
                   blip=False):
    """pd high until fall; rfout - rep stays off by step until delay after the fall, then settles
    with tau. The sink booster turns on 50 ns after the fall for 100 ns and then rings ring
    times. A blip turns it on for 30 ns while pd is high."""
    time = np.arange(0, end, 0.5e-9)
    pd = np.where(time < fall, VDD, 0.0)
    rep = np.full(time.shape, 0.8)
    offset = np.full(time.shape, step)
    later = time >= fall + delay
    offset[later] = step * np.exp(-(time[later] - fall - delay) / tau)
    period = 2.5e-9
    on, off = fall + 50e-9, fall + 150e-9
    sink = np.where((time >= on) & (time < off), 1.0, 0.0)
    ringing = (time >= off) & (time < off + ring * period)
    sink[ringing] = np.where(((time[ringing] - off) % period) < period / 2, 1.0, 0.0)
    if blip:
        sink[(time >= fall - 40e-9) & (time < fall - 10e-9)] = 1.0
    supply = np.full(time.shape, VDD)
    write_table(path / "wake.txt", [time, pd, rep + offset, rep, supply, supply, sink])


def test_wake_known_answers(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_wake(tmp_path, delay=300e-9, step=0.1, tau=50e-9)
    figures = post.wake(str(tmp_path))
    assert figures["wake_ns"] == pytest.approx(300 + 50 * math.log(0.1 / 2e-3), abs=1)
    assert figures["wake_switches"] == 2


def test_wake_counts_from_the_falling_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_wake(tmp_path, fall=0.25e-6, delay=100e-9, ring=5, blip=True)
    figures = post.wake(str(tmp_path))
    assert figures["wake_ns"] == pytest.approx(100 + 50 * math.log(0.1 / 2e-3), abs=1)
    assert figures["wake_switches"] == 2 * 5


def test_wake_never_settled_reads_the_whole_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_wake(tmp_path, delay=1.4e-6)
    assert post.wake(str(tmp_path))["wake_ns"] == pytest.approx(1500, abs=1)


def test_wake_run_that_starts_awake_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    time = np.arange(0, 1.55e-6, 0.5e-9)
    pd = np.where((time >= 20e-9) & (time < 50e-9), VDD, 0.0)
    flat = np.full(time.shape, 0.8)
    write_table(tmp_path / "wake.txt", [time, pd, flat, flat, flat, flat, flat])
    with pytest.raises(measure.MeasureError):
        post.wake(str(tmp_path))


def test_post_wake_garbled_or_missing_table_fails(tmp_path):
    assert run_post("wake", tmp_path).returncode != 0
    synthetic_wake(tmp_path)
    assert run_post("wake", tmp_path).returncode == 0
    (tmp_path / "wake.txt").write_text("time a b c d e f\n0 0 1 1 1 1 nan\n1e-9 0 1 1 1 1 1\n"
                                       "2e-9 0 1 1 1 1 1\n")
    assert run_post("wake", tmp_path).returncode != 0


# PD DURING CALIBRATION

def synthetic_calibration(path, table, pd_at, pd_fall, early_strobes, code, enable_at, done_cycles,
                          residual, end):
    """en at enable_at, strobes at early_strobes, pd from pd_at (high from the start if None) to
    pd_fall, then six strobes and done done_cycles edges after the fall with the given code and
    rfout - rep."""
    time = np.arange(0, end, 1e-9)
    period = 100e-9
    clk = np.where(((time - 50e-9) % period) < period / 2, VDD, 0.0) * (time >= 50e-9)
    en = np.where(time >= enable_at, VDD, 0.0)
    pd = np.where(((time >= pd_at) if pd_at is not None else True) & (time < pd_fall), VDD, 0.0)
    edge = 50e-9 + period * math.ceil((pd_fall - 50e-9) / period)
    done_at = edge + (done_cycles - 1) * period + 1e-9
    done = np.where(time >= done_at, VDD, 0.0)
    strobe = np.zeros(time.shape)
    for at in list(early_strobes) + [edge + (16 + 4 * k) * period for k in range(6)]:
        strobe[(time >= at) & (time < at + period / 2)] = VDD
    codes = np.where(time >= done_at, code, 32)
    bits = [np.where((codes >> k) & 1, VDD, 0.0) for k in range(6)]
    rep = np.full(time.shape, 0.8)
    rfout = rep + np.where(time >= done_at, residual, 0.05)
    write_table(path / table, [time, clk, en, done, strobe, rfout, rep, pd] + bits)


def synthetic_pd_cal(path, code=45, pd_at=3.2e-6, pd_fall=3.7e-6, enable_at=0.9e-6, done_cycles=39,
                     residual=0.003, end=8.3e-6):
    """en at enable_at, two strobes, pd from pd_at to pd_fall, then the restarted search."""
    synthetic_calibration(path, "pd_cal.txt", pd_at, pd_fall, [enable_at + 1.6e-6, enable_at + 2.0e-6],
                          code, enable_at, done_cycles, residual, end)


def test_pd_cal_known_answers(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_cal(tmp_path, code=45, residual=-0.003)
    figures = post.pd_cal(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["done_low"] == 0
    assert figures["rail_code"] == 0
    assert figures["code"] == 45
    assert figures["strobes_before_pd"] == 2
    assert figures["strobes_after_pd"] == 6
    assert figures["cycles_after_pd"] == 39


@pytest.mark.parametrize("code", [0, 63])
def test_pd_cal_rail_codes(tmp_path, monkeypatch, code):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_cal(tmp_path, code=code)
    assert post.pd_cal(str(tmp_path))["rail_code"] == 1


def test_pd_cal_done_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_cal(tmp_path, done_cycles=60)
    figures = post.pd_cal(str(tmp_path))
    assert figures["done_low"] == 1
    assert figures["offset_mv"] == pytest.approx(50.0, abs=0.01)


def test_pd_cal_pd_before_en_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_cal(tmp_path, pd_at=0.5e-6, pd_fall=0.8e-6)
    with pytest.raises(measure.MeasureError):
        post.pd_cal(str(tmp_path))


def test_post_pd_cal_missing_table_fails(tmp_path):
    assert run_post("pd_cal", tmp_path).returncode != 0


# PD HIGH WHILE EN RISES

def synthetic_pd_en(path, code=45, pd_fall=3.0e-6, enable_at=0.9e-6, strobe_during_pd=False,
                    residual=0.004, end=7.6e-6):
    """pd high from the start, en at enable_at, pd falling at pd_fall, then the search."""
    early = [enable_at + 1.6e-6] if strobe_during_pd else []
    synthetic_calibration(path, "pd_en.txt", None, pd_fall, early, code, enable_at, 39, residual, end)


def test_pd_en_known_answers(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_en(tmp_path, code=45, residual=-0.004)
    figures = post.pd_en(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["done_low"] == 0
    assert figures["rail_code"] == 0
    assert figures["code"] == 45
    assert figures["strobes_during_pd"] == 0
    assert figures["strobes_after_pd"] == 6
    assert figures["cycles_after_pd"] == 39


def test_pd_en_counts_a_strobe_while_parked(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_en(tmp_path, strobe_during_pd=True)
    figures = post.pd_en(str(tmp_path))
    assert figures["strobes_during_pd"] == 1
    assert figures["strobes_after_pd"] == 6


def test_pd_en_pd_low_at_start_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_cal(tmp_path)
    os.replace(tmp_path / "pd_cal.txt", tmp_path / "pd_en.txt")
    with pytest.raises(measure.MeasureError, match="pd is low"):
        post.pd_en(str(tmp_path))


def test_pd_en_pd_falling_before_en_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    synthetic_pd_en(tmp_path, pd_fall=0.5e-6)
    with pytest.raises(measure.MeasureError, match="en does not rise"):
        post.pd_en(str(tmp_path))


def test_pd_en_garbled_table_fails(tmp_path):
    (tmp_path / "pd_en.txt").write_text("time a b\n0 1 x\n")
    assert run_post("pd_en", tmp_path).returncode != 0

