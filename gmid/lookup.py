#!/usr/bin/env python3
"""Read the gm/ID tables: current density, intrinsic gain and VGS at a chosen gm/ID."""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "gmid"


def load(device, corner, tables=TABLES):
    path = Path(tables) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make gmid")
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    header, body = rows[0], rows[1:]
    if not body:
        raise ValueError(f"{path} has no data")
    data = np.array(body, dtype=float)
    return {name: data[:, k] for k, name in enumerate(header)}


def point(device, corner, length, vds, gm_id, tables=TABLES):
    """Values at the nearest swept L and VDS, interpolated in gm/ID."""
    table = load(device, corner, tables)
    lengths = np.unique(table["l_um"])
    drains = np.unique(table["vds"])
    near_l = lengths[np.argmin(abs(lengths - length))]
    near_v = drains[np.argmin(abs(drains - vds))]
    pick = (table["l_um"] == near_l) & (table["vds"] == near_v)
    gm_ids = table["gm_id"][pick]
    # above threshold gm/ID falls with VGS; keep that monotonic branch
    peak = np.argmax(gm_ids)
    branch = slice(peak, None)
    order = np.argsort(gm_ids[branch])
    result = {"l_um": near_l, "vds": near_v, "gm_id": gm_id}
    for name in ("vgs", "id_per_um", "gm_ro", "vth", "cgg_f_per_um"):
        values = table[name][pick][branch]
        result[name] = float(np.interp(gm_id, gm_ids[branch][order], values[order]))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("corner")
    parser.add_argument("--l", type=float, required=True, help="gate length, um")
    parser.add_argument("--vds", type=float, required=True, help="drain voltage magnitude, V")
    parser.add_argument("--gmid", type=float, required=True, help="gm/ID, 1/V")
    parser.add_argument("--id", type=float, help="drain current, A: prints the width")
    args = parser.parse_args()
    try:
        values = point(args.device, args.corner, args.l, args.vds, args.gmid)
    except (FileNotFoundError, ValueError) as error:
        sys.exit(str(error))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    if args.id:
        print(f"w_um = {args.id / values['id_per_um']:.4g}")


if __name__ == "__main__":
    main()
