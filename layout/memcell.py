"""Layout of memcell, the matching-critical core of the current memory (writes build/gds/memcell.gds)."""
import argparse
import math
from pathlib import Path

import gdstk
from layers import (CAPM, DIFF, LABEL, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, POLY, POLYRES, PSDM,
                    RPM, TAP, VIA1, VIA2, VIA3)

# Sizes
MC_FINGERS = 20          # coarse device M_c, l = 1
MC_FINGER_W = 27.0       # at most 29: LU.2 wants every n-diffusion within 15 um of the ring
CC_UNIT = 30.0           # C_c units, drawn over M_c; a MIM side is at most 30
CC_GRID = (1, 1)         # C_c units across and up
CF_UNIT = 7.91           # C_f1 and C_f2 units
CF_ROWS = 4              # units of each fine capacitor, in two columns; even
PAIR_FINGER_W = 2.5      # XMF1, XMF2: 4 x 2.5 / 1
TAIL_FINGER_W = 1.5      # XMF3, XMF4: 4 x 1.5 / 2
MIRROR_FINGER_W = 3.75   # XMF5 to XMF7: 8 x 3.75 / 1
RES_LENGTH = 79.3        # XRF1, w = 0.35
RES_SEGMENTS = 4


# Rules and pitches (um)
SD = 0.29                # source/drain strip between gates, one contact wide
STRIP = 0.26             # metal 1 over a source/drain strip
BUS_W, BUS_PITCH = 0.32, 0.8
TRUNK_W, TRUNK_PITCH = 0.4, 1.0
RING_GAP, RING_W = 0.34, 0.29
ISLAND_GAP = 0.4
CC_GAP = 1.2
GATE_CUT = 0.25          # gate contact below the diffusion; PMOS needs 0.235 (licon.9 with psdm.5a)
RING_BELOW = GATE_CUT + 0.17 + 0.1 + 0.4
GRID = 0.005

cell = gdstk.Cell("memcell")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def spread(low, high, size, pitch):
    """Lower edges of as many cuts as fit between low and high, centred."""
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    start = (low + high - (count - 1) * pitch - size) / 2
    return [start + i * pitch for i in range(count)]


def cuts(layer, x0, y0, x1, y1, size, pitch):
    for cx in spread(x0, x1, size, pitch):
        for cy in spread(y0, y1, size, pitch):
            rect(layer, cx, cy, cx + size, cy + size)


def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(M2, x - 0.2, y - 0.16, x + 0.2, y + 0.16)
    rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(M4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# Transistor rows
class Row:
    """A row of two-finger units (source, gate, drain, gate, source) with shared diffusion.

    The row is drawn in its own frame, diffusion from y = 0 to w, drains leaving upwards and
    gates and sources downwards; flip mirrors it about y = 0 onto the global y0.
    """

    def __init__(self, units, w, l, pmos, x0, y0, flip, split=False):
        self.units, self.w, self.l, self.pmos = units, w, l, pmos
        self.x0, self.y0, self.flip, self.split = x0, y0, flip, split
        self.taps = []          # (net, x, local y where a strip leaves the row, leaves upwards)
        self.place()

    def y(self, local):
        return self.y0 - local if self.flip else self.y0 + local

    def rect(self, layer, x0, y0, x1, y1):
        rect(layer, x0, self.y(y0), x1, self.y(y1))

    def place(self):
        pitch = 2 * (SD + self.l)
        x = self.x0
        self.positions, self.islands = [], []
        for index, (_, _, source) in enumerate(self.units):
            if index and (self.split or source != self.units[index - 1][2]):
                x += SD + ISLAND_GAP + SD
                self.islands.append([x, None])
            elif not index:
                self.islands.append([x, None])
            self.positions.append(x)
            self.islands[-1][1] = x + pitch + SD
            x += pitch
        self.left = self.islands[0][0]
        self.right = self.islands[-1][1]

    def draw(self):
        w, l = self.w, self.l
        for left, right in self.islands:
            self.rect(DIFF, left, 0, right, w)
        self.rect(PSDM if self.pmos else NSDM, self.left - 0.125, -0.125, self.right + 0.125, w + 0.125)
        for x, (gate, drain, source) in zip(self.positions, self.units):
            dummy = gate == drain == source
            centres = [x + SD / 2, x + 1.5 * SD + l, x + 2.5 * SD + 2 * l]
            cut_low, cut_high = -GATE_CUT - 0.17, -GATE_CUT
            for gate_x in (x + SD, x + 2 * SD + l):
                self.rect(POLY, gate_x, cut_low - 0.08, gate_x + l, w + 0.15)
            self.rect(POLY, x + SD, cut_low - 0.08, x + 2 * SD + 2 * l, cut_high + 0.08)
            middle = centres[1]
            self.rect(LICON, middle - 0.085, cut_low, middle + 0.085, cut_high)
            self.rect(NPC, middle - 0.185, cut_low - 0.1, middle + 0.185, cut_high + 0.1)
            self.rect(LI, middle - 0.165, cut_low, middle + 0.165, cut_high)
            for sx in centres:
                cuts_y = (0.08, w - 0.08)
                for cy in spread(*cuts_y, 0.17, 0.34):
                    self.rect(LICON, sx - 0.085, cy, sx + 0.085, cy + 0.17)
                bottom = cut_low if dummy else 0
                self.rect(LI, sx - 0.085, bottom, sx + 0.085, w)
            if dummy:
                self.rect(LI, centres[0] - 0.085, cut_low, centres[2] + 0.085, cut_high)
            else:
                self.rect(MCON, middle - 0.085, cut_low, middle + 0.085, cut_high)
                self.rect(M1, middle - 0.13, cut_high + 0.06, middle + 0.13, cut_low - 0.03)
                self.taps.append((gate, middle, cut_low - 0.03, False))
                self.strip(middle, drain, up=True)
            for sx in (centres[0], centres[2]):
                if not any(snap(t[1]) == snap(sx) for t in self.taps):
                    self.strip(sx, source, up=False)

    def strip(self, x, net, up):
        """Metal 1 over one source/drain strip, with its contacts; it is extended to a bus later."""
        w = self.w
        low, high = (0.05, w) if up else (0, w - 0.05)
        for cy in spread(low + 0.06, high - 0.06, 0.17, 0.36):
            self.rect(MCON, x - 0.085, cy, x + 0.085, cy + 0.17)
        self.rect(M1, x - STRIP / 2, low, x + STRIP / 2, high)
        self.taps.append((net, x, high if up else low, up))

    def ring(self, net):
        """Tap ring around the row, contacted on li1; metal 1 only on its two sides."""
        inner = (self.left - RING_GAP, -RING_BELOW, self.right + RING_GAP, self.w + RING_GAP)
        outer = (inner[0] - RING_W, inner[1] - RING_W, inner[2] + RING_W, inner[3] + RING_W)
        sides = [(outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3]),
                 (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3])]
        implant = NSDM if self.pmos else PSDM
        for x0, y0, x1, y1 in sides:
            self.rect(TAP, x0, y0, x1, y1)
            self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            if x1 - x0 > y1 - y0:
                self.rect(LI, x0, cy - 0.085, x1, cy + 0.085)
                for cut in spread(x0 + 0.5, x1 - 0.5, 0.17, 0.5):
                    self.rect(LICON, cut, cy - 0.085, cut + 0.17, cy + 0.085)
            else:
                self.rect(LI, cx - 0.085, y0, cx + 0.085, y1)
                for cut in spread(y0 + 0.5, y1 - 0.5, 0.17, 0.5):
                    self.rect(LICON, cx - 0.085, cut, cx + 0.085, cut + 0.17)
                for cut in spread(y0 + 0.5, y1 - 0.5, 0.17, 0.5):
                    self.rect(MCON, cx - 0.085, cut, cx + 0.085, cut + 0.17)
                self.rect(M1, cx - STRIP / 2, y0 + 0.2, cx + STRIP / 2, y1 - 0.2)
                self.taps.append((net, cx, y0 + 0.2, False))
                self.taps.append((net, cx, y1 - 0.2, True))
        if self.pmos:
            self.rect(NWELL, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
        self.top = max(self.y(outer[1]), self.y(outer[3]))

    def connect(self, buses):
        """Runs every strip that leaves the row to its bus in the neighbouring channel."""
        for net, x, local, up in self.taps:
            start = self.y(local)
            up = up != self.flip
            side = [b for b in buses if b[0] == net and (b[1] > start) == up]
            if not side:
                continue
            bus_y = min(side, key=lambda b: abs(b[1] - start))[1]
            rect(M1, x - STRIP / 2, start, x + STRIP / 2, bus_y + math.copysign(0.16, bus_y - start))
            via1(x, bus_y)


def channel(y, nets):
    """Buses of one channel, bottom up from y; returns them and the channel's top.

    The row below reaches only the lower buses and the row above only the upper ones, so
    strips from the two rows never meet; a net both rows need gets a bus in each group.
    """
    buses = [(net, y + 0.5 + i * BUS_PITCH) for i, net in enumerate(nets)]
    return buses, y + 0.5 + (len(nets) - 1) * BUS_PITCH + 0.5


def mim(x0, y0, side, pitch=0.8):
    """One MIM unit: capm with via3 onto a metal 4 top plate."""
    rect(CAPM, x0, y0, x0 + side, y0 + side)
    rect(M4, x0 + 0.195, y0 + 0.195, x0 + side - 0.195, y0 + side - 0.195)
    cuts(VIA3, x0 + 0.3, y0 + 0.3, x0 + side - 0.3, y0 + side - 0.3, 0.2, pitch)


def build():
    units_mc = MC_FINGERS // 2
    mirror_order = "ABCCBAABCCBA"
    mirror_nets = {"A": ("P1", "P1", "VDD"), "B": ("P2", "P2", "VDD"), "C": ("P1", "D", "VDD")}
    pair_nets = {"A": ("GF1", "P1", "S1"), "B": ("GF2", "P2", "S2")}
    tail_nets = {"A": ("VBN", "S1", "VSS"), "B": ("VBN", "S2", "VSS")}
    vss, vdd = ("VSS",) * 3, ("VDD",) * 3

    # The pair's units each get an island of their own. Sharing the middle source of the
    # two B units would leave XMF2 with two fingers away from a diffusion edge and XMF1
    # with none, and the edge moves VGS by several mV through stress.
    rows_spec = [
        ("mc", [vss] + [("GC", "D", "VSS")] * units_mc + [vss], MC_FINGER_W, 1.0, False, False, False),
        ("mirror", [vdd] + [mirror_nets[k] for k in mirror_order] + [vdd], MIRROR_FINGER_W, 1.0, True, True, False),
        ("pair", [vss] + [pair_nets[k] for k in "ABBA"] + [vss], PAIR_FINGER_W, 1.0, False, True, True),
        ("tails", [vss] + [tail_nets[k] for k in "ABBA"] + [vss], TAIL_FINGER_W, 2.0, False, True, False),
    ]
    # channel buses, bottom up: the row below's group, then the row above's
    channels = [["VSS", "GC"], ["D", "D", "P1", "P2"], ["P1", "P2", "VDD", "P1", "P2"],
                ["S1", "GF1", "VSS", "GF2", "S2", "S1", "S2"], ["VBN", "VSS"]]

    # rows centred on one axis
    widths = {}
    for name, units, w, l, pmos, flip, split in rows_spec:
        probe = Row(units, w, l, pmos, 0, 0, flip, split)
        widths[name] = probe.right - probe.left
    axis = max(widths.values()) / 2 + RING_GAP + RING_W + 1.0

    # stack, bottom up: channel, row, channel, ...
    y = 0.0
    buses, rows = [], {}
    for index, (name, units, w, l, pmos, flip, split) in enumerate(rows_spec):
        chan, y = channel(y, channels[index])
        buses.append(chan)
        y0 = y + w + RING_GAP + RING_W if flip else y + RING_BELOW + RING_W
        row = Row(units, w, l, pmos, axis - widths[name] / 2, y0, flip, split)
        row.draw()
        row.ring("VDD" if pmos else "VSS")
        rows[name] = row
        y = row.top
    chan, y = channel(y, channels[-1])
    buses.append(chan)

    pairs = [(rows[name], buses[i], buses[i + 1]) for i, name in enumerate(["mc", "mirror", "pair", "tails"])]
    for row, below, above in pairs:
        row.connect(below + above)

    # resistor, series segments above the stack with both ends on the right
    res_pitch = 1.0
    seg_len = RES_LENGTH / RES_SEGMENTS
    head = 2.08
    res_x0 = axis - (seg_len + 2 * head) / 2
    res_y0 = y + 1.2
    ends = []
    for k in range(RES_SEGMENTS):
        cy = res_y0 + k * res_pitch
        x0, x1 = res_x0, res_x0 + seg_len + 2 * head
        rect(POLY, x0, cy - 0.175, x1, cy + 0.175)
        rect(POLYRES, x0 + head, cy - 0.175, x1 - head, cy + 0.175)
        rect(NPC, x0 - 0.095, cy - 0.27, x1 + 0.095, cy + 0.27)
        for hx in (x0 + 0.08, x1 - head):
            rect(LICON, hx, cy - 0.095, hx + 2.0, cy + 0.095)
            rect(LI, hx - 0.08, cy - 0.175, hx + 2.08, cy + 0.175)
        ends.append(((x0, cy), (x1, cy)))
    rect(RPM, res_x0 - 0.46, res_y0 - 0.175 - 0.46, res_x0 + seg_len + 2 * head + 0.46,
         res_y0 + (RES_SEGMENTS - 1) * res_pitch + 0.175 + 0.46)
    rect(PSDM, res_x0 - 0.11, res_y0 - 0.175 - 0.11, res_x0 + seg_len + 2 * head + 0.11,
         res_y0 + (RES_SEGMENTS - 1) * res_pitch + 0.175 + 0.11)
    for k in range(RES_SEGMENTS - 1):
        side = k % 2
        x = ends[k][side][0]
        lo, hi = ends[k][side][1], ends[k + 1][side][1]
        rect(LI, x, lo, x + (0.5 if side == 0 else -0.5), hi)
    res_taps = []
    for net, k in (("S1", 0), ("S2", RES_SEGMENTS - 1)):
        x1, cy = ends[k][1]
        rect(M1, x1 - 2.05, cy - 0.16, x1 - 0.03, cy + 0.16)
        cuts(MCON, x1 - 2.0, cy - 0.085, x1 - 0.08, cy + 0.085, 0.17, 0.36)
        res_taps.append((net, x1 - 0.3, cy))
    top = res_y0 + (RES_SEGMENTS - 1) * res_pitch + 1.0

    # trunks on metal 3 to the right of the stack
    stack_left = min(r.left for r in rows.values()) - RING_GAP - RING_W - 0.5
    stack_right = max(r.right for r in rows.values()) + RING_GAP + RING_W + 0.8
    cc_width = CC_GRID[0] * CC_UNIT + (CC_GRID[0] - 1) * CC_GAP
    stack_right = max(stack_right, res_x0 + seg_len + 2 * head + 0.6, axis + cc_width / 2 + 1.5)
    trunk_nets = ["VSS", "D", "P1", "P2", "S1", "S2", "GF2", "GF1"]
    trunk_x = {net: stack_right + 0.5 + i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
    # the bottom plate keeps 1.2 um from other metal 3 (capm.2b) and capm 1.34 um (capm.11)
    array_x = stack_right + 0.5 + len(trunk_nets) * TRUNK_PITCH + 3.0

    flat = [b for chan in buses for b in chan]
    for net, by in flat:
        x1 = trunk_x[net] + 0.2 if net in trunk_x else stack_right
        rect(M2, stack_left, by - BUS_W / 2, x1, by + BUS_W / 2)
        if net in trunk_x:
            via2(trunk_x[net], by)
    for net, x, cy in res_taps:
        via1(x, cy)
        rect(M2, x - 0.16, cy - BUS_W / 2, trunk_x[net] + 0.2, cy + BUS_W / 2)
        via2(trunk_x[net], cy)

    # fine array: dummies around a core of CF_ROWS x 2 units, A B / B A / B A / A B
    # A is C_f1 and B is C_f2. Turned half round with A and B swapped, the array and its
    # tracks are the same, so the two capacitors see the same wiring inside the array.
    gap, middle_gap = 1.5, 2.5
    array_y = 1.5
    columns = [array_x + c * (CF_UNIT + gap) + (middle_gap - gap if c > 1 else 0) for c in range(4)]
    levels = [array_y + r * (CF_UNIT + gap) for r in range(CF_ROWS + 2)]
    array_top = levels[-1] + CF_UNIT
    tracks = {
        "left": (columns[1] - gap / 2, "B"),
        "middle_a": (columns[1] + CF_UNIT + 0.75, "A"),
        "middle_b": (columns[2] - 0.75, "B"),
        "right": (columns[2] + CF_UNIT + gap / 2, "A"),
    }
    reach_track = {1: {"A": "middle_a", "B": "left"}, 2: {"A": "right", "B": "middle_b"}}
    net_of = {"A": "GF1", "B": "GF2"}
    link_y = {"A": array_top + 2.0, "B": array_y - 2.0}
    stubs = {name: [] for name in tracks}
    for r, uy in enumerate(levels):
        for c, ux in enumerate(columns):
            mim(ux, uy, CF_UNIT)
            mid_y = uy + CF_UNIT / 2
            if 0 < r <= CF_ROWS and c in (1, 2):
                letter = "A" if ((r - 1) % 4 in (0, 3)) == (c == 1) else "B"
                name = reach_track[c][letter]
                tx = tracks[name][0]
                rect(M4, min(tx, ux + 1), mid_y - 0.5, max(tx, ux + CF_UNIT - 1), mid_y + 0.5)
                stubs[name].append(mid_y)
                continue
            # dummy: top plate tied to the bottom plate beside it
            if c in (0, 3):
                px, py = (ux - 0.9 if c == 0 else ux + CF_UNIT + 0.9), mid_y
            else:
                px, py = ux + CF_UNIT / 2, (uy - 0.9 if r == 0 else uy + CF_UNIT + 0.9)
            via3(px, py)
            rect(M4, min(px, ux + CF_UNIT / 2) - 0.25, min(py, mid_y) - 0.25,
                 max(px, ux + CF_UNIT / 2) + 0.25, max(py, mid_y) + 0.25)
    for name, (tx, letter) in tracks.items():
        ends = stubs[name] + [link_y[letter]]
        rect(M4, tx - 0.25, min(ends) - 0.5, tx + 0.25, max(ends) + 0.5)
    for letter in "AB":
        net = net_of[letter]
        far = max(tx for tx, owner in tracks.values() if owner == letter)
        rect(M4, trunk_x[net] - 0.25, link_y[letter] - 0.25, far + 0.25, link_y[letter] + 0.25)
        via3(trunk_x[net], link_y[letter])
    plane = (array_x - 1.5, array_y - 1.5, columns[-1] + CF_UNIT + 1.5, array_top + 1.5)
    rect(M3, *plane)

    # fine-array plane to the channel-a VSS bus, with no via2 under capm (capm.8)
    vss_a = [by for net, by in buses[0] if net == "VSS"][0]
    rect(M2, trunk_x["VSS"], vss_a - BUS_W / 2, plane[0] + 3.0, vss_a + BUS_W / 2)
    for k in range(4):
        via2(plane[0] + 0.6 + k * 0.6, vss_a)

    # trunks, each from its lowest to its highest connection
    reach = {net: [] for net in trunk_nets}
    for net, by in flat + [(n, cy) for n, _, cy in res_taps]:
        if net in reach:
            reach[net].append(by)
    for letter in "AB":
        reach[net_of[letter]].append(link_y[letter])
    for net, ys in reach.items():
        rect(M3, trunk_x[net] - TRUNK_W / 2, min(ys) - 0.2, trunk_x[net] + TRUNK_W / 2, max(ys) + 0.2)

    # C_c over M_c, bottom plate on VSS, top plate out to the left onto GC
    gc_y = [by for net, by in buses[0] if net == "GC"][0]
    cc_x = axis - cc_width / 2
    cc_y = vss_a + 0.6
    cc_pitch = CC_UNIT + CC_GAP
    for i in range(CC_GRID[0]):
        for j in range(CC_GRID[1]):
            ux, uy = cc_x + i * cc_pitch, cc_y + j * cc_pitch
            mim(ux, uy, CC_UNIT)
            if i:
                rect(M4, ux - CC_GAP - 0.5, uy + CC_UNIT / 2 - 0.5, ux + 0.5, uy + CC_UNIT / 2 + 0.5)
            if j:
                rect(M4, ux + CC_UNIT / 2 - 0.5, uy - CC_GAP - 0.5, ux + CC_UNIT / 2 + 0.5, uy + 0.5)
    cc_top = cc_y + CC_GRID[1] * cc_pitch - CC_GAP
    rect(M3, cc_x - 0.2, vss_a - 0.3, cc_x + cc_width + 0.2, cc_top + 0.2)
    for vx in spread(cc_x + 1.0, cc_x + cc_width - 1.0, 0.4, 4.5):
        via2(vx + 0.2, vss_a)
    island_x = cc_x - 1.8
    via3(island_x, gc_y)
    via2(island_x, gc_y)
    rect(M2, island_x - 0.2, gc_y - BUS_W / 2, stack_left + 0.5, gc_y + BUS_W / 2)
    rect(M4, island_x - 0.25, gc_y - 0.25, cc_x + 1.0, gc_y + 0.25)

    # ports
    for port in ("D", "GC", "VBN", "VDD", "VSS"):
        by = next(by for net, by in flat if net == port)
        label(M2, port, stack_left + 0.3, by)
    label(M3, "GF1", trunk_x["GF1"], link_y["A"])
    label(M3, "GF2", trunk_x["GF2"], link_y["B"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/memcell.gds")
    args = parser.parse_args()
    build()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"memcell: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
