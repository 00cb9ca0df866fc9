#!/usr/bin/env python3
"""Sequencer testbench in Icarus: prints its failure count."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    binary = work / "tb_stim_ctrl"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "rtl/stim_ctrl.sv"),
                    str(ROOT / "tests/rtl/tb_stim_ctrl.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    (work / "tb_stim_ctrl.log").write_text(run.stdout)
    found = re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    if not found:
        sys.exit("the sequencer testbench printed no failure count")
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {found.group(1)}")


if __name__ == "__main__":
    main()
