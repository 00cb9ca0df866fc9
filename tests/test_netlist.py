"""Flattening of thin-oxide devices for the voltage-stress figure."""
from pathlib import Path

import pytest

from benches import netlist
from benches.netlist import NetlistError

CASES = Path(__file__).parent / "cases"


def test_flat_names_and_thin_only():
    subckts = netlist.read_subckts([CASES / "hierarchy.sp"])
    devices = netlist.thin_devices(subckts, "outer", ["a", "y", "vdd", "0"], "xtop")
    paths = [path for path, _, _ in devices]
    assert paths == ["xtop.x1.xm1", "xtop.x1.xm2", "xtop.x2.xm1", "xtop.x2.xm2"]
    assert devices[0][2] == ["xtop.mid", "a", "0", "0"]
    assert devices[3][2] == ["y", "xtop.mid", "vdd", "vdd"]


def test_pairs_are_distinct_and_skip_shorted_terminals():
    subckts = netlist.read_subckts([CASES / "hierarchy.sp"])
    devices = netlist.thin_devices(subckts, "outer", ["a", "y", "vdd", "0"], "xtop")
    pairs = netlist.terminal_pairs(devices)
    keys = [tuple(sorted((a, b))) for a, b, _ in pairs]
    assert len(keys) == len(set(keys))
    assert ("0", "a") in keys and ("vdd", "xtop.mid") in keys
    assert all(a != b for a, b, _ in pairs)


def test_garbled_netlists_fail(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt open A B\nXM1 A B 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(NetlistError):
        netlist.read_subckts([broken])
    subckts = netlist.read_subckts([CASES / "hierarchy.sp"])
    with pytest.raises(NetlistError):
        netlist.thin_devices(subckts, "missing", [], "x")
    with pytest.raises(NetlistError):
        netlist.thin_devices(subckts, "outer", ["a", "y"], "xtop")


def test_outside_drops_devices_of_matching_instances_only():
    devices = [
        ("xchan.xin_clk.x0", "sky130_fd_pr__pfet_01v8", ["a", "b", "c", "d"]),
        ("xchan.xo_sx.x1", "sky130_fd_pr__nfet_01v8", ["a", "b", "c", "d"]),
        ("xchan.xcore.xls_sx.xm1", "sky130_fd_pr__nfet_01v8", ["a", "b", "c", "d"]),
        ("xchan.xcore.xsink.xin_pair", "sky130_fd_pr__nfet_01v8", ["a", "b", "c", "d"]),
    ]
    kept = [path for path, _, _ in netlist.outside(devices, r"x(in|o)_\w+")]
    # a device merely named like a buffer instance stays; one inside such an instance goes
    assert kept == ["xchan.xcore.xls_sx.xm1", "xchan.xcore.xsink.xin_pair"]
    assert netlist.outside([], r"x(in|o)_\w+") == []
