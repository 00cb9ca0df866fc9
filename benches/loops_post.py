#!/usr/bin/env python3
"""Phase margins of the loops bench from the loop gains that its deck wrote."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402

LOOPS = {
    "bias": ["bias"],
    "coarse": ["coarse_1", "coarse_15", "coarse_890"],
    "coarse_nolead": ["coarse_nolead_890"],
    "fine": ["fine_1", "fine_2", "fine_15"],
    "cascode": ["cascode_sampling_1", "cascode_electrode_1", "cascode_electrode_15"],
    "buffer": ["buffer_50", "buffer_130"],
}


def read_loop(path):
    if not path.exists():
        raise measure.MeasureError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or len(data) < 10:
        raise measure.MeasureError(f"{path.name}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for group, names in LOOPS.items():
        margins = {}
        for name in names:
            margin, crossover = measure.phase_margin(*read_loop(folder / f"loop_{name}.txt"))
            margins[name] = margin
            print(f"{name}: {margin:.1f} degrees at {crossover / 1e3:.1f} kHz", file=sys.stderr)
        worst_name, worst_margin = measure.worst(margins, "min")
        print(f"{group}_pm_deg = {worst_margin:.2f}")
        print(f"{group}: worst is {worst_name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        sys.exit(f"loops: {error}")
