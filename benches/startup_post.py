#!/usr/bin/env python3
"""Settling of the bias reference current after the VDD ramp, from the startup deck."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402

RAMP_END = 10e-6


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "startup.txt"
    if not path.exists():
        raise measure.MeasureError("startup.txt was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2:
        raise measure.MeasureError("startup.txt: expected time and current columns")
    t, current = data[:, 0], np.abs(data[:, 1])
    # final value: the mean of the last tenth of the run
    final = float(np.mean(current[t >= t[-1] - (t[-1] - RAMP_END) / 10]))
    print(f"settle_us = {measure.settle_time(t, current, RAMP_END, 0.01, final) * 1e6:.3f}")
    print(f"settle_01_us = {measure.settle_time(t, current, RAMP_END, 0.001, final) * 1e6:.3f}")
    print(f"iref_ua = {final * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"startup: {error}")
