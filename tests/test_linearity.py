import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import iip3_sweep  # noqa: E402
import linearity  # noqa: E402
import measure  # noqa: E402

F1, F2 = 0.999e9, 1.001e9
LEVELS = [-50.0, -47.5, -45.0, -42.5, -40.0, -37.5, -35.0, -32.5, -30.0]


def window():
    return np.arange(0, 500e-9, 5e-12)


def two_tones(power_dbm, time):
    """Voltage at a matched input: half the open-circuit amplitude of the source."""
    amplitude = linearity.source_volts(power_dbm) / 2
    return amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))


def sweep(stage, levels=LEVELS):
    time = window()
    return [linearity.point(level, linearity.tone_amplitudes(time, stage(two_tones(level, time)), F1, F2))
            for level in levels]


# TONE FIT

def test_amplitudes_of_known_tones():
    time = window()
    signal = (0.3 * np.cos(2 * np.pi * F1 * time) + 0.2 * np.sin(2 * np.pi * F2 * time + 1)
              + 1e-3 * np.cos(2 * np.pi * (2 * F1 - F2) * time) + 0.7)
    found = linearity.tone_amplitudes(time, signal, F1, F2)
    assert found["tone1"] == pytest.approx(0.3, rel=1e-6)
    assert found["tone2"] == pytest.approx(0.2, rel=1e-6)
    assert found["im3_low"] == pytest.approx(1e-3, rel=1e-4)
    assert found["im3_high"] < 1e-9


def test_point_takes_weaker_tone_and_stronger_product_in_both_orders():
    a = {"tone1": 0.2, "tone2": 0.1, "im3_low": 1e-3, "im3_high": 2e-3}
    b = {"tone1": 0.1, "tone2": 0.2, "im3_low": 2e-3, "im3_high": 1e-3}
    for amplitudes in (a, b):
        p = linearity.point(-30, amplitudes)
        assert p["tone_dbm"] == pytest.approx(linearity.dbm(0.1))
        assert p["im3_dbm"] == pytest.approx(linearity.dbm(2e-3))


def test_short_window_fails():
    time = np.arange(0, 200e-9, 5e-12)
    with pytest.raises(measure.MeasureError):
        linearity.tone_amplitudes(time, np.cos(2 * np.pi * F1 * time), F1, F2)


def test_garbled_window_fails():
    time = window()
    signal = np.cos(2 * np.pi * F1 * time)
    signal[100] = np.nan
    with pytest.raises(measure.MeasureError):
        linearity.tone_amplitudes(time, signal, F1, F2)


# IIP3 FIT

def test_pure_cubic_of_known_iip3():
    # y = a1 x - a3 x^3 has its input intercept at an amplitude of sqrt(4 a1 / (3 a3)) per tone
    a1, a3 = 4.0, 40.0
    intercept = math.sqrt(4 * a1 / (3 * a3))
    known = linearity.dbm(intercept)            # available power when the matched input has that amplitude
    fit = linearity.fit_iip3(sweep(lambda x: a1 * x - a3 * x ** 3))
    assert fit["iip3_dbm"] == pytest.approx(known, abs=0.1)
    assert fit["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.05)


def test_expansive_cubic_gives_the_same_intercept():
    a1, a3 = 4.0, 40.0
    plain = linearity.fit_iip3(sweep(lambda x: a1 * x - a3 * x ** 3))
    expansive = linearity.fit_iip3(sweep(lambda x: a1 * x + a3 * x ** 3))
    assert expansive["iip3_dbm"] == pytest.approx(plain["iip3_dbm"], abs=0.1)


def test_linear_stage_of_known_gain():
    # A voltage gain of 4 from a matched input into the same load is a transducer gain of
    # 20 log 4 = 12.04 dB, and it has no IM3, so no intercept can be fitted.
    points = sweep(lambda x: 4.0 * x)
    for p in points:
        assert p["tone_dbm"] - p["input_dbm"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    with pytest.raises(measure.MeasureError):
        linearity.fit_iip3(points)


def test_fit_uses_only_the_range_where_slopes_hold():
    # A fifth-order term steepens IM3 above about -40 dBm, where a fit would pull the
    # intercept low
    a1, a3, a5 = 4.0, 40.0, 2.0e5
    known = linearity.dbm(math.sqrt(4 * a1 / (3 * a3)))
    mixed = linearity.fit_iip3(sweep(lambda x: a1 * x - a3 * x ** 3 - a5 * x ** 5))
    assert mixed["fit_to_dbm"] <= -40.0
    assert mixed["iip3_dbm"] == pytest.approx(known, abs=0.5)


def test_order_of_points_does_not_matter():
    points = sweep(lambda x: 4.0 * x - 40.0 * x ** 3)
    assert linearity.fit_iip3(points[::-1])["iip3_dbm"] == pytest.approx(
        linearity.fit_iip3(points)["iip3_dbm"])


def test_missing_sweep_fails():
    with pytest.raises(measure.MeasureError):
        linearity.fit_iip3([])


def test_garbled_sweep_fails():
    points = sweep(lambda x: 4.0 * x - 40.0 * x ** 3)
    points[3] = {"input_dbm": -42.5, "tone_dbm": "n/a", "im3_dbm": -90}
    with pytest.raises(measure.MeasureError):
        linearity.fit_iip3(points)
    points[3] = {"input_dbm": -42.5, "im3_dbm": -90}
    with pytest.raises(measure.MeasureError):
        linearity.fit_iip3(points)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        iip3_sweep.analyse(str(tmp_path), [-40.0])


def test_garbled_run_table_fails(tmp_path):
    folder = tmp_path / "spec" / "iip3" / "tt_ptone_-40.0"
    folder.mkdir(parents=True)
    (folder / "tones.txt").write_text("time a b c d e\n0 1 2 3 4 5\n1e-12 1 2 x 4 5\n2e-12 1 2 3 4 5\n")
    with pytest.raises(measure.MeasureError):
        iip3_sweep.analyse(str(tmp_path), [-40.0])
