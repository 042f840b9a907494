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


# HARMONICS
def test_harmonics_of_a_known_signal():
    omega = 2 * np.pi * FREQ
    signal = (0.3 + 2 * np.cos(omega * TIME) - 0.5 * np.sin(2 * omega * TIME)
              + 0.1 * np.cos(3 * omega * TIME + 1))
    phasors = fit.harmonics(TIME, signal, FREQ, 3, 10e-9)
    start = 10e-9 * omega
    assert phasors[0] == pytest.approx(2 * np.exp(1j * start), abs=1e-9)
    assert phasors[1] == pytest.approx(0.5j * np.exp(2j * start), abs=1e-9)
    assert phasors[2] == pytest.approx(0.1 * np.exp(1j * (1 + 3 * start)), abs=1e-9)


def test_harmonics_refuse_a_short_window():
    with pytest.raises(fit.ModelError):
        fit.harmonics(TIME, np.cos(2 * np.pi * FREQ * TIME), FREQ, 5, 40e-9)


def test_harmonics_refuse_time_going_back():
    time = TIME.copy()
    time[100] = time[99]
    with pytest.raises(fit.ModelError):
        fit.harmonics(time, np.cos(2 * np.pi * FREQ * time), FREQ, 5, 10e-9)


# DISTORTION
# A memoryless cascade: stage a drives node w through R, stage b drives the load through RL, and
# w's linear part is GAIN_A R per volt of source. The same network holds at every frequency.
GAIN_A, R, RL, GAIN_B = 0.02, 300.0, 50.0, 0.01
F1, F2 = 1e9 - 1e6, 1e9 + 1e6


def cascade(n2=0.0, k3=0.0, load_n2=0.0, load_p2=0.0, blocked=False):
    """Stages a and b, and the networks at the tone, the difference and the second harmonic.

    b's PMOS gate wp follows w at the tone and its second harmonic. With blocked, wp does not
    follow at the difference frequency, as behind a gate high-pass."""
    def network(freq, follows):
        source = {"g": 1.0, "w": GAIN_A * R, "wp": GAIN_A * R, model.LOAD: GAIN_B * GAIN_A * R * RL}
        injection = {"w": {"g": 0.0, "w": R, "wp": R if follows else 0.0, model.LOAD: GAIN_B * R * RL},
                     model.LOAD: {"g": 0.0, "w": 0.0, "wp": 0.0, model.LOAD: RL}}
        return model.Network(freq, source, injection)
    stages = [model.Stage("a", drain="w", gate="g", pmos_gate="g", n2=n2, k3=k3),
              model.Stage("b", drain=model.LOAD, gate="w", pmos_gate="wp", n2=load_n2, p2=load_p2)]
    return stages, network(1e9, True), network(F2 - F1, not blocked), network(2e9, True)


def two_tone_load(amplitude, n2=0.0, k3=0.0, load_n2=0.0, load_p2=0.0, blocked=False):
    """The cascade's load voltage in time, over one period of the beat."""
    time = np.arange(0, 500e-9, 5e-12)
    u = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    square = u ** 2
    w = R * (GAIN_A * u + n2 * square + k3 * u ** 3)
    wp = w
    if blocked:
        wp = w - R * n2 * amplitude ** 2 * (1 + np.cos(2 * np.pi * (F2 - F1) * time))
    return time, RL * (GAIN_B * w + load_n2 * w ** 2 + load_p2 * wp ** 2)


@pytest.mark.parametrize("k3", [-3.2, 3.2])
def test_pure_cubic_of_known_iip3(k3):
    """The cascade's gain is 3 and a's current reaches the load through 150 Ohm, so the intercept
    is 4/3 x 3 / (150 x 3.2) V^2 of source EMF."""
    stages, tone, difference, second = cascade(k3=k3)
    expected = 10 * math.log10(4 / 3 * 3 / (150 * 3.2) / (8 * 50) / 1e-3)
    assert expected == pytest.approx(-16.81, abs=0.01)
    assert model.two_tone_iip3_dbm(stages, tone, difference, second) == pytest.approx(expected, abs=1e-9)

    amplitude = 1e-3
    time, load = two_tone_load(amplitude, k3=k3)
    measured = fit.two_tone_products(time, load, F1, F2, 0.0)
    assert 20 * math.log10(measured["lower"] / measured["tone1"]) == pytest.approx(
        2 * (fit.available_dbm(amplitude) - expected), abs=0.01)


@pytest.mark.parametrize("blocked", [False, True])
def test_second_order_returns_match_the_time_domain(blocked):
    """b mixes the tones with a's second-order products at w. The difference product is known,
    and behind a blocked PMOS gate only b's NMOS sees it."""
    n2, load_n2, load_p2 = 0.3, 2.0, -1.5
    stages, tone, difference, second = cascade(n2=n2, load_n2=load_n2, load_p2=load_p2, blocked=blocked)
    amplitude = 1e-3
    time, load = two_tone_load(amplitude, n2=n2, load_n2=load_n2, load_p2=load_p2, blocked=blocked)
    measured = fit.two_tone_products(time, load, F1, F2, 0.0)

    tone_at_w = GAIN_A * R * amplitude
    beat = RL * (GAIN_B * R * n2 * amplitude ** 2 + (load_n2 + load_p2) * tone_at_w ** 2)
    assert measured["difference"] == pytest.approx(beat, rel=5e-3)

    terms = model.intermod_terms(stages, tone, difference, second)
    lower = sum(terms.values()) * amplitude ** 3
    assert abs(lower) == pytest.approx(measured["lower"], rel=2e-3)
    pmos_share = 0.25 if blocked else 0.75       # the PMOS half loses the beat's -1/2 A^3
    expected = RL * GAIN_A * n2 * R ** 2 * 2 * (0.75 * load_n2 + pmos_share * load_p2) * amplitude ** 3
    assert abs(lower) == pytest.approx(abs(expected), rel=1e-9)


def test_difference_and_second_returns_cancel_when_opposed():
    """A return of -1/2 at the difference and +1 at the second harmonic cancels exactly, which
    a lost factor of 2 in either path would not."""
    stages, tone, difference, second = cascade(n2=0.3)
    difference.injection["w"]["g"] = -0.5
    second.injection["w"]["g"] = 1.0
    terms = model.intermod_terms(stages, tone, difference, second)
    assert abs(terms[("difference", "w")] + terms[("second", "w")]) < 1e-12 * abs(terms[("second", "w")])


def test_lower_and_upper_products_take_the_difference_in_opposite_phase():
    stages, tone, difference, second = cascade(n2=0.3)
    difference.injection["w"]["g"] = 1j
    lower = model.intermod_terms(stages, tone, difference, second)[("difference", "w")]
    upper = model.intermod_terms(stages, tone, difference, second, upper=True)[("difference", "w")]
    assert lower == pytest.approx(-upper)
    assert lower == pytest.approx(0.3 * -0.3j * GAIN_B * R * RL)


def test_a_linear_front_has_no_iip3():
    stages, tone, difference, second = cascade()
    with pytest.raises(fit.ModelError):
        model.two_tone_iip3_dbm(stages, tone, difference, second)


# MEASURING THE COEFFICIENTS
def test_injected_currents_and_a_singular_network():
    transfer = np.array([[50.0, 0.0], [200.0, 30.0]])
    assert fit.injected_currents(transfer, transfer @ [1e-3, -2e-3]) == pytest.approx([1e-3, -2e-3])
    with pytest.raises(fit.ModelError):
        fit.injected_currents([[1.0, 2.0], [2.0, 4.0]], [1.0, 2.0])
    with pytest.raises(fit.ModelError):
        fit.injected_currents(transfer, [1.0])


def test_level_intercept():
    amplitudes = np.array([1e-3, 2e-3, 4e-3])
    assert fit.level_intercept(amplitudes, (0.5 - 0.1j) + 3e3 * amplitudes ** 2) == pytest.approx(0.5 - 0.1j)
    assert fit.level_intercept(amplitudes[::-1], (0.5 + 3e3 * amplitudes ** 2)[::-1]) == pytest.approx(0.5)


@pytest.mark.parametrize("amplitudes, values", [
    ([1e-3, 2e-3], [1.0, 1.0]),
    ([1e-3, 1e-3, 2e-3], [1.0, 1.0, 1.0]),
    ([1e-3, 2e-3, 4e-3], [1.0, float("nan"), 1.0]),
    ([1e-3, 2e-3, 4e-3], [1.0, -1.0, 1.0]),
])
def test_level_intercept_refuses_a_garbled_sweep(amplitudes, values):
    with pytest.raises(fit.ModelError):
        fit.level_intercept(amplitudes, values)


def test_split_second_order():
    n2, p2 = -0.13 + 0.01j, 0.045
    high, low = 0.92, 0.05j
    split = fit.split_second_order(n2 + p2 * high ** 2, n2 + p2 * low ** 2, high, low)
    assert split == pytest.approx((n2, p2))
    same = fit.split_second_order(n2 + p2 * high ** 2, n2 + p2 * high ** 2, high, high)
    assert same[0] + same[1] * high ** 2 == pytest.approx(n2 + p2 * high ** 2)


# TWO TONES ON THE TRANSISTORS
def test_two_tone_products_of_a_known_stage():
    time = np.arange(0, 500e-9, 5e-12)
    amplitude, a2, a3 = 0.01, 0.4, -30.0
    u = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.7))
    products = fit.two_tone_products(time, 3 * u + a2 * u ** 2 + a3 * u ** 3 + 1e3 * time, F1, F2, 0.0)
    assert products["tone1"] == pytest.approx(3 * amplitude + 2.25 * a3 * amplitude ** 3, rel=1e-6)
    assert products["difference"] == pytest.approx(a2 * amplitude ** 2, rel=1e-3)
    assert products["lower"] == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-6)
    assert products["upper"] == pytest.approx(0.75 * abs(a3) * amplitude ** 3, rel=1e-6)
    with pytest.raises(fit.ModelError):
        fit.two_tone_products(time, u, F1, F2, 100e-9)


def test_two_tone_iip3_of_known_lines():
    levels = [-55.0, -50.0, -45.0]
    tone = [level + 20 for level in levels]
    product = [3 * level + 66 for level in levels]
    assert fit.two_tone_iip3(levels, tone, product) == pytest.approx(-23.0)
    assert fit.two_tone_iip3(levels[::-1], tone[::-1], product[::-1]) == pytest.approx(-23.0)


@pytest.mark.parametrize("levels, tone, product", [
    ([-55.0, -50.0], [-35.0, -30.0], [-99.0, -84.0]),
    ([-55.0, -50.0, -50.0], [-35.0, -30.0, -30.0], [-99.0, -84.0, -84.0]),
    ([-55.0, -50.0, -45.0], [-35.0, -30.0, -25.0], [-99.0, -84.0, -79.0]),
    ([-55.0, -50.0, -45.0], [-35.0, float("nan"), -25.0], [-99.0, -84.0, -69.0]),
    ([-55.0, -50.0, -45.0], [-35.0, -30.0], [-99.0, -84.0, -69.0]),
])
def test_two_tone_iip3_refuses_a_garbled_sweep(levels, tone, product):
    with pytest.raises(fit.ModelError):
        fit.two_tone_iip3(levels, tone, product)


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
