"""The post scripts of the loops and startup benches on written files."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import loops_post, measure

ROOT = Path(__file__).resolve().parent.parent


def write_loop(path, pole=1e6, gain=1e6):
    frequency = np.logspace(2, 9, 701)
    s = 2j * np.pi * frequency
    loop = 2 * np.pi * gain / (s * (1 + s / (2 * np.pi * pole)))
    np.savetxt(path, np.column_stack([frequency, loop.real, loop.imag]))


def run_post(script, folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_loops_post_worst_per_group(tmp_path):
    for names in loops_post.LOOPS.values():
        for name in names:
            write_loop(tmp_path / f"loop_{name}.txt")
    write_loop(tmp_path / "loop_fine_2.txt", pole=0.5e6)
    run = run_post("loops_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert float(figures["bias_pm_deg"]) == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)
    assert float(figures["fine_pm_deg"]) < float(figures["bias_pm_deg"]) - 5


def test_loops_post_missing_or_garbled_file_fails(tmp_path):
    for names in loops_post.LOOPS.values():
        for name in names:
            write_loop(tmp_path / f"loop_{name}.txt")
    (tmp_path / "loop_buffer_50.txt").unlink()
    assert run_post("loops_post.py", tmp_path).returncode != 0
    (tmp_path / "loop_buffer_50.txt").write_text("1 2\n3 4\n")
    assert run_post("loops_post.py", tmp_path).returncode != 0


def test_startup_post_known_settling(tmp_path):
    t = np.linspace(0, 110e-6, 11001)
    current = np.where(t < 10e-6, 0, 10e-6 * (1 - np.exp(-(t - 10e-6) / 5e-6)))
    np.savetxt(tmp_path / "startup.txt", np.column_stack([t, -current]))
    run = run_post("startup_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["settle_us"]) == pytest.approx(5 * math.log(100), rel=0.01)
    assert float(figures["settle_01_us"]) == pytest.approx(5 * math.log(1000), rel=0.01)


def test_startup_post_missing_file_fails(tmp_path):
    assert run_post("startup_post.py", tmp_path).returncode != 0
    (tmp_path / "startup.txt").write_text("0 1 2\n")
    assert run_post("startup_post.py", tmp_path).returncode != 0
    with pytest.raises(measure.MeasureError):
        loops_post.read_loop(tmp_path / "absent.txt")
