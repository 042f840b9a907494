import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import sloop_model as model  # noqa: E402

FREQ = np.array([0.9e9, 1.0e9, 1.1e9])
CASES = os.path.join(ROOT, "tests", "cases", "model")


def write_ac(path, vectors, freq=FREQ, value=1.0):
    """An AC table as wrdata writes it, each complex vector as a real and an imaginary column."""
    names = ["frequency"] + vectors
    with open(path, "w") as handle:
        handle.write(" ".join(name for name in names for _ in range(2)) + "\n")
        for f in freq:
            row = [f, 0.0] + [value, -value] * len(vectors)
            handle.write(" ".join(f"{number:.9e}" for number in row) + "\n")


def write_circuits(folder, sweep="points"):
    for circuit, vectors in bench.AC_VECTORS.items():
        write_ac(folder / f"{circuit}_{sweep}.txt", vectors)


# AC TABLES OF THE FOUR CIRCUITS

def test_ac_tables_join_every_circuit(tmp_path):
    write_circuits(tmp_path)
    table = bench.ac_tables(str(tmp_path), "points")
    assert set(table) == {"frequency"} | {v for vectors in bench.AC_VECTORS.values() for v in vectors}
    assert table["v(pd2)"][1] == pytest.approx(1 - 1j)
    assert list(table["frequency"].real) == list(FREQ)


def test_ac_tables_refuse_other_frequencies(tmp_path):
    write_circuits(tmp_path)
    write_ac(tmp_path / "buffer_points.txt", bench.AC_VECTORS["buffer"], FREQ * 1.01)
    with pytest.raises(fit.ModelError, match="frequencies"):
        bench.ac_tables(str(tmp_path), "points")
    write_ac(tmp_path / "buffer_points.txt", bench.AC_VECTORS["buffer"], FREQ[:2])
    with pytest.raises(fit.ModelError, match="frequencies"):
        bench.ac_tables(str(tmp_path), "points")


def test_ac_tables_refuse_a_missing_circuit(tmp_path):
    write_circuits(tmp_path)
    os.remove(tmp_path / "feedback_points.txt")
    with pytest.raises(fit.ModelError):
        bench.ac_tables(str(tmp_path), "points")


# INJECTION TABLES
# A chain in -> x -> y -> z -> out: each node is the one before it times GAIN plus RESISTANCE times
# the nonlinear current of the stage that drives it, and the load is half of out. Each PMOS gate
# follows its gate node by FOLLOW at 1 GHz and its harmonics, and not at all at 1 and 2 MHz.
CHAIN = ["in", "x", "y", "z", "out"]
GAIN = {"in": 0.5, "x": 2.0, "y": 5.0, "z": 0.6, "out": 1.5}
RESISTANCE = {"in": 50.0, "x": 30.0, "y": 120.0, "z": 100.0, "out": 40.0}
PMOS_GATES = {"g1": "in", "g2": "x", "g3": "y", "g4": "y", "g5": "z"}
FOLLOW = 0.9
KNOWN = {"inv1": (-0.13, 0.045, 0.36), "inv2": (-0.065, 0.02, 0.5), "inv3": (0, 0, 0),
         "inv4": (-0.018, 0.0075, -0.0125), "inv5": (-0.07, 0.018, -0.04)}


def chain_voltages(drive, follow, currents=None):
    """Node voltages of the chain driven from the source, with the stages' own currents, each a
    function of the voltages so far, by drain."""
    voltages = {}
    previous = drive
    for node in CHAIN:
        voltages[node] = GAIN[node] * previous
        if currents and node in currents:
            voltages[node] = voltages[node] + RESISTANCE[node] * currents[node](voltages)
        previous = voltages[node]
    for pmos_gate, node in PMOS_GATES.items():
        voltages[pmos_gate] = follow * voltages[node]
    voltages[model.LOAD] = 0.5 * voltages["out"]
    return voltages


def injection_from(drain, follow):
    """Node voltages of the chain per ampere into one drain."""
    voltages = {node: 0.0 for node in CHAIN}
    voltages[drain] = RESISTANCE[drain]
    start = CHAIN.index(drain)
    for before, node in zip(CHAIN[start:], CHAIN[start + 1:]):
        voltages[node] = GAIN[node] * voltages[before]
    for pmos_gate, node in PMOS_GATES.items():
        voltages[pmos_gate] = follow * voltages[node]
    voltages[model.LOAD] = 0.5 * voltages["out"]
    return voltages


def write_injection_tables(folder, bands=None, names=None):
    """The tables of model/decks/injection.sp for the chain, each complex vector as two columns."""
    bands = bands or {"high": [1e9, 2e9, 3e9], "low": [2e6, 20e6]}
    for band, freqs in bands.items():
        for name in names or ["source"] + bench.DRAINS:
            rows = []
            for freq in freqs:
                follow = FOLLOW if freq > 100e6 else 0.0
                voltages = (chain_voltages(1.0, follow) if name == "source"
                            else injection_from(name, follow))
                values = [complex(voltages[node]) for node in bench.NODES]
                rows.append([freq] + [part for value in values for part in (value.real, value.imag)])
            header = ["frequency"] + [vector for vector in bench.NODES.values() for _ in range(2)]
            with open(folder / f"{name}_{band}.txt", "w") as handle:
                handle.write(" ".join(header) + "\n")
                for row in rows:
                    handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_injection_networks_read_the_chain(tmp_path):
    write_injection_tables(tmp_path)
    networks = bench.injection_networks(str(tmp_path))
    assert sorted(networks) == [2e6, 20e6, 1e9, 2e9, 3e9]
    assert networks[1e9].source["y"] == pytest.approx(0.5 * 2.0 * 5.0)
    assert networks[2e6].injection["x"]["z"] == pytest.approx(30.0 * 5.0 * 0.6)
    assert networks[2e6].injection["x"]["g2"] == 0
    assert networks[2e9].injection["x"]["g2"] == pytest.approx(FOLLOW * 30.0)
    with pytest.raises(fit.ModelError):
        bench.network_at(networks, 5e6)


def test_injection_networks_refuse_other_frequencies_or_a_missing_drain(tmp_path):
    write_injection_tables(tmp_path)
    write_injection_tables(tmp_path, {"low": [2e6, 21e6]}, ["y"])
    with pytest.raises(fit.ModelError, match="frequencies"):
        bench.injection_networks(str(tmp_path))
    write_injection_tables(tmp_path)
    os.remove(tmp_path / "z_high.txt")
    with pytest.raises(fit.ModelError):
        bench.injection_networks(str(tmp_path))


def test_injection_networks_refuse_a_garbled_table(tmp_path):
    write_injection_tables(tmp_path)
    shutil.copy(os.path.join(CASES, "garbled_x_high.txt"), tmp_path / "x_high.txt")
    with pytest.raises(fit.ModelError):
        bench.injection_networks(str(tmp_path))


# SINGLE TONES THROUGH THE CHAIN
def stage_current(coefficients, gate, node, follow):
    """A stage's nonlinear current, its PMOS gate following node by follow."""
    n2, p2, k3 = coefficients
    return lambda v: n2 * v[gate] ** 2 + p2 * (follow * v[node]) ** 2 + k3 * v[gate] ** 3


def write_single_tone(path, level_dbm, freq, follow, stop, step):
    """The chain's node voltages in time for one tone, as model/decks/single_tone_*.sp writes them."""
    time = np.arange(0, stop + step / 2, step)
    drive = fit.open_circuit_amplitude(level_dbm) * np.cos(2 * np.pi * freq * time)
    currents = {stage.drain: stage_current(KNOWN[stage.name], stage.gate, PMOS_GATES[stage.pmos_gate], follow)
                for stage in bench.STAGES if any(KNOWN[stage.name])}
    voltages = chain_voltages(drive, follow, currents)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(bench.NODES.values())) + "\n")
        columns = np.column_stack([time] + [voltages[node] for node in bench.NODES])
        np.savetxt(handle, columns, fmt="%.12e")


def test_stage_coefficients_of_the_chain(tmp_path):
    write_injection_tables(tmp_path)
    networks = bench.injection_networks(str(tmp_path))
    high, low = [], []
    for level in bench.SINGLE_TONE_LEVELS_DBM:
        write_single_tone(tmp_path / "high.txt", level, bench.TONE_FREQ, FOLLOW, 50e-9, 10e-12)
        write_single_tone(tmp_path / "low.txt", level, bench.LOW_TONE_FREQ, 0.0, 4e-6, 2e-9)
        high.append(bench.single_tone(str(tmp_path / "high.txt"), bench.TONE_FREQ, bench.HIGH_TONE_START))
        low.append(bench.single_tone(str(tmp_path / "low.txt"), bench.LOW_TONE_FREQ, bench.LOW_TONE_START))
    stages = {stage.name: stage for stage in bench.stage_coefficients(high, low, networks)}
    for name, (n2, p2, k3) in KNOWN.items():
        scale = max(abs(n2), 1e-3)
        assert abs(stages[name].n2 - n2) < 0.01 * scale, name
        assert abs(stages[name].p2 - p2) < 0.01 * scale, name
        assert abs(stages[name].k3 - k3) < 0.02 * max(abs(k3), 1e-2), name


def test_single_tone_refuses_a_garbled_table():
    with pytest.raises(fit.ModelError):
        bench.single_tone(os.path.join(CASES, "garbled_single_tone.txt"), bench.TONE_FREQ, 0.0)


# TWO TONES ON THE TRANSISTORS
def test_two_tone_levels_follow_the_model():
    assert bench.two_tone_levels(-22.7) == [-58, -53, -48]
    assert bench.two_tone_levels(-12.2) == [-47, -42, -37]


def test_transistor_offsets(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TWO_TONE", raising=False)
    assert bench.transistor_offsets("tt") == (bench.OFFSET,)
    assert bench.transistor_offsets("ss_cold") == ()
    monkeypatch.setenv("SIGNOFF_TWO_TONE", "1.0")
    assert bench.transistor_offsets("ss_cold") == (bench.OFFSET, bench.WIDE_OFFSET)


# OPERATING POINT
OPERATING_POINT = """in = 8.165416e-01
m.xf.xb0.x0.msky130_fd_pr__nfet_01v8#body = -1.87082e-08
xf.vbp = 5.809058e-01
xf.xcore.x = {x}
xf.xcore.y = 8.183441e-01
vdd#branch = -6.2e-03
"""


class Finished:
    returncode, stdout, stderr = 0, "", ""


def test_operating_point_keeps_the_front_inner_nodes(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text(OPERATING_POINT.format(x="8.160145e-01"))
    assert bench.operating_point(str(path)) == pytest.approx(
        {"vbp": 0.5809058, "xcore.x": 0.8160145, "xcore.y": 0.8183441})


@pytest.mark.parametrize("x", ["5.0e-02", "eight"])
def test_operating_point_refuses_the_stuck_state_or_a_garbled_value(tmp_path, x):
    path = tmp_path / "operating_point.txt"
    path.write_text(OPERATING_POINT.format(x=x))
    with pytest.raises(fit.ModelError):
        bench.operating_point(str(path))


def test_operating_point_missing_table_fails(tmp_path):
    with pytest.raises(fit.ModelError):
        bench.operating_point(str(tmp_path / "operating_point.txt"))


def test_run_deck_sets_the_nodesets_on_the_deck_front(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Finished())
    bench.run_deck("noise.sp", str(tmp_path), "header.spice", "cells.spice", nodesets={"xcore.x": 0.816})
    lines = (tmp_path / "noise.sp").read_text().splitlines()
    assert lines.index(".nodeset v(xd.xcore.x)=0.816") < lines.index(".control")
    with pytest.raises(fit.ModelError, match="front_open"):
        bench.run_deck("trim.sp", str(tmp_path), "header.spice", "cells.spice", nodesets={"xcore.x": 0.816})
