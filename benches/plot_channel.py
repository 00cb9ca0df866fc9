#!/usr/bin/env python3
"""Plot the electrode current and node X of one channel run."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py RUN_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    wave = folder / "wave.txt"
    if not wave.exists():
        sys.exit(f"{wave} is missing: run the channel bench first")
    data = np.loadtxt(wave)
    t = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    top.plot(t, data[:, 1] * 1e6, linewidth=0.8)
    top.set_ylabel("ELEC current (uA)")
    top.grid(alpha=0.3)
    bottom.plot(t, data[:, 9], linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("X (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    cells = (folder / "cells.spice").read_text() if (folder / "cells.spice").exists() else ""
    view = "memcell extracted" if re.search(r"^\* memcell, extracted", cells, re.MULTILINE) else "schematic"
    figure.suptitle(f"channel_750, {folder.name}, {view}")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
