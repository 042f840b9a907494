import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import run_times  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "run_times")
START = 1.8e9

# Start and end of each run in seconds after START. Git keeps no file times, so the test sets them.
TIMES = {
    "sloop_front/spec/startup/tt/command.log": (100.0, 412.0),
    "sloop_front/spec/sp/tt_temp_27.0_vdd_1.8/run.log": (5.0, 14.0),
    "sloop_front/spec/sp/tt_temp_27.0_vdd_1.8/post.log": (14.0, 15.5),
    "sloop_core/cells/sloop_core/extract.log": (0.0, 36.0),
}


@pytest.fixture
def case(tmp_path):
    copy = tmp_path / "signoff"
    shutil.copytree(CASE, copy)
    for log, (start, end) in TIMES.items():
        os.utime(copy / (log + ".cmd"), (START + start, START + start))
        os.utime(copy / log, (START + end, START + end))
    return copy


def folders(case):
    return [str(case / "sloop_front"), str(case / "sloop_core")]


def test_slowest_runs_in_order(case):
    runs = run_times.slowest(folders(case), 3)
    assert [(round(seconds, 3), log, tool) for seconds, log, tool in runs] == [
        (312.0, "sloop_front/spec/startup/tt/command.log", "python3 benches/startup.py"),
        (36.0, "sloop_core/cells/sloop_core/extract.log", "magic"),
        (9.0, "sloop_front/spec/sp/tt_temp_27.0_vdd_1.8/run.log", "ngspice"),
    ]


def test_order_of_folders_does_not_matter(case):
    assert run_times.slowest(folders(case)[::-1], 5) == run_times.slowest(folders(case), 5)
    assert len(run_times.slowest(folders(case), 5)) == 4


def test_printed_table(case, capsys):
    assert run_times.main(folders(case) + ["--count", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:3] == ["312", "s", "sloop_front/spec/startup/tt/command.log"]
    assert lines[2].split()[:3] == ["36", "s", "sloop_core/cells/sloop_core/extract.log"]
    assert len(lines) == 3


def test_missing_log_fails(case):
    os.remove(case / "sloop_core/cells/sloop_core/extract.log")
    with pytest.raises(run_times.RunTimeError, match="missing"):
        run_times.slowest(folders(case), 5)
    assert run_times.main(folders(case)) == 1


def test_missing_or_empty_folder_fails(case, tmp_path):
    with pytest.raises(run_times.RunTimeError, match="no such folder"):
        run_times.slowest([str(case / "crossings")], 5)
    (tmp_path / "empty").mkdir()
    with pytest.raises(run_times.RunTimeError, match="no run logs"):
        run_times.slowest([str(tmp_path / "empty")], 5)


@pytest.mark.parametrize("text", ["", "ngspice -b run.sp\n", "cd /work && \n", "cd 'open && x\n",
                                  "cd /a && ngspice\ncd /b && ngspice\n"])
def test_garbled_command_line_fails(case, text):
    (case / "sloop_front/spec/startup/tt/command.log.cmd").write_text(text)
    with pytest.raises(run_times.RunTimeError):
        run_times.slowest(folders(case), 5)


def test_log_older_than_its_command_fails(case):
    log = case / "sloop_front/spec/sp/tt_temp_27.0_vdd_1.8/run.log"
    os.utime(log, (START, START))
    with pytest.raises(run_times.RunTimeError, match="older"):
        run_times.slowest(folders(case), 5)
