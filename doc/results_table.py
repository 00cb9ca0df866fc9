#!/usr/bin/env python3
"""Write the results table of the README from a sign-off report.

usage: python3 doc/results_table.py [build/signoff/channel/report.json]
"""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


COUNTS = {3: "three", 4: "four", 5: "five"}
VIEWS = {"model": "model", "model_noise": "model", "logic": "RTL", "sequencer": "RTL", "flow": "routed"}


def rows():
    found = []
    for path in ("signoff/channel.limits.toml", "signoff/channel.toml"):
        data = tomllib.loads((ROOT / path).read_text())
        for row in data.get("spec", []):
            row["own"] = path.endswith("channel.toml")
            found.append(row)
    return found


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    return f"<= {row['max']:g}{unit}"


def pending_keys():
    keys = []
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip():
            keys.append(line.split()[0])
    return keys


def view(report_path, bench):
    """Schematic, or the drawn core extracted where the bench's runs held memcell."""
    if bench in VIEWS:
        return VIEWS[bench]
    folder = report_path.parent / "spec" / bench
    runs = list(folder.glob("*/cells.spice"))
    if not runs:
        return "not run"
    extracted = (report_path.parent / "netlists" / "memcell.spice").exists()
    if extracted and any(".subckt memcell " in path.read_text() for path in runs):
        return "memcell extracted, rest schematic"
    return "schematic"


def is_pending(name, keys):
    return any(re.fullmatch(key.replace("*", ".*"), f"channel:spec:{name}") for key in keys)


def main():
    report_path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/channel/report.json"
    report = json.loads(report_path.read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    # stretch rows are judged in notes only: "stretch row NAME, STATUS: FIGURE; ..."
    stretch_notes = {}
    for note in report["checks"]["spec"]["notes"]:
        found = re.match(r"stretch row (\w+), [^:]*: (.*)$", note)
        if found:
            stretch_notes[found.group(1)] = found.group(2)
    keys = pending_keys()
    lines = ["| Row | Figure | Corners | View | Limit | Worst figure (where) | Status |",
             "|---|---|---|---|---|---|---|"]
    for own in (False, True):
        for row in (r for r in rows() if r["own"] == own):
            name = row["name"]
            corners = ", ".join(row.get("corners", ["tt", "ss_cold", "ff_hot"]))
            if "samples" in row:
                corners = f"tt, {row['samples']} mismatch samples"
            if "at" in row:
                corners += ", " + ", ".join(f"{k} {v}" for k, v in row["at"].items())
            item = items.get(name)
            text = item["text"] if item else "not run"
            if row.get("stretch"):
                text = stretch_notes.get(name, "not run")
            where = view(report_path, row["figure"].split(".")[0])
            worst = "not measured" if "gave no value" in text or "no [[bench]]" in text else text.split(";")[0]
            worst = re.sub(r" \((at least|at most)[^)]*\)", "", worst)
            if row.get("stretch"):
                status = "stretch, not judged"
            elif item and item["status"] == "pass":
                status = "met"
            elif item and item.get("may_stand"):
                attempts = len(row.get("out_of_reach", []))
                status = f"out of reach, {COUNTS.get(attempts, attempts)} attempts recorded"
            elif is_pending(name, keys):
                status = "pending"
            elif not item:
                status = "not run"
            else:
                status = "missed"
            label = f"{name} (own)" if own else name
            lines.append(f"| {label} | {row['figure']} | {corners} | {where} | {limit(row)} | {worst} | {status} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
