"""The channel's input bridge hands the logic ones and zeros only."""
import re
import subprocess
from pathlib import Path

CHANNEL = Path(__file__).resolve().parent.parent / "cells" / "channel.sp"


def bridge_model():
    models = [line for line in CHANNEL.read_text().splitlines() if line.startswith(".model to_logic ")]
    assert len(models) == 1, f"{CHANNEL} must define to_logic once"
    return models[0]


def test_slow_edges_reach_the_logic_as_ones_and_zeros(tmp_path):
    # 1 us ramps sampled every 1 ns put about a hundred samples near half VDD
    deck = f"""* input bridge on slow edges
.param vdd=1.8
{bridge_model()}
Vin in 0 pwl(0 0 1u {{vdd}} 2u {{vdd}} 3u 0)
Ain [in] [d] to_logic
.tran 1n 3u
.control
set num_threads=1
run
eprint d
.endc
.end
"""
    (tmp_path / "bridge.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "bridge.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    events = re.findall(r"^\s*(\d\.\d+e[-+]\d+)\s+(\w+)\s*$", run.stdout, re.MULTILINE)
    assert [state for _, state in events] == ["0s", "1s", "0s"]
    times = [float(time) for time, _ in events]
    # half VDD is crossed at 0.5 and 2.5 us, and the bridge adds its 1 ns
    assert abs(times[1] - 0.501e-6) < 2e-9
    assert abs(times[2] - 2.501e-6) < 2e-9
