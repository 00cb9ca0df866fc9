#!/usr/bin/env python3
"""Search and reset testbenches in Icarus: failed checks and unknown outputs after reset."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TESTBENCHES = (("tb_search", "failures"), ("tb_reset", "reset_unknowns"))


class BenchError(Exception):
    pass


def read_count(text, name):
    """The one count printed as "name = N", checked against the FAIL lines beside it."""
    lines = [line for line in text.splitlines() if line.startswith(name)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} '{name}' lines, expected one")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled result line: {lines[0]!r}")
    count = int(found.group(1))
    fails = sum(line.startswith("FAIL") for line in text.splitlines())
    if (count == 0) != (fails == 0):
        raise BenchError(f"{name} = {count} beside {fails} FAIL lines")
    return count


def run(work, testbench, name):
    binary = work / testbench
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "rtl/stim_ctrl.sv"),
                            str(ROOT / f"tests/rtl/{testbench}.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{testbench} did not compile:\n{build.stderr}")
    if build.stderr:
        print(build.stderr, file=sys.stderr, end="")

    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (work / f"{testbench}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{testbench} stopped with status {sim.returncode}:\n{sim.stdout[-2000:]}{sim.stderr}")
    for line in sim.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{testbench}: {line}", file=sys.stderr)
    return read_count(sim.stdout, name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    broken = False
    for testbench, name in TESTBENCHES:
        try:
            print(f"{name} = {run(work, testbench, name)}")
        except (BenchError, OSError) as error:
            print(f"{testbench}: {error}", file=sys.stderr)
            broken = True
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
