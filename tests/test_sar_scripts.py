import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl" / "tb"))
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
import sar_reset  # noqa: E402
import sar_tb  # noqa: E402


# TESTBENCH LOG

def test_tb_log_counts():
    text = "\n".join([
        "FAIL t=100 ns case 3 code 000001, expected 000011",
        "FAIL t=900 ns case 4 done at edge 40, expected 39",
        "SUMMARY checks=12 failures=2",
    ])
    assert sar_tb.parse_log(text) == (12, 2)


def test_tb_log_clean():
    assert sar_tb.parse_log("some output\nSUMMARY checks=932 failures=0\n") == (932, 0)


@pytest.mark.parametrize("text", [
    "",
    "FAIL t=1 ns case 0\n",
    "SUMMARY checks=12 failures=two\n",
    "SUMMARY checks=12 failures=0\nSUMMARY checks=12 failures=0\n",
    "SUMMARY checks=0 failures=0\n",
    "SUMMARY checks=12 failures=1\n",
    "FAIL a\nFAIL b\nSUMMARY checks=12 failures=1\n",
    "SUMMARY checks=3 failures=5\n" + "FAIL x\n" * 5,
])
def test_tb_log_rejected(text):
    with pytest.raises(sar_tb.BenchError):
        sar_tb.parse_log(text)


def test_tb_passes(tmp_path):
    checks, failures = sar_tb.run(tmp_path)
    assert failures == 0
    assert checks > 1900


@pytest.mark.parametrize("fault", ["sar_early_decision", "sar_pd_resume"])
def test_tb_catches_fault(tmp_path, fault):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    result = subprocess.run([sys.executable, str(copy / "rtl" / "tb" / "sar_tb.py")],
                            capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "fault")})
    assert result.returncode == 0
    count = int(result.stdout.split("failures = ")[1].split()[0])
    assert count > 0


# RESET LOG

def test_reset_union_of_unknown_bits():
    text = "\n".join([
        "SAMPLE first 10x000 0 z",
        "SAMPLE second 1x0000 0 0",
        "SAMPLE third 10x000 0 0",
        "END samples=3",
    ])
    assert sar_reset.count_unknown(text) == (3, 3)


def test_reset_all_known():
    text = "SAMPLE a 100000 0 0\nSAMPLE b 100000 0 0\nEND samples=2\n"
    assert sar_reset.count_unknown(text) == (2, 0)


def test_reset_all_unknown():
    text = "SAMPLE a xxxxxx x x\nEND samples=1\n"
    assert sar_reset.count_unknown(text) == (1, 8)


def test_reset_passes(tmp_path):
    samples, unknown = sar_reset.run(tmp_path)
    assert unknown == 0
    assert samples == 25


@pytest.mark.parametrize("text", [
    "",
    "SAMPLE a 100000 0 0\n",
    "SAMPLE a 100000 0 0\nEND samples=2\n",
    "SAMPLE a 10000 0 0\nEND samples=1\n",
    "SAMPLE a 100000 0 q\nEND samples=1\n",
    "END samples=0\n",
    "SAMPLE a 100000 0 0\nEND samples=one\n",
])
def test_reset_log_rejected(text):
    with pytest.raises(sar_reset.ResetError):
        sar_reset.count_unknown(text)


# FLOW TIMING

def sta_log(setup, hold, late, early):
    return "\n".join([
        "OpenROAD banner",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        f"derated late {late * 2.0e-9} early {early * 4.0e-10}",
        "plain late 2e-09 early 4e-10",
    ])


def test_sta_known_answer():
    figures = run_flow.parse_sta(sta_log(58.4054, 0.1002, 1.05, 0.95))
    assert figures == {"setup_ns": 58.4054, "hold_ns": 0.1002, "derate_pct": 5.0}


def test_sta_negative_slack_keeps_its_sign():
    figures = run_flow.parse_sta(sta_log(-1.25, -0.05, 1.05, 0.95))
    assert figures["setup_ns"] == -1.25
    assert figures["hold_ns"] == -0.05


@pytest.mark.parametrize("late, early", [(1.05, 0.97), (1.03, 0.95)])
def test_sta_derate_takes_the_smaller_side(late, early):
    assert run_flow.parse_sta(sta_log(1.0, 1.0, late, early))["derate_pct"] == 3.0


def test_sta_swapped_derate_reads_negative():
    assert run_flow.parse_sta(sta_log(1.0, 1.0, 0.95, 1.05))["derate_pct"] == -5.0


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\nderated late 1 early 1\nplain late 1 early 1\n",
    "worst slack max 1.0\nworst slack min 1.0\nplain late 1 early 1\n",
    "worst slack max 1.0\nworst slack min 1.0\nderated late 1 early 1\n",
    "worst slack max abc\nworst slack min 1.0\nderated late 1 early 1\nplain late 1 early 1\n",
    "worst slack max 1.0\nworst slack min 1.0\nderated late 1 early 1\nplain late 0 early 1\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 1.0\n"
    "derated late 1 early 1\nplain late 1 early 1\n",
])
def test_sta_log_rejected(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_sta(text)


def corner(setup, hold, derate):
    return {"setup_ns": setup, "hold_ns": hold, "derate_pct": derate}


@pytest.mark.parametrize("slow, fast", [(5.0, 4.5), (4.5, 5.0)])
def test_summary_takes_the_smaller_derate(slow, fast):
    lines = run_flow.summarise(0, {"slow": corner(58.4, 0.8, slow), "fast": corner(59.4, 0.1, fast)})
    assert lines == [
        "route_violations = 0",
        "setup_slack_slow_ns = 58.4000",
        "hold_slack_slow_ns = 0.8000",
        "setup_slack_fast_ns = 59.4000",
        "hold_slack_fast_ns = 0.1000",
        "derate_pct = 4.5",
    ]


def test_summary_needs_both_corners():
    with pytest.raises(run_flow.FlowError):
        run_flow.summarise(0, {"slow": corner(1.0, 1.0, 5.0)})


# FLOW ROUTING

DRC_REPORT = """\
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 41.0, 12.5 ) - ( 41.1, 12.6 ) on Layer met2
"""


def metrics(drc, antenna):
    return ('{"detailedroute__route__drc_errors__iter:0": 52, '
            f'"detailedroute__route__drc_errors": {drc}, '
            f'"detailedroute__antenna__violating__nets": {antenna}}}')


def test_route_known_answer():
    assert run_flow.count_drc_report(DRC_REPORT) == 2
    assert run_flow.route_violations(metrics(2, 1), DRC_REPORT) == 3


def test_route_clean():
    assert run_flow.route_violations(metrics(0, 0), "") == 0


@pytest.mark.parametrize("text, report", [
    (metrics(0, 0), DRC_REPORT),
    (metrics(2, 0)[:-5], DRC_REPORT),
    ('{"detailedroute__antenna__violating__nets": 0}', ""),
    ('{"detailedroute__route__drc_errors": "none", "detailedroute__antenna__violating__nets": 0}', ""),
    ('{"detailedroute__route__drc_errors": 0}', ""),
    ('{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}', ""),
])
def test_route_rejected(text, report):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(text, report)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_report(tmp_path / "5_route_drc.rpt")
