#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

from icarus import ROOT, compile_and_run

SOURCES = ["rtl/sloop_sar.sv", "rtl/tb/sar_front_model.sv", "rtl/tb/sar_tb.sv"]

SUMMARY = re.compile(r"^SUMMARY checks=(\d+) failures=(\d+)$")


class BenchError(Exception):
    pass


def parse_log(text):
    summaries = []
    fail_lines = 0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("FAIL"):
            fail_lines += 1
        match = SUMMARY.match(line)
        if match:
            summaries.append((int(match.group(1)), int(match.group(2))))
        elif line.startswith("SUMMARY"):
            raise BenchError(f"garbled summary: {line}")

    if len(summaries) != 1:
        raise BenchError(f"expected one summary line, found {len(summaries)}")
    checks, failures = summaries[0]
    if checks == 0:
        raise BenchError("the testbench made no checks")
    if failures > checks:
        raise BenchError(f"{failures} failures out of {checks} checks")
    if failures != fail_lines:
        raise BenchError(f"summary counts {failures} failures, log has {fail_lines}")
    return checks, failures


def run(work):
    return parse_log(compile_and_run(SOURCES, work, "sar_tb", BenchError))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_tb"))
    try:
        checks, failures = run(work)
    except (BenchError, OSError) as error:
        print(f"sar_tb: {error}", file=sys.stderr)
        return 1

    for line in (work / "sar_tb.log").read_text().splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"sar_tb: {checks} checks")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
