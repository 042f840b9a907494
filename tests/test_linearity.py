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
CASES = os.path.join(ROOT, "tests", "cases", "iip3_sweep")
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


# PRODUCTS AT A NODE

def test_products_relative_to_the_weaker_tone_in_both_orders():
    f1, f2 = 0.99e9, 1.01e9
    time = np.arange(0, 50e-9, 5e-12)
    for strong, weak in ((0.1, 0.05), (0.05, 0.1)):
        signal = (strong * np.cos(2 * np.pi * f1 * time) + weak * np.cos(2 * np.pi * f2 * time + 0.4)
                  + 5e-4 * np.cos(2 * np.pi * (f2 - f1) * time + 0.3)
                  + 1e-4 * np.cos(2 * np.pi * (2 * f1 - f2) * time)
                  + 2e-4 * np.sin(2 * np.pi * (2 * f2 - f1) * time) + 0.8)
        found = linearity.tone_amplitudes(time, signal, f1, f2)
        assert linearity.dbc(found, "beat") == pytest.approx(-40.0, abs=0.01)
        assert linearity.dbc(found, "im3_low", "im3_high") == pytest.approx(20 * math.log10(2e-4 / 0.05), abs=0.01)
        assert linearity.dbc(found, "im3_low") == pytest.approx(-53.98, abs=0.01)


def test_garbled_products_fail():
    good = {"tone1": 0.1, "tone2": 0.05, "beat": 1e-3}
    for amplitudes, names in (({"tone1": 0.1, "beat": 1e-3}, ("beat",)),
                              (dict(good, tone2=0.0), ("beat",)),
                              (dict(good, beat=float("nan")), ("beat",)),
                              (dict(good, beat="n/a"), ("beat",)),
                              (good, ("im3_low",)),
                              (good, ())):
        with pytest.raises(measure.MeasureError):
            linearity.dbc(amplitudes, *names)


# OUTPUT INTERCEPT WITH A CURRENT INPUT

def test_transimpedance_cubic_of_known_oip3():
    # v = r i - a3 i^3 from a current of each tone's peak in dBuA; the output intercept is
    # r sqrt(4 r / (3 a3)) in amplitude, across the load
    r, a3 = 120.0, 2.0e6
    known = linearity.dbm(r * math.sqrt(4 * r / (3 * a3)))
    time = window()
    levels = [30.0, 35.0, 40.0, 45.0, 50.0, 55.0]
    points = []
    for level in levels:
        amplitude = 1e-6 * 10 ** (level / 20)
        current = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
        points.append(linearity.point(level, linearity.tone_amplitudes(time, r * current - a3 * current ** 3, F1, F2)))
    fit = linearity.fit_iip3(points)
    assert fit["oip3_dbm"] == pytest.approx(known, abs=0.1)
    assert fit["tone_from_dbm"] == pytest.approx(linearity.dbm(r * 1e-6 * 10 ** (fit["fit_from_dbm"] / 20)), abs=0.05)
    assert fit["tone_to_dbm"] > fit["tone_from_dbm"]


# RUN FOLDERS

def write_run(folder, nodes, products, spacing=10e6):
    """A run folder of the extracted core whose tones.txt holds known products at each node."""
    f1, f2 = iip3_sweep.CENTRE - spacing, iip3_sweep.CENTRE + spacing
    time = np.arange(0, 1 / (2 * spacing), 50e-12)
    frequencies = linearity.products(f1, f2)
    columns = [time]
    for node in nodes:
        columns.append(0.8 + sum(amplitude * np.cos(2 * np.pi * frequencies[name] * time + 0.1 * k)
                                 for k, (name, amplitude) in enumerate(products[node].items())))
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* {iip3_sweep.EXTRACTED}\n")
    np.savetxt(folder / "tones.txt", np.column_stack(columns), header=" ".join(["time", *nodes]), comments="")


def test_front_run_of_known_products(tmp_path):
    products = {
        "x": {"tone1": 0.01, "tone2": 0.02, "im3_low": 1e-5, "beat": 1e-3},
        "y": {"tone1": 0.1, "tone2": 0.1, "im3_high": 1e-3, "beat": 1e-2},
        "z": {"tone1": 0.03, "tone2": 0.03, "im3_low": 3e-5, "im3_high": 3e-6},
        "rfout": {"tone1": 0.1, "tone2": 0.05, "im3_low": 5e-5, "im3_high": 5e-4},
    }
    write_run(tmp_path / "spec" / "iip3" / "tt_fdelta_10meg_ptone_-40.0", iip3_sweep.FRONT_NODES, products)
    [row] = iip3_sweep.analyse_front(str(tmp_path), [-40.0], "10meg")
    assert row["tone_dbm"] == pytest.approx(linearity.dbm(0.05), abs=0.01)
    assert row["im3_dbm"] == pytest.approx(linearity.dbm(5e-4), abs=0.01)
    assert row["im3_x"] == pytest.approx(-60.0, abs=0.01)
    assert row["im3_y"] == pytest.approx(-40.0, abs=0.01)
    assert row["im3_z"] == pytest.approx(-60.0, abs=0.01)
    assert row["im3_rfout"] == pytest.approx(-40.0, abs=0.01)
    assert row["beat_x"] == pytest.approx(-20.0, abs=0.01)
    assert row["beat_y"] == pytest.approx(-20.0, abs=0.01)


def test_buffer_run_of_known_products(tmp_path):
    products = {
        "y": {"tone1": 1e-3, "tone2": 1e-3},
        "z": {"tone1": 0.1, "tone2": 0.1, "im3_low": 1e-4},
        "rfout": {"tone1": 0.2, "tone2": 0.2, "im3_high": 2e-3},
    }
    write_run(tmp_path / "spec" / "buffer_iip3" / "tt_fdelta_10meg_itone_50.0", iip3_sweep.BUFFER_NODES, products)
    [row] = iip3_sweep.analyse_buffer(str(tmp_path), [50.0], "10meg")
    assert row["y_to_z"] == pytest.approx(-40.0, abs=0.01)
    assert row["im3_z"] == pytest.approx(-60.0, abs=0.01)
    assert row["im3_rfout"] == pytest.approx(-40.0, abs=0.01)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        iip3_sweep.analyse_front(str(tmp_path), [-40.0], "1meg")


def test_garbled_run_table_fails():
    with pytest.raises(measure.MeasureError):
        iip3_sweep.analyse_front(os.path.join(CASES, "garbled"), [-40.0], "1meg")


def test_run_of_the_schematic_fails(tmp_path):
    folder = tmp_path / "spec" / "iip3" / "tt_fdelta_10meg_ptone_-40.0"
    tones = {"tone1": 0.1, "tone2": 0.1, "im3_low": 1e-4, "beat": 1e-3}
    write_run(folder, iip3_sweep.FRONT_NODES, {node: tones for node in iip3_sweep.FRONT_NODES})
    assert len(iip3_sweep.analyse_front(str(tmp_path), [-40.0], "10meg")) == 1
    (folder / "cells.spice").write_text("* The cells of bench iip3\n* sloop_core\n")
    with pytest.raises(measure.MeasureError):
        iip3_sweep.analyse_front(str(tmp_path), [-40.0], "10meg")
