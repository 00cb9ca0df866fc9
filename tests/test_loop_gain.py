"""The loop probe of the loops bench on a loop with a known gain and margin."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import measure

ROOT = Path(__file__).resolve().parent.parent


def probe_definition():
    found = re.search(r"^define tian\(.*$", (ROOT / "benches/loops.sp").read_text(), re.MULTILINE)
    assert found, "the loops bench defines no tian() probe"
    return found.group(0)


def test_probe_gives_the_known_loop(tmp_path):
    output = tmp_path / "loop.txt"
    deck = (ROOT / "tests/cases/tian_loop.sp").read_text()
    deck = deck.replace("TIAN_DEFINE", probe_definition()).replace("OUTPUT", str(output))
    (tmp_path / "tian.sp").write_text("tian probe check\n" + deck)
    subprocess.run(["ngspice", "-b", "tian.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(output)
    frequency, loop = data[:, 0], data[:, 1] + 1j * data[:, 2]

    # gm R = 100 with poles at 1/(2 pi 100k 1p) and 1/(2 pi 1k 0.2n)
    s = 2j * np.pi * frequency
    ideal = 100 / (1 + s * 100e3 * 1e-12) / (1 + s * 1e3 * 0.2e-9)
    assert np.max(np.abs(loop / ideal - 1)) < 1e-3
    margin, crossover = measure.phase_margin(frequency, loop)

    # crossover of 100 / ((1 + jf/f1) (1 + jf/f2)) by bisection, and its margin
    f1, f2 = 1 / (2 * math.pi * 1e-7), 1 / (2 * math.pi * 2e-7)
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 100 / math.hypot(1, middle / f1) / math.hypot(1, middle / f2)
        low, high = (middle, high) if gain > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / f1) + math.atan(low / f2))
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(low, rel=0.01)
