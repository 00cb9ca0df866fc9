"""Matching of the drawn memory core, read back from its GDS, and known answers for the reader."""
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import matching  # noqa: E402
from layers import CAPM, DIFF, LABEL, LI, LICON, M1, M2, M3, M4, MCON, POLY, VIA1, VIA2, VIA3  # noqa: E402
from matching import LayoutError  # noqa: E402

BUILT = ROOT / "build/gds/memcell.gds"


def test_fine_capacitors_and_pair_share_centroids():
    result = matching.matched(BUILT, "memcell", "GF1", "GF2")
    assert result["capacitor_counts"] == {"GF1": 4, "GF2": 4}
    assert result["gate_counts"] == {"GF1": 4, "GF2": 4}
    assert result["capacitor_offset_um"] < 0.005
    assert result["gate_offset_um"] < 0.005
    assert result["same_surroundings"]


def test_stacked_fine_units_are_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests/cases/memcell_fine_units_stacked.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "memcell.gds"
    subprocess.run([sys.executable, "layout/memcell.py", "--out", str(gds)], cwd=tmp_path, check=True,
                   capture_output=True)
    result = matching.matched(gds, "memcell", "GF1", "GF2")
    assert result["capacitor_offset_um"] > 10


# a small cell: MIM units and gates on two labelled nets

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def mim_unit(cell, x, y, bus_y):
    """A 5 um unit at (x, y), its top plate strapped up on metal 4 to a via onto a metal 3
    bus at bus_y."""
    rect(cell, CAPM, x, y, x + 5, y + 5)
    rect(cell, M4, x + 0.2, y + 0.2, x + 4.8, y + 4.8)
    rect(cell, VIA3, x + 2.4, y + 2.4, x + 2.6, y + 2.6)
    rect(cell, M4, x + 2, y + 4.5, x + 3, bus_y + 0.3)
    rect(cell, VIA3, x + 2.4, bus_y - 0.1, x + 2.6, bus_y + 0.1)


def stack(cell, x, y):
    """Metal 1 up to metal 3 at a point."""
    rect(cell, VIA1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def gate(cell, x, island, net_y):
    """A gate of length 1 from x across a diffusion island, contacted below it onto a metal 1
    strip at net_y."""
    rect(cell, POLY, x, island[1] - 0.5, x + 1, island[3] + 0.2)
    rect(cell, POLY, x, net_y - 0.3, x + 1, island[1] - 0.4)
    rect(cell, LICON, x + 0.4, net_y - 0.1, x + 0.6, net_y + 0.1)
    rect(cell, LI, x + 0.3, net_y - 0.2, x + 0.7, net_y + 0.2)
    rect(cell, MCON, x + 0.4, net_y - 0.1, x + 0.6, net_y + 0.1)


# net: trunk x, trunk top, bus y and gate strip y
NETS = {"A": (0.0, 52.0, 50.0, -3.0), "B": (-2.0, 60.0, 55.0, -4.0)}


def small_cell(path, units, gates, islands):
    cell = gdstk.Cell("pair")
    for name, (trunk, top, bus_y, net_y) in NETS.items():
        rect(cell, M3, trunk - 0.3, -5, trunk + 0.3, top)
        cell.add(gdstk.Label(name, (trunk, top - 1), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
        rect(cell, M3, trunk - 0.3, bus_y - 0.3, 60, bus_y + 0.3)
        for ux, uy in units[name]:
            mim_unit(cell, ux, uy, bus_y)
        rect(cell, M1, trunk - 0.3, net_y - 0.2, 60, net_y + 0.2)
        stack(cell, trunk, net_y)
        for x, index in gates[name]:
            gate(cell, x, islands[index], net_y)
    for island in islands:
        rect(cell, DIFF, *island)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


ISLANDS = [(10, 0, 13, 2), (20, 0, 23, 2), (14, 0, 19, 2)]


def test_known_centroid_offset_in_both_orders(tmp_path):
    path = small_cell(tmp_path / "a.gds", {"A": [(10, 10), (30, 10)], "B": [(20, 10), (40, 10)]},
                      {"A": [(11, 0)], "B": [(21, 1)]}, ISLANDS)
    for first, second in (("A", "B"), ("B", "A")):
        result = matching.matched(path, "pair", first, second)
        assert result["capacitor_offset_um"] == pytest.approx(10.0)
        assert result["gate_offset_um"] == pytest.approx(10.0)
        assert result["capacitor_counts"] == {"A": 2, "B": 2}
        assert result["gate_counts"] == {"A": 1, "B": 1}
        assert result["same_surroundings"]


def test_common_centroid_and_edge_distance(tmp_path):
    # A's gates sit 1 um from both edges of their islands, B's one gate 2 um
    path = small_cell(tmp_path / "b.gds", {"A": [(10, 10), (30, 10)], "B": [(20, 10)]},
                      {"A": [(11, 0), (21, 1)], "B": [(16, 2)]}, ISLANDS)
    result = matching.matched(path, "pair", "A", "B")
    assert result["capacitor_offset_um"] == pytest.approx(0.0, abs=1e-9)
    assert result["gate_offset_um"] == pytest.approx(0.0, abs=1e-9)
    assert not result["same_surroundings"]


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(LayoutError):
        matching.matched(tmp_path / "none.gds", "pair", "A", "B")
    path = small_cell(tmp_path / "c.gds", {"A": [(10, 10)], "B": [(20, 10)]}, {"A": [], "B": []}, ISLANDS)
    with pytest.raises(LayoutError):
        matching.matched(path, "other", "A", "B")
    with pytest.raises(LayoutError):
        matching.matched(path, "pair", "A", "C")
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    with pytest.raises(LayoutError):
        matching.matched(tmp_path / "bad.gds", "pair", "A", "B")
