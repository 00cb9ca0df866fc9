#!/usr/bin/env python3
"""Plots of the datasheet, written from the run folders of a sign-off run.

usage: python3 doc/datasheet_plots.py [--run build/signoff/channel] [--droop FOLDER] [--out doc/datasheet]
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import measure  # noqa: E402
TICK = 5e-6
VRET = 2.7
CORNERS = ("tt", "ss_cold", "ff_hot")
# columns of the channel bench's wave.txt, in the order of its wrdata line
WAVE = ["i_elec", "i_vdd", "vdd", "elec", "x", "strobe", "cal_done", "cal_fault", "coarse", "vstim", "sk", "sa",
        "t0", "t1", "t2", "t3", "t4"]


class PlotError(ValueError):
    """A run folder that lacks what a plot needs."""


def figures(log):
    """The 'name = number' lines of a bench's output."""
    path = Path(log)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            raise PlotError(f"{path}: {name} = {value} is not a number") from None
    return found


def figure(log, name):
    found = figures(log)
    if name not in found:
        raise PlotError(f"{log} has no figure {name}")
    return found[name]


def view(folder):
    """The view that a run simulated: the drawn core extracted, or schematic only."""
    cells = Path(folder) / "cells.spice"
    if not cells.exists():
        raise PlotError(f"{cells} is missing")
    text = cells.read_text()
    return "memcell extracted" if re.search(r"^\* memcell, extracted", text, re.MULTILINE) else "schematic"


def wave(folder):
    path = Path(folder) / "wave.txt"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(WAVE):
        raise PlotError(f"{path}: expected {2 * len(WAVE)} columns")
    signals = {name: data[:, 2 * k + 1] for k, name in enumerate(WAVE)}
    return data[:, 0], signals


def calibration_start(t, signals):
    vdd = signals["vdd"][-1]
    rising = np.nonzero((signals["coarse"][:-1] < vdd / 2) & (signals["coarse"][1:] >= vdd / 2))[0]
    if len(rising) == 0:
        raise PlotError("COARSE never rose")
    return t[rising[0] + 1]


def trim_code(signals):
    return measure.trim_value([signals[f"t{k}"] for k in range(5)], signals["vdd"][-1])


def save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_interval(run, out):
    folder = run / "spec/channel_750/tt"
    t, signals = wave(folder)
    start = calibration_start(t, signals) + 16 * TICK
    window = (t >= start) & (t <= start + 60 * TICK)
    time_us = (t[window] - start) * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    top.plot(time_us, signals["i_elec"][window] * 1e6, linewidth=0.8)
    top.set_ylabel("ELEC current (uA)")
    top.grid(alpha=0.3)
    bottom.plot(time_us, signals["x"][window], linewidth=0.8, color="tab:orange")
    bottom.set_ylabel("X (V)")
    bottom.set_xlabel("time from interval start (us)")
    bottom.grid(alpha=0.3)
    fig.suptitle(f"One interval at code 15: channel_750, tt, {view(folder)}")
    save(fig, out / "interval.png")


def plot_calibration(run, out):
    folder = run / "spec/channel_750/tt"
    t, signals = wave(folder)
    start = calibration_start(t, signals)
    window = (t >= start + 4 * TICK) & (t <= start + 16.5 * TICK)
    ticks = (t[window] - start) / TICK
    fig, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=90,
                                              gridspec_kw={"height_ratios": [3, 1, 1.5]})
    top.plot(ticks, (signals["x"][window] - VRET) * 1e3, linewidth=0.8)
    top.set_ylabel("X - VRET (mV)")
    top.grid(alpha=0.3)
    middle.plot(ticks, signals["strobe"][window], linewidth=0.8, color="tab:green")
    middle.set_ylabel("STROBE (V)")
    middle.grid(alpha=0.3)
    bottom.step(ticks, trim_code(signals)[window], where="post", linewidth=0.8, color="tab:red")
    bottom.set_ylabel("TRIM")
    bottom.set_xlabel("calibration tick")
    bottom.grid(alpha=0.3)
    fig.suptitle(f"Trim search on X at code 15: channel_750, tt, {view(folder)}")
    save(fig, out / "calibration.png")


def plot_mismatch(run, out):
    fig, axes = plt.subplots(figsize=(7, 4), dpi=90)
    markers = {"tt": "o", "ss_cold": "s", "ff_hot": "^"}
    views = set()
    for corner in CORNERS:
        folder = run / f"spec/model/{corner}"
        found = figures(folder / "command.log")
        codes = list(range(1, 16))
        missing = [code for code in codes if f"mismatch_c{code}_pct" not in found]
        if missing:
            raise PlotError(f"{folder}: no model figure at codes {missing}")
        line, = axes.plot(codes, [found[f"mismatch_c{code}_pct"] for code in codes], linewidth=1,
                          label=f"model, {corner}")
        for bench, code in (("channel_750", 15), ("channel_100", 2)):
            bench_folder = run / f"spec/{bench}/{corner}"
            views.add(view(bench_folder))
            axes.plot([code], [figure(bench_folder / "command.log", "mismatch_pct")], markers[corner],
                      color=line.get_color(), label=f"transistors, {corner}" if code == 15 else None)
    axes.axhline(0.25, color="grey", linewidth=0.6, linestyle="--")
    axes.axhline(-0.25, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("CODE")
    axes.set_ylabel("charge mismatch (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"Mismatch after calibration: model bench, channel_750 and channel_100 ({', '.join(sorted(views))})",
                   fontsize=9)
    save(fig, out / "mismatch_code.png")


def plot_droop(droop_runs, out):
    points = []
    for folder in sorted(Path(droop_runs).glob("tt*")):
        if "sample" in folder.name or "code" in folder.name:
            continue
        found = re.search(r"_temp_([0-9.]+)$", folder.name)
        temp = float(found.group(1)) if found else 27.0
        points.append((temp, figure(folder / "run.log", "droop_pct"), view(folder)))
    if len(points) < 3:
        raise PlotError(f"{droop_runs}: droop at fewer than three temperatures")
    points.sort()
    fig, axes = plt.subplots(figsize=(6, 3.5), dpi=90)
    axes.plot([p[0] for p in points], [p[1] for p in points], "o-", linewidth=1)
    axes.axhline(-0.2, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("droop over 120 us (%)")
    axes.grid(alpha=0.3)
    axes.set_title(f"Held-current droop at code 15: memory bench, tt, {points[0][2]}", fontsize=9)
    save(fig, out / "droop_temperature.png")


def plot_output(run, out):
    fig, axes = plt.subplots(figsize=(7, 4), dpi=90)
    for corner in CORNERS:
        folder = run / f"spec/output_curve/{corner}"
        path = folder / "curve.txt"
        if not path.exists():
            raise PlotError(f"{path} is missing")
        data = np.loadtxt(path)
        ramp = data[:, 0] >= 32.2e-6
        elec, sink, source = data[ramp, 1], data[ramp, 3], data[ramp, 5]
        sink_27 = np.interp(VRET, elec, sink)
        source_27 = np.interp(VRET, elec, source)
        line, = axes.plot(elec, (sink / sink_27 - 1) * 100, linewidth=1, label=f"sink, {corner}")
        axes.plot(elec, (source / source_27 - 1) * 100, linewidth=1, linestyle="--", color=line.get_color(),
                  label=f"source, {corner}")
    axes.axhline(0.25, color="grey", linewidth=0.6, linestyle=":")
    axes.axhline(-0.25, color="grey", linewidth=0.6, linestyle=":")
    axes.set_ylim(-1, 0.5)
    axes.set_xlabel("ELEC (V)")
    axes.set_ylabel("current against its value at 2.7 V (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"Output current at code 15: output_curve bench, {view(run / 'spec/output_curve/tt')}", fontsize=9)
    save(fig, out / "output_current.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/channel")
    parser.add_argument("--droop", type=Path, default=ROOT / "build/signoff/channel.sim.memory/spec/memory")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet")
    args = parser.parse_args()
    try:
        plot_interval(args.run, args.out)
        plot_calibration(args.run, args.out)
        plot_mismatch(args.run, args.out)
        plot_droop(args.droop, args.out)
        plot_output(args.run, args.out)
    except PlotError as error:
        sys.exit(f"datasheet plots: {error}")


if __name__ == "__main__":
    main()
