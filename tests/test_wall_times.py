"""Known answers for the wall times read from a sign-off run's folders."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import wall_times

SCRIPT = Path(__file__).resolve().parent.parent / "benches/wall_times.py"


def run_folder(root, name, start, end):
    folder = root / "spec" / name
    folder.mkdir(parents=True)
    for file, stamp in (("deck.sp", start), ("middle.txt", (start + end) / 2), ("run.log", end)):
        (folder / file).write_text("")
        os.utime(folder / file, (stamp, stamp))


@pytest.mark.parametrize("order", [(("memory/tt", 100.0, 160.0), ("memory/ff_hot", 100.0, 340.0)),
                                   (("memory/ff_hot", 100.0, 340.0), ("memory/tt", 100.0, 160.0))])
def test_longest_run_in_both_orders(tmp_path, order):
    for name, start, end in order:
        run_folder(tmp_path, name, start, end)
    times = wall_times.run_times(tmp_path / "spec")
    assert times == {"memory/tt": pytest.approx(60.0), "memory/ff_hot": pytest.approx(240.0)}
    printed = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True, check=True)
    assert printed.stdout.splitlines()[1].split() == ["memory", "2", "240", "300"]


def test_missing_or_empty_run_fails(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none")], capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "spec").mkdir()
    empty = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert empty.returncode != 0
