#!/usr/bin/env python3
"""Wall time of every bench run of a sign-off run, from the times of the files in its folders."""
import argparse
import sys
from pathlib import Path


def run_times(folder):
    """Seconds from the first file written to the last, for each run folder below folder."""
    times = {}
    for run in sorted(path for path in Path(folder).glob("**/") if path != Path(folder)):
        files = [path for path in run.iterdir() if path.is_file()]
        if not files or any(path.is_dir() for path in run.iterdir()):
            continue
        stamps = [path.stat().st_mtime for path in files]
        times[str(run.relative_to(folder))] = max(stamps) - min(stamps)
    return times


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/channel")
    args = parser.parse_args()
    spec = Path(args.run) / "spec"
    if not spec.is_dir():
        sys.exit(f"{spec} is missing: no bench ran")
    times = run_times(spec)
    if not times:
        sys.exit(f"{spec} holds no run folder")
    benches = {}
    for name, seconds in times.items():
        benches.setdefault(name.split("/")[0], []).append(seconds)
    print(f"{'bench':<28} {'runs':>5} {'longest s':>10} {'total s':>9}")
    for bench, seconds in sorted(benches.items(), key=lambda item: -max(item[1])):
        print(f"{bench:<28} {len(seconds):>5} {max(seconds):>10.0f} {sum(seconds):>9.0f}")


if __name__ == "__main__":
    main()
