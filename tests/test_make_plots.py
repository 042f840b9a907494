import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))

import make_plots  # noqa: E402


def deck(folder, temp, vdd):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"* run\n.temp {temp}\n.param vdd={vdd}\n")


def test_not_a_run_folder(tmp_path, capsys):
    out = tmp_path / "plots"
    assert make_plots.main(["make_plots.py", str(tmp_path), "--out", str(out)]) == 1
    assert "no spec/" in capsys.readouterr().err
    assert not out.exists()


def test_missing_bench(tmp_path, capsys):
    deck(tmp_path / "spec" / "sp" / "tt", 27, 1.8)
    out = tmp_path / "plots"
    assert make_plots.main(["make_plots.py", str(tmp_path), "--out", str(out)]) == 1
    assert "spec/noise" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_table_draws_nothing(tmp_path, capsys):
    folder = tmp_path / "spec" / "sp" / "tt"
    deck(folder, 27, 1.8)
    (tmp_path / "spec" / "noise").mkdir()
    with open(folder / "sp.txt", "w") as handle:
        handle.write("frequency a b c d e f g h\n1e7 0 0 0 0 0 0 0 0\n2e7 x 0 0 0 0 0 0 0\n")
    out = tmp_path / "plots"
    assert make_plots.main(["make_plots.py", str(tmp_path), "--out", str(out)]) == 1
    assert "unparsed" in capsys.readouterr().err
    assert not out.exists()


def test_point_chosen_by_its_deck(tmp_path):
    bench = tmp_path / "sp"
    deck(bench / "ss_cold_temp_85_vdd_1.62", 85, 1.62)
    deck(bench / "ss_cold_temp_-40_vdd_1.62", -40, 1.62)
    deck(bench / "ss_cold_sample_1", -40, 1.62)
    corner = {"name": "ss_cold", "temp": -40, "vdd": 1.62}
    assert os.path.basename(make_plots.corner_run(str(bench), corner)) == "ss_cold_temp_-40_vdd_1.62"
    deck(bench / "ss_cold", -40, 1.62)
    assert os.path.basename(make_plots.corner_run(str(bench), corner)) == "ss_cold"
