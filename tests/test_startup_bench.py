import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_startup(folder, **names):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_HEADER", None)
    env.pop("SIGNOFF_NETLIST", None)
    env.update({f"SIGNOFF_{name.upper()}": str(path) for name, path in names.items()})
    return subprocess.run([sys.executable, os.path.join("benches", "startup.py")], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def test_failed_simulation_fails_the_bench(tmp_path):
    (tmp_path / "cells.spice").write_text("* no cells\n")
    result = run_startup(tmp_path, header=tmp_path / "missing.spice", netlist=tmp_path / "cells.spice")
    assert result.returncode == 1
    for case in ("ramp", "held", "stuck"):
        assert f"startup_{case}.sp: ngspice failed" in result.stderr
    assert "settle_ns" not in result.stdout


def test_bench_outside_signoff_fails(tmp_path):
    result = run_startup(tmp_path)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr
