#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

from icarus import ROOT, compile_and_run

SOURCES = ["rtl/sloop_sar.sv", "rtl/tb/sar_reset.sv"]
OUTPUT_BITS = 8     # trim[5:0], cmp_clk, done

SAMPLE = re.compile(r"^SAMPLE (\w+) ([01xzXZ]{6}) ([01xzXZ]) ([01xzXZ])$")
END = re.compile(r"^END samples=(\d+)$")


class ResetError(Exception):
    pass


def count_unknown(text):
    samples = []
    ends = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("SAMPLE"):
            match = SAMPLE.match(line)
            if not match:
                raise ResetError(f"garbled sample: {line}")
            samples.append("".join(match.group(2, 3, 4)).lower())
        elif line.startswith("END"):
            match = END.match(line)
            if not match:
                raise ResetError(f"garbled end line: {line}")
            ends.append(int(match.group(1)))

    if len(ends) != 1:
        raise ResetError(f"expected one end line, found {len(ends)}")
    if not samples:
        raise ResetError("no samples")
    if ends[0] != len(samples):
        raise ResetError(f"end line counts {ends[0]} samples, log has {len(samples)}")

    unknown = [False] * OUTPUT_BITS
    for bits in samples:
        for position, value in enumerate(bits):
            if value in "xz":
                unknown[position] = True
    return len(samples), sum(unknown)


def run(work):
    return count_unknown(compile_and_run(SOURCES, work, "sar_reset", ResetError))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar_reset"))
    try:
        samples, unknown = run(work)
    except (ResetError, OSError) as error:
        print(f"sar_reset: {error}", file=sys.stderr)
        return 1

    print(f"sar_reset: {samples} samples")
    print(f"x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
