"""Centroids and diffusion surroundings of matched devices, read back from a built GDS."""
import argparse
import sys
from pathlib import Path

import gdstk
import numpy as np

from layers import CAPM, CUTS, DIFF, LABEL, M4, POLY, VIA3

CONDUCTORS = sorted({layer for pair in CUTS.values() for layer in pair})
TOLERANCE = 1e-4


class LayoutError(ValueError):
    """A layout from which a figure cannot be read."""


def read(path, name):
    """Bounding boxes of every shape of a cell, flattened, by layer, and its labels."""
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"{path} is missing")
    try:
        library = gdstk.read_gds(str(path))
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"{path}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LayoutError(f"{path} has no cell {name}")
    cell = cells[name].copy(f"{name}_flat").flatten()
    shapes = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > TOLERANCE:
            raise LayoutError(f"a shape on layer {polygon.layer}/{polygon.datatype} is not a rectangle")
        shapes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    boxes = {layer: np.array(found) for layer, found in shapes.items()}
    labels = [(label.text, (label.layer, label.texttype), label.origin) for label in cell.labels]
    return boxes, labels


def _touching(boxes, box):
    """Indices of the boxes that overlap or abut box."""
    if len(boxes) == 0:
        return np.array([], dtype=int)
    x0, y0, x1, y1 = box
    hit = ((boxes[:, 0] <= x1 + TOLERANCE) & (boxes[:, 2] >= x0 - TOLERANCE)
           & (boxes[:, 1] <= y1 + TOLERANCE) & (boxes[:, 3] >= y0 - TOLERANCE))
    return np.nonzero(hit)[0]


class Nets:
    """Electrical groups of the conducting shapes, joined where they touch and through cuts."""

    def __init__(self, boxes):
        self.boxes = boxes
        self.index = {}
        for layer in CONDUCTORS:
            for k in range(len(boxes.get(layer, []))):
                self.index[(layer, k)] = len(self.index)
        self.parent = list(range(len(self.index)))
        for layer in CONDUCTORS:
            own = boxes.get(layer, np.empty((0, 4)))
            for k, box in enumerate(own):
                for other in _touching(own[k + 1:], box):
                    self.join((layer, k), (layer, k + 1 + other))
        for cut, (below, above) in CUTS.items():
            for box in boxes.get(cut, []):
                # a via on a MIM unit lands on its top plate, not on the metal 3 under it
                on_mim = len(_touching(boxes.get(CAPM, np.empty((0, 4))), box)) > 0
                lower = [] if cut == VIA3 and on_mim else _touching(boxes.get(below, np.empty((0, 4))), box)
                upper = _touching(boxes.get(above, np.empty((0, 4))), box)
                for k in lower[1:]:
                    self.join((below, lower[0]), (below, k))
                for k in upper[1:]:
                    self.join((above, upper[0]), (above, k))
                if len(lower) and len(upper):
                    self.join((below, lower[0]), (above, upper[0]))

    def find(self, shape):
        node = self.index[shape]
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def at(self, layer, point):
        """The group of the shape on layer under point."""
        found = _touching(self.boxes.get(layer, np.empty((0, 4))), (*point, *point))
        if len(found) == 0:
            raise LayoutError(f"nothing on layer {layer} at {tuple(point)}")
        return self.find((layer, found[0]))


def labelled(nets, labels, name):
    """The group of the metal shape that carries a port label."""
    metal = {texttype: layer for layer, texttype in LABEL.items()}
    found = [(metal[layer], origin) for text, layer, origin in labels if text == name and layer in metal]
    if len(found) != 1:
        raise LayoutError(f"{len(found)} labels {name} on metal, expected one")
    return nets.at(*found[0])


def capacitor_units(boxes, nets, group):
    """Boxes of the MIM units whose top plate (metal 4 inside the unit) is in group."""
    units = []
    for box in boxes.get(CAPM, []):
        plates = [k for k in _touching(boxes.get(M4, np.empty((0, 4))), box)
                  if np.all(boxes[M4][k][:2] >= box[:2] - TOLERANCE) and np.all(boxes[M4][k][2:] <= box[2:] + TOLERANCE)]
        if len(plates) != 1:
            raise LayoutError(f"MIM unit at {tuple(box[:2])} has {len(plates)} top plates inside it")
        if nets.find((M4, plates[0])) == group:
            units.append(box)
    return units


def gate_fingers(boxes, nets, group):
    """Every gate of group: (x, y, width, length, distance to the diffusion edge on each side).

    Gates run vertically across their diffusion, as the layout scripts draw them.
    """
    fingers = []
    diffusion = boxes.get(DIFF, np.empty((0, 4)))
    for k, poly in enumerate(boxes.get(POLY, [])):
        if nets.find((POLY, k)) != group:
            continue
        for d in _touching(diffusion, poly):
            island = diffusion[d]
            x0, x1 = max(poly[0], island[0]), min(poly[2], island[2])
            y0, y1 = max(poly[1], island[1]), min(poly[3], island[3])
            if x1 - x0 <= TOLERANCE or y1 - y0 <= TOLERANCE:
                continue
            if poly[1] > island[1] - TOLERANCE or poly[3] < island[3] + TOLERANCE:
                raise LayoutError(f"gate at {(x0, y0)} does not cross its diffusion vertically")
            fingers.append(((x0 + x1) / 2, (y0 + y1) / 2, y1 - y0, x1 - x0, x0 - island[0], island[2] - x1))
    return fingers


def centroid(weights_and_points):
    weights = np.array([w for w, _ in weights_and_points])
    points = np.array([p for _, p in weights_and_points])
    if len(weights) == 0 or weights.sum() <= 0:
        raise LayoutError("no devices to take a centroid of")
    return points.T @ weights / weights.sum()


def matched(path, cell, first, second):
    """Centroid offsets in um of the MIM units and of the gate fingers of two nets, and
    whether the gates of the two see the same surroundings."""
    boxes, labels = read(path, cell)
    nets = Nets(boxes)
    groups = {net: labelled(nets, labels, net) for net in (first, second)}
    if groups[first] == groups[second]:
        raise LayoutError(f"{first} and {second} are one net")
    result = {}
    units = {net: capacitor_units(boxes, nets, group) for net, group in groups.items()}
    fingers = {net: gate_fingers(boxes, nets, group) for net, group in groups.items()}
    for kind, found, weigh in (("capacitor", units, lambda b: ((b[2] - b[0]) * (b[3] - b[1]), ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2))),
                               ("gate", fingers, lambda f: (f[2] * f[3], (f[0], f[1])))):
        counts = {net: len(items) for net, items in found.items()}
        result[f"{kind}_counts"] = counts
        if min(counts.values()) == 0:
            continue
        offset = centroid([weigh(item) for item in found[first]]) - centroid([weigh(item) for item in found[second]])
        result[f"{kind}_offset_um"] = float(np.hypot(*offset))
    surroundings = {net: sorted((round(f[2], 3), round(f[3], 3), round(min(f[4:]), 3), round(max(f[4:]), 3))
                                for f in items) for net, items in fingers.items()}
    result["same_surroundings"] = surroundings[first] == surroundings[second]
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args()
    try:
        result = matched(args.gds, args.cell, args.first, args.second)
    except LayoutError as error:
        sys.exit(str(error))
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
