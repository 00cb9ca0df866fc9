"""Sequencer testbench in Icarus: timing, CODE and EN changes, VSTIM loss, faults, reset."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_bench(tmp_path):
    binary = tmp_path / "tb_stim_ctrl"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "rtl/stim_ctrl.sv"),
                    str(ROOT / "tests/rtl/tb_stim_ctrl.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    found = re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert found, f"the bench printed no result:\n{run.stdout[-2000:]}"
    assert int(found.group(1)) == 0, run.stdout[-4000:]
