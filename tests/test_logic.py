"""Search and reset testbenches in Icarus, their result parser and the planted search fault."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.logic import BenchError, read_count

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/cases/search_half_last_trial.patch"


def run_bench(root, work, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    if path:
        env["PATH"] = f"{path}:{env['PATH']}"
    return subprocess.run([sys.executable, str(root / "benches/logic.py")], cwd=root, capture_output=True,
                          text=True, env=env)


def fake_tool(folder, name, script):
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text(f"#!/bin/sh\n{script}\n")
    tool.chmod(0o755)
    return folder


# Parser

def test_count_known_answer():
    text = "FAIL at 1.00 us: a\nsearches done\nFAIL at 2.00 us: b\nfailures = 12\n"
    assert read_count(text, "failures") == 12
    assert read_count("reset_unknowns = 0\n", "reset_unknowns") == 0
    assert read_count("FAIL: trim0\nreset_unknowns = 21\n", "reset_unknowns") == 21


@pytest.mark.parametrize("text", [
    "",
    "FAIL at 1.00 us: a\n",
    "reset_unknowns = 0\n",
])
def test_count_missing(text):
    with pytest.raises(BenchError):
        read_count(text, "failures")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = -1",
    "failures = 2.0",
    "failures=2",
    "failures = 2 checks",
    "failures = 0x2",
])
def test_count_garbled(line):
    with pytest.raises(BenchError):
        read_count(f"FAIL at 1.00 us: a\n{line}\n", "failures")


def test_count_twice():
    with pytest.raises(BenchError):
        read_count("FAIL: a\nfailures = 1\nfailures = 1\n", "failures")


def test_count_disagrees_with_fail_lines():
    with pytest.raises(BenchError):
        read_count("FAIL at 1.00 us: a\nfailures = 0\n", "failures")
    with pytest.raises(BenchError):
        read_count("failures = 3\n", "failures")


# Bench

def test_bench_on_the_rtl(tmp_path):
    run = run_bench(ROOT, tmp_path)
    assert run.returncode == 0, run.stderr[-4000:]
    assert run.stdout.splitlines() == ["failures = 0", "reset_unknowns = 0"], run.stderr[-4000:]
    assert (tmp_path / "tb_search.log").exists() and (tmp_path / "tb_reset.log").exists()


@pytest.mark.parametrize("output", ["failures = many", "", "reset_unknowns = 0"])
def test_bench_fails_on_a_bad_result_line(tmp_path, output):
    tools = fake_tool(tmp_path / "bin", "vvp", f"echo '{output}'")
    run = run_bench(ROOT, tmp_path, tools)
    assert run.returncode != 0
    assert "failures = " not in run.stdout


def test_bench_fails_when_the_simulator_stops(tmp_path):
    tools = fake_tool(tmp_path / "bin", "vvp", "echo 'failures = 0'; exit 1")
    assert run_bench(ROOT, tmp_path, tools).returncode != 0


def test_bench_fails_on_a_compile_error(tmp_path):
    tools = fake_tool(tmp_path / "bin", "iverilog", "echo 'syntax error' >&2; exit 1")
    run = run_bench(ROOT, tmp_path, tools)
    assert run.returncode != 0
    assert "did not compile" in run.stderr


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "project"
    for part in ("rtl", "tests/rtl", "benches"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    work = tmp_path / "work"
    work.mkdir()
    run = run_bench(copy, work)
    assert run.returncode == 0, run.stderr[-4000:]
    lines = run.stdout.splitlines()
    assert lines[1] == "reset_unknowns = 0"
    assert lines[0].startswith("failures = ") and int(lines[0].split("= ")[1]) > 0
