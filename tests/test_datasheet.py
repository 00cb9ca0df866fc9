"""Readers of the datasheet plots: bench figures, trim code and calibration start."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet_plots as plots  # noqa: E402


def test_figures_read_and_fail(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("mismatch_pct = -0.10635\nnote without a figure\ncal_time_us = 117.55\n")
    assert plots.figure(log, "mismatch_pct") == pytest.approx(-0.10635)
    assert plots.figure(log, "cal_time_us") == pytest.approx(117.55)
    with pytest.raises(plots.PlotError):
        plots.figure(log, "agreement_pp")
    with pytest.raises(plots.PlotError):
        plots.figures(tmp_path / "absent.log")
    log.write_text("mismatch_pct = nan%\n")
    with pytest.raises(plots.PlotError):
        plots.figures(log)


def test_trim_code_two_complement():
    vdd = 1.8
    # TRIM -16, +15, -1 and +3, one sample each
    bits = {0: [0, 1, 1, 1], 1: [0, 1, 1, 1], 2: [0, 1, 1, 0], 3: [0, 1, 1, 0], 4: [1, 0, 1, 0]}
    signals = {f"t{k}": np.array(bits[k], dtype=float) * vdd for k in range(5)}
    signals["vdd"] = np.full(4, vdd)
    assert list(plots.trim_code(signals)) == [-16, 15, -1, 3]


def test_calibration_start_first_coarse_edge():
    t = np.arange(10) * 1e-6
    coarse = np.array([0, 0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 1.8])
    signals = {"coarse": coarse, "vdd": np.full(10, 1.8)}
    assert plots.calibration_start(t, signals) == pytest.approx(3e-6)
    with pytest.raises(plots.PlotError):
        plots.calibration_start(t, {"coarse": np.zeros(10), "vdd": np.full(10, 1.8)})


def test_view_needs_the_cells(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.view(tmp_path)
    (tmp_path / "cells.spice").write_text("* memcell, extracted by Magic\n.subckt memcell D GC\n")
    assert plots.view(tmp_path) == "memcell extracted"
    (tmp_path / "cells.spice").write_text(".subckt memcell D GC\n")
    assert plots.view(tmp_path) == "schematic"


import datasheet_table as values_table  # noqa: E402


def test_corner_values_keep_corners_and_largest(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "droop,tt temp=70,-0.072,%,schematic\n"
                    "droop,tt sample 3,-0.5,%,schematic\n"
                    "width,ss_cold,5.4,ns,schematic\n"
                    "width,ss_cold vstim=4.5,-6.1,ns,schematic\n"
                    "width,ff_hot,6.4,ns,schematic\n"
                    "width,ff_hot vstim=4.5,-2.0,ns,schematic\n")
    found = values_table.corner_values(path)
    assert found["droop"] == {"tt": (-0.072, "%")}
    # the larger magnitude wins whichever comes first
    assert found["width"]["ss_cold"] == (-6.1, "ns")
    assert found["width"]["ff_hot"] == (6.4, "ns")


def test_corner_values_fail_on_garbled_or_missing(tmp_path):
    with pytest.raises(values_table.TableError):
        values_table.corner_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nwidth,tt,n/a,ns,schematic\n")
    with pytest.raises(values_table.TableError):
        values_table.corner_values(path)
