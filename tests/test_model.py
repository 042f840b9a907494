import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import sloop_model as model  # noqa: E402

FREQ = 100e6
TIME = np.arange(0, 50e-9, 25e-12)
LEVELS_DBM = [-47.0, -44.0, -41.0, -38.0, -35.0]


def tone(amplitude, delay=0.0):
    return amplitude * np.sin(2 * np.pi * FREQ * (TIME - delay))


def levels_through(stage, delay=0.0):
    amplitudes, first, third = [], [], []
    for dbm in LEVELS_DBM:
        amplitude = fit.open_circuit_amplitude(dbm)
        source = fit.harmonics(TIME, tone(amplitude), FREQ, 1, 10e-9)
        load = fit.signed_harmonics(fit.harmonics(TIME, stage(tone(amplitude, delay)), FREQ, 5, 10e-9))
        amplitudes.append(abs(source[0]))
        first.append(load[0])
        third.append(load[2])
    return np.array(amplitudes), np.array(first), np.array(third)


# HARMONICS AND THE CUBIC
def test_linear_stage_gain():
    amplitudes, first, third = levels_through(lambda x: -4.0 * x + 0.3)
    assert np.allclose(first / amplitudes, 4.0, rtol=1e-6)
    assert np.all(np.abs(third) < 1e-9 * first)


def test_linear_stage_has_no_iip3():
    with pytest.raises(fit.ModelError):
        fit.iip3_amplitude(4.0, 0.0)


@pytest.mark.parametrize("a3", [-800.0, 800.0])
@pytest.mark.parametrize("delay", [0.0, 0.3e-9])
def test_pure_cubic_iip3(a3, delay):
    a1 = 5.0
    amplitudes, first, third = levels_through(lambda x: a1 * x + a3 * x ** 3, delay)
    fitted_a1, fitted_a3, fitted_a5 = fit.cubic_fit(amplitudes, first, third)
    assert fitted_a1 == pytest.approx(a1, rel=1e-4)
    assert fitted_a3 == pytest.approx(a3, rel=1e-3)
    expected = 10 * math.log10((4 / 3 * a1 / abs(a3)) / (8 * 50) / 1e-3)
    assert fit.available_dbm(fit.iip3_amplitude(fitted_a1, fitted_a3)) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-16.81, abs=0.01)


def test_fifth_order_does_not_move_a3():
    amplitudes, first, third = levels_through(lambda x: 5.0 * x - 800.0 * x ** 3 + 2e5 * x ** 5)
    _, a3, a5 = fit.cubic_fit(amplitudes, first, third)
    assert a3 == pytest.approx(-800.0, rel=1e-3)
    assert a5 == pytest.approx(2e5, rel=1e-2)


def test_cubic_fit_refuses_a_third_harmonic_it_cannot_follow():
    amplitudes = np.array([0.002, 0.004, 0.008, 0.016])
    third = np.array([1e-6, -3e-6, 2e-6, -9e-6])
    with pytest.raises(fit.ModelError):
        fit.cubic_fit(amplitudes, 5 * amplitudes, third)


@pytest.mark.parametrize("levels", [
    ([0.002, 0.004], [0.01, 0.02], [1e-6, 8e-6]),
    ([0.002, 0.002, 0.004], [0.01, 0.01, 0.02], [1e-6, 1e-6, 8e-6]),
    ([0.002, float("nan"), 0.004], [0.01, 0.01, 0.02], [1e-6, 1e-6, 8e-6]),
])
def test_cubic_fit_refuses_a_garbled_sweep(levels):
    with pytest.raises(fit.ModelError):
        fit.cubic_fit(*levels)


def test_harmonics_refuse_a_short_window():
    with pytest.raises(fit.ModelError):
        fit.harmonics(TIME, tone(1.0), FREQ, 5, 40e-9)


def test_harmonics_refuse_time_going_back():
    time = TIME.copy()
    time[100] = time[99]
    with pytest.raises(fit.ModelError):
        fit.harmonics(time, tone(1.0), FREQ, 5, 10e-9)


# TABLES
def test_read_table_complex_and_real(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text("frequency frequency v(a) v(a) i(b) i(b)\n"
                    "1e8 0 2 3 -1 0.5\n9e8 0 4 -1 0 0\n")
    table = fit.read_table(str(path), ["frequency", "v(a)", "i(b)"])
    assert table["v(a)"][1] == 4 - 1j
    assert table["i(b)"][0] == -1 + 0.5j


def test_read_table_missing_file(tmp_path):
    with pytest.raises(fit.ModelError):
        fit.read_table(str(tmp_path / "absent.txt"), ["frequency"])


@pytest.mark.parametrize("text", [
    "frequency v(a)\n1e8 2\n9e8\n",
    "frequency v(a)\n1e8 2\n9e8 nan\n",
    "frequency v(a)\n1e8 two\n",
    "frequency v(b)\n1e8 2\n",
    "frequency v(a)\n",
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(fit.ModelError):
        fit.read_table(str(path), ["frequency", "v(a)"])


def test_held_value():
    time = np.linspace(0, 1e-6, 1001)
    settling = 1e-3 * np.exp(-time / 50e-9)
    assert fit.held_value(time, settling, 1e-6, 100e-9, 1e-9) == pytest.approx(1e-3 * math.exp(-20))
    with pytest.raises(fit.ModelError):
        fit.held_value(time, settling, 0.3e-6, 100e-9, 1e-6)
    with pytest.raises(fit.ModelError):
        fit.held_value(time, settling, 1.1e-6, 100e-9, 1e-6)
    with pytest.raises(fit.ModelError):
        fit.held_value(time[::-1], settling, 0.5e-6, 100e-9, 1e-6)


# NOISE
NOISE_TEXT = """frequency = 9.000000e+08
inoise_spectrum = 1.0e-09
onoise.m.xd.xcore.x0.msky130_fd_pr__nfet_01v8 = 3.0e-09
onoise.m.xd.xcore.x0.msky130_fd_pr__nfet_01v8.id = 2.9e-09
onoise.m.xd.xstart.x1.msky130_fd_pr__pfet_01v8 = 1.0e-09
onoise_r.xd.xbias.xr1.rbody = 2.0e-09
onoise_r.xd.xbias.xr1.rbody_thermal = 2.0e-09
onoise_r.xd.rlo = 1.0e-09
onoise_spectrum = {total:e}
"""


def test_noise_by_block(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(NOISE_TEXT.format(total=math.sqrt(9e-18 + 1e-18 + 4e-18 + 1e-18)))
    groups = fit.noise_by_block(str(path))
    assert groups == pytest.approx({"xcore": 9e-18, "xstart": 1e-18, "xbias": 4e-18, "bench": 1e-18})


def test_noise_by_block_refuses_a_sum_that_misses_the_total(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(NOISE_TEXT.format(total=2e-9))
    with pytest.raises(fit.ModelError):
        fit.noise_by_block(str(path))


def test_noise_figure_of_a_noiseless_amplifier_and_of_one_equal_to_the_source():
    gain = 5.0
    source = 4 * model.BOLTZMANN * model.T0 * 50 * gain ** 2
    assert model.noise_figure_db(model.noise_factors({"xcore": 0.0}, gain)) == 0.0
    assert model.noise_figure_db(model.noise_factors({"xcore": source}, gain)) == pytest.approx(3.0103, abs=1e-3)


# SMALL SIGNAL
def matched_blocks(freq=0.9e9, gain=10.0, gm4=-5e-3, zb=-100.0):
    return model.Blocks(freq=freq, core_gain=gain, input_admittance=0.0,
                        feedback_gm=-1 / (50 * gain), feedback_admittance=0.0,
                        buffer_gm=gm4, buffer_transimpedance=zb)


def test_matched_cascade():
    blocks = matched_blocks()
    ys = model.source_admittance(blocks.freq)
    expected = 2 * ys / (ys + 1 / 50) * 10.0 * -5e-3 * -100.0
    assert model.s21(blocks) == pytest.approx(expected)
    assert abs(model.s21(blocks)) == pytest.approx(5.0, rel=1e-3)
    assert model.db(model.s11(blocks)) < -40


def test_input_capacitance_moves_match_and_gain_the_right_way():
    blocks = matched_blocks()
    loaded = matched_blocks()
    loaded.input_admittance = 2j * math.pi * blocks.freq * 2e-12
    assert abs(model.s21(loaded)) < abs(model.s21(blocks))
    assert abs(model.s11(loaded)) > abs(model.s11(blocks))


def test_iip3_referred_to_the_tone_frequency():
    a1, a3 = 5.0, -800.0
    quasi_static = fit.available_dbm(fit.iip3_amplitude(a1, a3))
    assert model.iip3_dbm(a1, a3, 0.5, 0.5) == pytest.approx(quasi_static)
    assert model.iip3_dbm(a1, a3, 0.5, 0.25) == pytest.approx(quasi_static + 20 * math.log10(2))


# OFFSET AGAINST TRIM CODE
def linear_trim(step=-1e-3, middle=0.0, bow=0.0):
    codes = np.arange(64)
    return model.Trim(middle + step * (codes - 32) + bow * (codes - 32) ** 2)


def test_trim_step_and_range():
    trim = linear_trim()
    assert trim.step == pytest.approx(-1e-3)
    assert trim.range == pytest.approx(31e-3)
    assert trim.largest_step_error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bow, shorter", [(2e-5, "high"), (-2e-5, "low")])
def test_trim_range_takes_the_shorter_reach_in_both_orders(bow, shorter):
    trim = linear_trim(bow=bow)
    low = abs(trim.offset(0) - trim.offset(32))
    high = abs(trim.offset(63) - trim.offset(32))
    assert low != high
    assert trim.range == pytest.approx(min(low, high))
    assert (high < low) == (shorter == "high")


def test_trim_refuses_a_short_or_garbled_sweep():
    with pytest.raises(model.ModelError):
        model.Trim(np.zeros(63))
    with pytest.raises(model.ModelError):
        model.Trim(np.full(64, np.nan))


@pytest.mark.parametrize("offset", [-25e-3, -3.2e-3, 0.0, 7.6e-3, 25e-3])
def test_sar_centres_within_one_step(offset):
    trim = linear_trim()
    code, residual = model.sar_search(trim, offset, 0.0)
    assert abs(residual) <= 1e-3 + 1e-12
    assert residual == pytest.approx(offset - 1e-3 * (code - 32))


def test_sar_beyond_its_range_stops_at_the_end_code():
    trim = linear_trim()
    assert model.sar_search(trim, 50e-3, 0.0)[0] == 63
    assert model.sar_search(trim, -50e-3, 0.0)[0] == 0


def test_comparator_offset_shifts_the_result_by_its_own_sign():
    trim = linear_trim()
    residual_plus = model.sar_search(trim, 0.5e-3, 4e-3)[1]
    residual_minus = model.sar_search(trim, 0.5e-3, -4e-3)[1]
    assert residual_plus == pytest.approx(-4e-3, abs=1e-3)
    assert residual_minus == pytest.approx(4e-3, abs=1e-3)


def test_offset_yield_counts_the_samples_within_the_limit():
    trim = linear_trim()
    percent, residuals = model.offset_yield(trim, 0.0, 5e-3, 0.0, 0.5e-3, 20e-3, 1000)
    assert percent == 100.0 and len(residuals) == 1000
    percent, _ = model.offset_yield(trim, 0.0, 30e-3, 0.0, 0.5e-3, 20e-3, 1000)
    inside = 2 * 0.5 * math.erf(51e-3 / (30e-3 * math.sqrt(2))) * 100
    assert percent == pytest.approx(inside, abs=4.0)
