import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402
import fit  # noqa: E402

FREQ = np.array([0.9e9, 1.0e9, 1.1e9])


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


# TRANSFER SWEEP, ONE TABLE A LEVEL

def write_level(path, amplitude, a1, a3):
    time = np.arange(0, 50e-9, 25e-12)
    source = amplitude * np.cos(2 * np.pi * bench.TRANSFER_FREQ * time)
    load = a1 * source + a3 * source ** 3
    with open(path, "w") as handle:
        handle.write("time v(s) v(q)\n")
        for row in zip(time, source, load):
            handle.write(" ".join(f"{number:.12e}" for number in row) + "\n")


def test_transfer_levels_known_cubic(tmp_path):
    paths = []
    for k, amplitude in enumerate([0.01, 0.02, 0.04]):
        paths.append(str(tmp_path / f"level{k}.txt"))
        write_level(paths[-1], amplitude, 3.0, -40.0)
    amplitudes, first, third = bench.transfer_levels(paths)
    assert amplitudes == pytest.approx([0.01, 0.02, 0.04], rel=1e-6)
    assert first == pytest.approx([3.0 * a - 30.0 * a ** 3 for a in amplitudes], rel=1e-6)
    assert third == pytest.approx([-10.0 * a ** 3 for a in amplitudes], rel=1e-4)


def test_transfer_levels_refuse_a_garbled_level(tmp_path):
    good = tmp_path / "good.txt"
    write_level(good, 0.01, 3.0, -40.0)
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(s) v(q)\n0 0 0\n1e-9 0 x\n")
    with pytest.raises(fit.ModelError):
        bench.transfer_levels([str(good), str(bad)])
    with pytest.raises(fit.ModelError):
        bench.transfer_levels([str(good), str(tmp_path / "none.txt")])
