import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import large_signal  # noqa: E402
import measure  # noqa: E402


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# S12

@pytest.mark.parametrize("order", [1, -1])
def test_s12_takes_largest_in_band_in_both_orders(order):
    freq = np.array([0.1e9, 0.3e9, 0.6e9, 1.0e9, 2e9])
    s12 = np.array([0.1, 2e-4, 5e-4, 1e-4, 0.1])
    s12[1:4] = s12[1:4][::order]
    assert measure.s12_max_db(freq, s12) == pytest.approx(20 * math.log10(5e-4))


def test_post_sp_prints_s12(tmp_path):
    freq = np.logspace(7, 10, 121)
    s11 = 0.1 * np.ones_like(freq)
    s21 = 10 / (1 + 1j * freq / 3e9)
    s12 = 3e-4 * (1 + 1j * freq / 1e9)
    s22 = 0.2 * np.ones_like(freq)
    columns = [freq]
    for wave in (s11, s12, s21, s22):
        wave = np.asarray(wave, dtype=complex)
        columns += [wave.real, wave.imag]
    write_table(tmp_path / "sp.txt", ["frequency"] + ["s"] * 8, np.column_stack(columns))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "sp"],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    largest = max(abs(3e-4 * (1 + 1j * f / 1e9)) for f in freq if 0.3e9 <= f <= 1.0e9)
    assert float(printed["s12_max_db"]) == pytest.approx(20 * math.log10(largest), abs=1e-3)


# HARMONICS

def test_harmonics_of_known_signal():
    freq = 0.9e9
    time = np.arange(0, 200e-9, 20e-12)
    signal = (0.7 + 0.25 * np.cos(2 * np.pi * freq * time + 0.3) + 0.02 * np.sin(2 * np.pi * 2 * freq * time)
              + 0.005 * np.cos(2 * np.pi * 3 * freq * time - 1))
    found = measure.harmonic_amplitudes(time, signal, freq, 100e-9, 200e-9)
    assert found == pytest.approx([0.25, 0.02, 0.005], rel=1e-4)


def test_harmonics_sparse_samples_fail():
    time = np.arange(0, 200e-9, 100e-12)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitudes(time, np.cos(2 * np.pi * 0.9e9 * time), 0.9e9, 0, 200e-9)


def test_harmonics_short_window_fails():
    time = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitudes(time, np.cos(2 * np.pi * 0.9e9 * time), 0.9e9, 0, 5e-9)


def test_harmonics_garbled_samples_fail():
    time = np.arange(0, 200e-9, 10e-12)
    signal = np.cos(2 * np.pi * 0.9e9 * time)
    signal[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitudes(time, signal, 0.9e9, 0, 200e-9)


# COMPRESSION

def cubic_sweep(levels, a1=10.0, a3=400.0):
    """Gain in dB of y = a1 x - a3 x^3 in 50 Ohm, from the fitted fundamental at each level."""
    freq = 0.6e9
    time = np.arange(0, 50e-9, 10e-12)
    gains = []
    for level in levels:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        x = amplitude * np.cos(2 * np.pi * freq * time)
        fundamental = measure.harmonic_amplitudes(time, a1 * x - a3 * x ** 3, freq, 0, 50e-9)[0]
        gains.append(20 * math.log10(fundamental / amplitude))
    return gains


def test_compression_of_cubic():
    a1, a3 = 10.0, 400.0
    levels = np.arange(-40.0, -5.0, 0.5)
    point, small = measure.compression_point(levels, cubic_sweep(levels, a1, a3))
    expected = 10 * math.log10(0.145 * a1 / a3 / (2 * 50) / 1e-3)
    assert point == pytest.approx(expected, abs=0.1)
    assert small == pytest.approx(20 * math.log10(a1), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_compression_interpolates_in_both_orders(order):
    levels = [-50.0, -40.0, -35.0, -30.0, -25.0, -20.0][::order]
    gains = [20.0, 20.0, 19.8, 19.5, 18.5, 17.0][::order]
    point, small = measure.compression_point(levels, gains)
    assert point == pytest.approx(-27.5)
    assert small == 20.0
    assert measure.compression_point(levels, gains, drop=2.0)[0] == pytest.approx(-25 + 5 / 3)


def test_compression_never_reached_fails():
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-50, -40, -30], [20.0, 20.0, 19.5])


def test_compression_without_small_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-30, -25, -20, -15], [20.0, 19.0, 18.0, 16.0])


def test_compression_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-50, -40, -40, -30], [20.0, 20.0, 19.0, 18.0])
    with pytest.raises(measure.MeasureError):
        measure.compression_point([-50, -40, -30], [20.0, float("nan"), 18.0])


# BLOCKER

def burst_run(shift=-0.05, tau=100e-9, end=1.2e-6):
    """rfout - rep of a burst from 100 to 300 ns: a large tone on a shifted level that decays after it."""
    freq = 0.9e9
    time = np.arange(0, end, 20e-12)
    burst = (time >= 100e-9) & (time < 300e-9)
    level = np.where(time < 100e-9, 0.0, shift)
    level = np.where(time >= 300e-9, shift * np.exp(-(time - 300e-9) / tau), level)
    tone = np.where(burst, 0.3 * np.sin(2 * np.pi * freq * (time - 100e-9)), 0.0)
    return time, 0.001 + level + tone, 1 / freq


@pytest.mark.parametrize("shift", [-0.05, 0.03])
def test_burst_move_and_recovery(shift):
    time, signal, period = burst_run(shift=shift)
    move, recovery = measure.burst_response(time, signal, 100e-9, 300e-9, period, 2e-3)
    assert move == pytest.approx(shift, rel=0.01)
    assert recovery == pytest.approx(100e-9 * math.log(abs(shift) / 2e-3), abs=2e-9)


def test_burst_that_never_returns_fails():
    time, signal, period = burst_run(tau=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.burst_response(time, signal, 100e-9, 300e-9, period, 2e-3)


def test_burst_outside_run_fails():
    time, signal, period = burst_run()
    with pytest.raises(measure.MeasureError):
        measure.burst_response(time, signal, 20e-9, 300e-9, period, 2e-3)


def test_period_average_garbled_time_fails():
    with pytest.raises(measure.MeasureError):
        measure.period_average([0, 2e-9, 1e-9, 3e-9, 4e-9], [0, 0, 0, 0, 0], 1e-9)


def test_blocker_figures_of_synthetic_run(tmp_path):
    time, offset, _ = burst_run(shift=-0.054)
    rep = np.full(time.shape, 0.775)
    fine_on = (time >= 150e-9) & (time < 320e-9)
    fine = np.where(fine_on, 1.15, 1.8)
    source = np.full(time.shape, 1.8)
    sink = np.zeros(time.shape)
    columns = [rep + offset, rep, source, fine, sink, rep, rep]
    write_table(tmp_path / "blocker.txt", ["time"] + large_signal.BLOCKER_COLUMNS, np.column_stack([time] + columns))
    move, recovery, switches = large_signal.blocker_figures(str(tmp_path))
    assert move * 1e3 == pytest.approx(-54.0, abs=0.5)
    assert recovery == pytest.approx(100e-9 * math.log(54 / 2), abs=2e-9)
    assert switches == {"source": 0, "fine": 2, "sink": 0}


def test_blocker_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        large_signal.blocker_figures(str(tmp_path))


# SUPPLY

def test_gain_of_high_pass():
    freq = np.logspace(6, 9.5, 141)
    corner = 10.6e6
    transfer = 2 * (1j * freq / corner) / (1 + 1j * freq / corner)
    expected = 20 * math.log10(2 * (3e6 / corner) / math.sqrt(1 + (3e6 / corner) ** 2))
    assert measure.gain_at_db(freq, transfer, 3e6) == pytest.approx(expected, abs=0.05)
    peak, where = measure.band_peak_db(freq, transfer, 1e6, 3e9)
    assert peak == pytest.approx(20 * math.log10(2), abs=0.01)
    assert where > 1e9
    with pytest.raises(measure.MeasureError):
        measure.gain_at_db(freq, transfer, 5e9)


@pytest.mark.parametrize("order", [1, -1])
def test_band_peak_in_both_orders(order):
    freq = np.array([1e8, 3e8, 6e8, 9e8])
    gain = np.array([1.0, 2.0, 1.5, 1.2])
    gain[1:] = gain[1:][::order]
    peak, where = measure.band_peak_db(freq, gain, 3e8, 9e8)
    assert peak == pytest.approx(20 * math.log10(2.0))
    assert where == (3e8 if order == 1 else 9e8)


def test_ripple_limit():
    assert measure.ripple_limit_v(0.0, -90.0) == pytest.approx(7.071e-6, rel=1e-3)
    assert measure.ripple_limit_v(20 * math.log10(2), -90.0) == pytest.approx(3.536e-6, rel=1e-3)
    assert measure.ripple_limit_v(-20.0, -90.0) == pytest.approx(70.71e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.ripple_limit_v(float("nan"), -90.0)


def test_supply_curve_garbled_table_fails(tmp_path):
    folder = tmp_path / "spec" / "supply" / "tt_ccpl_300p"
    folder.mkdir(parents=True)
    (folder / "supply.txt").write_text("frequency a a b b c c\n1e6 1 0 1 0 1\n2e6 1 0 1 0 1 0\n")
    with pytest.raises(measure.MeasureError):
        large_signal.supply_curve(str(tmp_path), "300p")


def test_run_folder_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        large_signal.folder_of(str(tmp_path), "p1db", ftone="0.6g", ptone="-30.0")
