#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of crossings/crossings.toml, outside CI."""
import argparse
import hashlib
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CROSSINGS = ["ss_cold_rc_low", "ff_hot_low_supply", "ff_hot_rc_high", "ss_cold_high_supply"]
SOURCES = ["cells", "benches", "rtl", "signoff", "crossings/crossings.toml"]
BENCHES = [
    "bias_op", "dac_codes", "source_out", "source_on", "comparator_res", "outsw_timing",
    "lshift_timing", "rail25_dc", "vstim_ok", "startup", "outz",
    "memory", "loops", "trim", "channel_750",
]


def tree():
    """Commit and a digest of the circuit files at the time of a run."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], capture_output=True, text=True, cwd=ROOT)
    digest = hashlib.sha1()
    for path in sorted(path for folder in SOURCES for path in (ROOT / folder).rglob("*") if path.is_file()):
        if "__pycache__" not in path.parts:
            digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return {"commit": done.stdout.strip() or "unknown", "digest": digest.hexdigest()[:10],
            "modified": [line[3:] for line in status.stdout.splitlines()]}


def run_one(signoff, bench, crossing, out, samples=0):
    folder = out / bench / crossing
    folder.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", CONFIG, bench, "--corner", crossing, "--samples", str(samples),
               "--schematic", "-j", "1" if samples == 0 else "3", "--out", str(folder.relative_to(ROOT))]
    print(f"== {bench} at {crossing}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    seconds = time.monotonic() - start

    # signoff sim empties its folder first, so the console copy is written after the run
    (folder / "console.log").write_text(done.stdout + done.stderr)
    record = {"bench": bench, "crossing": crossing, "samples": samples, "command": " ".join(command),
              "exit": done.returncode, "seconds": round(seconds, 1), "tree": tree(),
              "table": (folder / "spec" / "table.md").exists()}
    (folder / "crossing.json").write_text(json.dumps(record, indent=1) + "\n")
    print(done.stdout + done.stderr, end="", flush=True)
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="*", default=[], help="benches to run (default: all, in order)")
    parser.add_argument("--crossings", nargs="*", default=[], help="crossings to run (default: all)")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples of the rows that have them")
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()

    benches = args.benches or BENCHES
    crossings = args.crossings or CROSSINGS
    if unknown := [name for name in benches if name not in BENCHES] + [name for name in crossings if name not in CROSSINGS]:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")
    out = ROOT / args.out
    signoff = os.environ.get("SIGNOFF", "signoff")

    # A run that leaves no table of its rows never counts as a result
    broken = []
    for bench in benches:
        for crossing in crossings:
            if not run_one(signoff, bench, crossing, out, args.samples)["table"]:
                broken.append(f"{bench} at {crossing}")
    for name in broken:
        print(f"== no table of rows: {name}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
