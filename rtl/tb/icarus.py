"""Compile SystemVerilog with Icarus and run it, for the SAR's own benches."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def compile_and_run(sources, work, name, error):
    """Build work/NAME.vvp from the sources, run it in work, keep its log, return its output."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{name}.vvp"
    log = work / f"{name}.log"

    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise error(f"iverilog failed:\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"vvp exited with {result.returncode}, see {log}")
    return result.stdout
