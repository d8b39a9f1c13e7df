#!/usr/bin/env python3
"""Draws comparator into build/gds/comparator.gds and makes doc/comparator_layout.png from it."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "comparator.gds"
PNG = ROOT / "doc" / "comparator_layout.png"

from kit import db, write  # noqa: E402
from picture import finish  # noqa: E402

# layer numbers from the kit's libs.tech/klayout/tech/sg13g2.map
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
PIN, TEXT = 2, 25

# rules used below, in um
VIA = 0.19             # Via1 to Via4
PAD = 0.29             # metal around a via, 0.05 on every side
STACK_PAD = 0.38       # a metal that only joins two vias needs 0.144 um2
GATE_CONT = 0.35       # gate contact centre from the edge of its active
WIRE = {M1: 0.16, M2: 0.20, M3: 0.20, M4: 0.20}
TM1_WIDTH = 1.64

# quad: two rows of four 1.75 um fingers, dummy, A, B, dummy over dummy, B, A, dummy
QUAD_ROW1 = 0.8
QUAD_CHANNEL = 1.32
QUAD_GAP = 0.3         # between the two drains of a row
NECK = 0.3             # channel contacts sit off the gate centre, away from each other
FINGER = 1.75
# M4 levels, above row 2, of the crossing that takes each row-2 drain to its own side
CROSS_P, CROSS_N = 0.45, 1.25
SPINE_X = 3.9          # first_p and first_n run up at -SPINE_X and +SPINE_X
VSS_X = 3.65           # vss M1 between the substrate ties
TIE_X = 3.95
VDD_X = 2.0            # vdd M3 between the two NWells
SLOW_X = 2.9           # slow M3, one on each side so that both spines see the same
OUT_X = 1.4            # outp and outn M2 up to the top edge
MIM_X = 5.05           # inner edge of each MIM
MIM_Y = 9.0
MIM_SIZE = 7.0


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("comparator")
        self.pcells = {}
        self.marks = []

    def layer(self, spec, purpose=None):
        return self.layout.layer(spec[0], spec[1] if purpose is None else purpose)

    def rect(self, spec, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, size, height=None):
        h = size if height is None else height
        self.rect(spec, x - size / 2, y - h / 2, x + size / 2, y + h / 2)

    def hwire(self, spec, y, xa, xb, width=None):
        w = width or WIRE[spec]
        self.rect(spec, min(xa, xb) - w / 2, y - w / 2, max(xa, xb) + w / 2, y + w / 2)

    def vwire(self, spec, x, ya, yb, width=None):
        w = width or WIRE[spec]
        self.rect(spec, x - w / 2, min(ya, yb) - w / 2, x + w / 2, max(ya, yb) + w / 2)

    def via(self, x, y, lower, upper, pads=True, inner=STACK_PAD):
        """Vias from metal lower to metal upper (1 to 5) at (x, y), with their landing pads.
        A metal that only joins two vias needs the larger pad; give inner=PAD where a wire
        leaves it."""
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, VIA)
        if pads:
            for level in range(lower, upper + 1):
                between = lower < level < upper
                self.square(METALS[level - 1], x, y, inner if between and level > 1 else PAD)

    def label(self, spec, text, x, y, port=False):
        purpose = PIN if port else TEXT
        if port:
            self.top.shapes(self.layer(spec, PIN)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
        self.top.shapes(self.layer(spec, purpose)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.pcells[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))


class Mos:
    """A kit transistor centred on cx with its active from y0 up, and where its parts lie."""

    def __init__(self, block, kind, w, l, ng, cx, y0):
        self.block, self.l = block, l
        pitch = l + 0.38
        width = ng * pitch + 0.3
        x0 = cx - width / 2
        self.strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [x0 + 0.34 + l / 2 + k * pitch for k in range(ng)]
        self.y0, self.y1 = y0, y0 + w / ng
        self.x0, self.x1 = x0, x0 + width
        self.mid = (self.y0 + self.y1) / 2
        block.place(block.pcell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng), x0, y0)

    def gate_contact(self, k, side, pad=True):
        """Poly pad and contact on gate k above (side +1) or below (side -1) the active."""
        b, g = self.block, self.gates[k]
        edge = self.y1 if side > 0 else self.y0
        yc = edge + side * GATE_CONT
        width = max(self.l, 0.30)
        b.rect(GATPOLY, g - self.l / 2, edge, g + self.l / 2, yc)
        b.rect(GATPOLY, g - width / 2, yc - 0.15, g + width / 2, yc + 0.15)
        b.square(CONT, g, yc, 0.16)
        if pad:
            b.square(M1, g, yc, 0.31)
        return g, yc

    def neck_contact(self, k, side, dx):
        """A contact on a narrow poly neck at dx from the centre of gate k, as close to the
        active as the rules allow: the least poly and metal on an input."""
        b = self.block
        x = self.gates[k] + dx
        edge = self.y1 if side > 0 else self.y0
        yc = edge + side * 0.25
        b.rect(GATPOLY, x - 0.15, edge, x + 0.15, yc + side * 0.15)
        b.square(CONT, x, yc, 0.16)
        b.square(M1, x, yc, 0.30)
        return x, yc

    def gate_bar(self, side):
        """A poly bar joining all gates above or below the active, with its contact in the
        middle. Returns the contact's centre."""
        b = self.block
        edge = self.y1 if side > 0 else self.y0
        yc = edge + side * GATE_CONT
        xs = self.gates
        cx = (min(xs) + max(xs)) / 2
        for g in xs:
            b.rect(GATPOLY, g - self.l / 2, edge, g + self.l / 2, yc)
        lo = min(min(xs) - self.l / 2, cx - 0.15)
        hi = max(max(xs) + self.l / 2, cx + 0.15)
        b.rect(GATPOLY, lo, yc - 0.15, hi, yc + 0.15)
        b.square(CONT, cx, yc, 0.16)
        b.square(M1, cx, yc, 0.31)
        return cx, yc

    def tap(self, k, y=None, upper=2):
        """Via from strip k up to metal upper."""
        x, y = self.strips[k], self.mid if y is None else y
        self.block.via(x, y, 1, upper)
        return x, y


def tie(block, kind, x0, y0, x1, y1):
    """A substrate (ptap1) or NWell (ntap1) tie filling the box; returns its Metal1 box."""
    cell = block.pcell(kind, w=f"{x1 - x0:.3f}u", l=f"{y1 - y0:.3f}u")
    block.place(cell, x0, y0)
    metal = cell.dbbox_per_layer(block.layer(M1))
    return x0 + metal.left, y0 + metal.bottom, x0 + metal.right, y0 + metal.top


def draw():
    b = Block()

    # input quad: each row is two halves, dummy and A over B and dummy, with the drains
    # facing each other across the axis, so the dummies share the source strips
    half = 2 * 1.38 + 0.3
    centres = [side * (QUAD_GAP + half) / 2 for side in (-1, +1)]
    row1 = [Mos(b, "nmos", 2 * FINGER, 1.0, 2, x, QUAD_ROW1) for x in centres]
    row2 = [Mos(b, "nmos", 2 * FINGER, 1.0, 2, x, row1[0].y1 + QUAD_CHANNEL) for x in centres]
    high_tie = tie(b, "ptap1", -TIE_X, row2[0].y1 + 0.7, -0.6, row2[0].y1 + 1.2)
    tie(b, "ptap1", 0.6, row2[0].y1 + 0.7, TIE_X, row2[0].y1 + 1.2)
    high_tie = (high_tie[1] + high_tie[3]) / 2

    # tail1: bars below row 1 and above row 2 on the source strips and dummy gates, joined
    # at the outer strips
    tail_x = [row1[0].strips[0], row1[0].strips[1], row1[1].strips[1], row1[1].strips[2]]
    low_bar = row1[0].y0 - GATE_CONT
    high_bar = row2[0].y1 + GATE_CONT
    for row, bar, side in ((row1, low_bar, -1), (row2, high_bar, +1)):
        row[0].gate_contact(0, side)
        row[1].gate_contact(1, side)
        edge = row[0].y0 if side < 0 else row[0].y1
        for x in tail_x:
            b.vwire(M1, x, bar, edge - side * 0.1, 0.16)
    b.hwire(M1, low_bar, tail_x[0], tail_x[1], 0.2)
    b.hwire(M1, low_bar, tail_x[2], tail_x[3], 0.2)
    b.hwire(M1, high_bar, tail_x[0], tail_x[3], 0.2)
    for x in (tail_x[0], tail_x[3]):
        b.vwire(M1, x, row1[0].y1, row2[0].y0, 0.16)
    b.label(M1, "tail1", tail_x[0], row1[0].y1 + QUAD_CHANNEL / 2)

    # gates: A (inp) and B (inn) crosswise. Each input arrives on M3 over its own row-1 gate,
    # which shields it from the substrate, and crosses the channel on its own layer (inp M2,
    # inn M3) with a single right-angle crossing of the other.
    for dev, k, name in ((row1[0], 1, "A"), (row1[1], 0, "B"), (row2[0], 1, "B"), (row2[1], 0, "A")):
        b.marks.append((name, dev.gates[k], dev.mid))
    pad_a1 = row1[0].neck_contact(1, +1, -NECK)
    pad_b1 = row1[1].neck_contact(0, +1, +NECK)
    pad_b2 = row2[0].neck_contact(1, -1, +NECK)
    pad_a2 = row2[1].neck_contact(0, -1, -NECK)
    yl, yh = pad_a1[1], pad_a2[1]
    y_inn = yl + 0.45
    b.via(*pad_a1, 1, 3, inner=PAD)
    b.via(*pad_a2, 1, 2)
    b.via(*pad_b1, 1, 3)
    b.via(*pad_b2, 1, 3)
    b.hwire(M2, yl, pad_a1[0], pad_a2[0])
    b.vwire(M2, pad_a2[0], yl, yh)
    b.vwire(M3, pad_b1[0], yl, y_inn, PAD)
    b.hwire(M3, y_inn, pad_b1[0], pad_b2[0])
    b.vwire(M3, pad_b2[0], y_inn, yh, PAD)
    for x in (pad_a1[0], pad_b1[0]):
        b.vwire(M3, x, 0.0, yl)
    b.label(M3, "inp", pad_a1[0], 0.0, port=True)
    b.label(M3, "inn", pad_b1[0], 0.0, port=True)

    # drains: row 1 down and out to its own side, row 2 up and across on M4
    escape = row1[0].y0 - 0.5
    for side, dev in zip((-1, +1), row1):
        x = dev.strips[2 if side < 0 else 0]
        b.vwire(M1, x, escape, dev.y0 + 0.1, 0.16)
        b.via(x, escape, 1, 2)
        b.hwire(M2, escape, x, side * SPINE_X)
        b.via(side * SPINE_X, escape, 2, 3)
    mid2 = row2[0].mid
    for side, level in ((+1, row2[0].y1 + CROSS_P), (-1, row2[0].y1 + CROSS_N)):
        x = row2[1].strips[0] if side > 0 else row2[0].strips[2]
        b.via(x, mid2, 1, 3)
        b.vwire(M3, x, mid2, level)
        b.via(x, level, 3, 4)
        b.hwire(M4, level, x, -side * SPINE_X)
        b.via(-side * SPINE_X, level, 3, 4)

    # tail
    tail1 = Mos(b, "nmos", 4.0, 0.13, 2, 0.0, row2[0].y1 + 1.6)
    b.vwire(M1, 0.0, high_bar, tail1.y0, 0.16)
    for side in (-1, +1):
        x = side * tail1.strips[2]
        b.rect(M1, x - side * 0.08, high_tie - 0.13, x + side * 0.47, tail1.y0 + 0.1)
    clkc_tail = tail1.gate_bar(+1)

    # reset, lift and fast-mode switches on the axis, one NWell
    reset = Mos(b, "pmos", 1.0, 0.13, 2, 0.0, tail1.y1 + 0.7)
    lift = Mos(b, "pmos", 1.0, 0.13, 2, 0.0, reset.y1 + 0.6)
    # Mfast has one finger, so it sits half a pitch left with its drain on the axis.
    fast = Mos(b, "pmos", 0.5, 0.13, 1, -0.255, lift.y1 + 0.6)
    ground = Mos(b, "nmos", 2.0, 0.13, 2, 0.0, fast.y1 + 0.7)
    for k in (0, 1):
        g = reset.gates[k]
        b.rect(GATPOLY, g - 0.065, tail1.y1, g + 0.065, reset.y0)
        b.rect(GATPOLY, g - 0.065, reset.y1, g + 0.065, lift.y0)
    b.rect(NWELL, -2.9, tail1.y1 + 0.39, 2.9, fast.y1 + 0.31)
    well_tie = tie(b, "ntap1", -2.6, reset.y0, -1.4, lift.y1)
    tie(b, "ntap1", 1.4, reset.y0, 2.6, lift.y1)
    vdd_low = (reset.y1 + lift.y0) / 2
    b.vwire(M1, 0.0, reset.y1, vdd_low)
    b.hwire(M1, vdd_low, -1.6, 1.6)
    b.vwire(M1, 0.0, lift.y1, fast.y0)
    b.label(M1, "plate_supply", 0.0, (lift.y1 + fast.y0) / 2)
    jog_y = (lift.y1 + fast.y0) / 2
    b.rect(M1, fast.strips[0] - 0.08, jog_y - 0.08, fast.strips[0] + 0.08, fast.y0)
    b.rect(M1, well_tie[0] + 0.2, jog_y - 0.08, fast.strips[0] + 0.08, jog_y + 0.08)
    b.rect(M1, well_tie[0] + 0.2, well_tie[3] - 0.2, well_tie[2] - 0.2, jog_y + 0.08)
    slow_bar = ground.gate_bar(-1)
    b.rect(GATPOLY, fast.gates[0] - 0.065, fast.y1, fast.gates[0] + 0.065, slow_bar[1])
    for side in (-1, +1):
        b.via(side * VDD_X, vdd_low, 1, 3)

    # first_p and first_n: spines, reset drains
    for side in (-1, +1):
        x, y = reset.tap(1 + side)
        b.hwire(M2, y, x, side * SPINE_X)
        b.via(side * SPINE_X, y, 2, 3)

    # clkc down the axis to the tail gate
    b.via(clkc_tail[0], clkc_tail[1], 1, 3)

    # plate_p and plate_n: lift and ground drains to the bottom plates
    plate_x = MIM_X - 0.3
    for dev in (lift, ground):
        for side in (-1, +1):
            x, y = dev.tap(1 + side)
            b.hwire(M2, y, x, side * plate_x)
            b.via(side * plate_x, y, 2, 5)
    b.label(M2, "plate_p", -plate_x + 0.5, lift.mid)
    b.label(M2, "plate_n", plate_x - 0.5, lift.mid)

    # slow, both sides alike
    b.via(slow_bar[0], slow_bar[1], 1, 2)
    b.hwire(M2, slow_bar[1], -SLOW_X, SLOW_X)
    for side in (-1, +1):
        b.via(side * SLOW_X, slow_bar[1], 2, 3)

    # substrate tie between the two stages
    mid_tie = (ground.y1 + 0.4, ground.y1 + 0.9)
    tie(b, "ptap1", -TIE_X, mid_tie[0], TIE_X, mid_tie[1])
    mid_tie_y = sum(mid_tie) / 2
    b.vwire(M1, 0.0, ground.y1, mid_tie_y)

    # second stage: hold and latch nmos, latch pmos, latch tail, clock inverter
    latch_n = Mos(b, "nmos", 8.0, 0.5, 4, 0.0, mid_tie[1] + 0.4)
    latch_p = Mos(b, "pmos", 4.0, 0.5, 2, 0.0, latch_n.y1 + 1.1)
    for k in (0, 2, 4):
        b.vwire(M1, latch_n.strips[k], latch_n.y0, mid_tie_y)
    for k, g in ((1, latch_p.gates[0]), (2, latch_p.gates[1])):
        b.rect(GATPOLY, g - 0.25, latch_n.y1, g + 0.25, latch_p.y0)
    y_outp = latch_n.y1 + GATE_CONT
    y_outn = latch_p.y0 - GATE_CONT
    for x, y in ((latch_n.gates[2], y_outp), (latch_n.gates[1], y_outn)):
        b.square(CONT, x, y, 0.16)
    b.rect(M1, latch_n.strips[1] - 0.08, y_outp - 0.08, latch_n.gates[2] + 0.13, y_outp + 0.08)
    b.rect(M1, latch_n.gates[1] - 0.13, y_outn - 0.08, latch_n.strips[3] + 0.08, y_outn + 0.08)
    for k in (1, 3):
        b.vwire(M1, latch_n.strips[k], latch_n.y1, latch_p.y0, 0.16)
    hold = [latch_n.gate_contact(0, +1), latch_n.gate_contact(3, +1)]
    for side, (x, y) in zip((-1, +1), hold):
        b.via(x, y, 1, 2)
        b.hwire(M2, y, x, side * SPINE_X)
        b.via(side * SPINE_X, y, 2, 3)
    for side in (-1, +1):
        b.vwire(M3, side * SPINE_X, escape, hold[0][1])
    b.label(M3, "first_p", -SPINE_X, (row2[0].y1 + tail1.y0) / 2)
    b.label(M3, "first_n", SPINE_X, (row2[0].y1 + tail1.y0) / 2)

    tail2 = Mos(b, "pmos", 1.0, 0.13, 2, 0.0, latch_p.y1 + 0.6)
    b.vwire(M1, 0.0, latch_p.y1, tail2.y0)
    b.label(M1, "tail2", 0.0, (latch_p.y1 + tail2.y0) / 2)
    clkb_bar = tail2.gate_bar(+1)
    clk_p = Mos(b, "pmos", 2.0, 0.13, 2, 0.0, clkb_bar[1] + 0.6)
    clk_n = Mos(b, "nmos", 1.0, 0.13, 2, 0.0, clk_p.y1 + 1.0)
    b.rect(NWELL, -2.9, latch_p.y0 - 0.31, 2.9, clk_p.y1 + 0.31)
    tie(b, "ntap1", -2.6, tail2.y0, -1.4, tail2.y0 + 1.0)
    tie(b, "ntap1", 1.4, tail2.y0, 2.6, tail2.y0 + 1.0)
    vdd_high = tail2.y0 + 0.5
    for side in (-1, +1):
        x = side * tail2.strips[2]
        b.vwire(M1, x, tail2.y0, clk_p.y1)
        b.rect(M1, side * 1.7, vdd_high - 0.15, x, vdd_high + 0.15)
        b.via(side * VDD_X, vdd_high, 1, 3)
        b.vwire(M3, side * VDD_X, vdd_low, vdd_high)
    b.vwire(M1, 0.0, clkb_bar[1], clk_n.y0)
    b.label(M1, "clkb", 0.0, (clk_p.y1 + clk_n.y0) / 2)
    for k in (0, 1):
        g = clk_p.gates[k]
        b.rect(GATPOLY, g - 0.065, clk_p.y1, g + 0.065, clk_n.y0)
    inverter_y = (clk_p.y1 + clk_n.y0) / 2
    b.rect(GATPOLY, clk_p.gates[0] - 0.065, inverter_y - 0.15, 0.65, inverter_y + 0.15)
    b.square(CONT, 0.5, inverter_y, 0.16)
    b.square(M1, 0.5, inverter_y, 0.31)
    b.via(0.5, inverter_y, 1, 2)
    b.via(0.0, inverter_y, 2, 3)
    b.hwire(M2, inverter_y, 0.0, 0.5)

    top_tie = (clk_n.y1 + 0.4, clk_n.y1 + 0.9)
    tie(b, "ptap1", -TIE_X, top_tie[0], TIE_X, top_tie[1])
    top_tie_y = sum(top_tie) / 2
    for side in (-1, +1):
        b.vwire(M1, side * clk_n.strips[2], clk_n.y0, top_tie_y)
    top = top_tie[1] + 0.3

    # vss between the ties, on both sides
    for side in (-1, +1):
        b.vwire(M1, side * VSS_X, high_tie, top_tie_y)
    b.label(M1, "vss", -VSS_X, high_tie, port=True)
    b.label(M3, "vdd", -VDD_X, (vdd_low + vdd_high) / 2, port=True)

    # clkc and slow to the top edge, outputs beside them
    b.vwire(M3, 0.0, clkc_tail[1], top)
    b.label(M3, "clkc", 0.0, top - 0.1, port=True)
    for side in (-1, +1):
        b.vwire(M3, side * SLOW_X, slow_bar[1], top if side > 0 else top_tie_y)
    b.label(M3, "slow", SLOW_X, top - 0.1, port=True)
    out_y = latch_p.mid
    for side, name, k in ((-1, "outp", 0), (+1, "outn", 2)):
        x = latch_p.strips[k]
        b.via(x, out_y, 1, 2)
        b.hwire(M2, out_y, x, side * OUT_X)
        b.vwire(M2, side * OUT_X, out_y, top)
        b.label(M2, name, side * OUT_X, top - 0.1, port=True)

    # integration capacitors, mirrored, top plate to its spine through TopVia1
    cap = b.pcell("cmim", w="7u", l="7u")
    b.place(cap, -MIM_X - MIM_SIZE, MIM_Y)
    b.place(cap, MIM_X + MIM_SIZE, MIM_Y, mirror=True)
    strap_y = MIM_Y + MIM_SIZE / 2
    for side in (-1, +1):
        inner = side * (MIM_X + 0.8)
        b.rect(TM1, inner, strap_y - TM1_WIDTH / 2, side * (SPINE_X - 0.63), strap_y + TM1_WIDTH / 2)
        b.square(TV1, side * SPINE_X, strap_y, 0.42)
        b.square(M5, side * SPINE_X, strap_y, 0.62)
        b.via(side * SPINE_X, strap_y, 3, 5, pads=False)
        b.square(M4, side * SPINE_X, strap_y, STACK_PAD)

    return b


LAYER_STYLE = [((31, 0), "#d9d9d9", "NWell"), ((1, 0), "#6aa84f", "Activ"), ((5, 0), "#cc0000", "GatPoly"),
               ((8, 0), "#3d85c6", "Metal1"), ((10, 0), "#e69138", "Metal2"), ((30, 0), "#8e7cc3", "Metal3"),
               ((50, 0), "#c27ba0", "Metal4"), ((36, 0), "#f1c232", "MIM"), ((126, 0), "#45818e", "TopMetal1")]


def picture(b, path=PNG):
    """A small picture of the layout for review."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    dbu = b.layout.dbu
    fig, ax = plt.subplots(figsize=(7.5, 7.5), dpi=100)
    for spec, colour, _ in LAYER_STYLE:
        polys = []
        shapes = b.top.begin_shapes_rec(b.layer(spec))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                poly = shape.polygon.transformed(shapes.trans())
                polys.append([(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()])
            shapes.next()
        alpha = 0.25 if spec in ((36, 0), (126, 0)) else 0.6
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    for spec in [M1, M2, M3]:
        for shape in b.top.shapes(b.layer(spec, PIN)).each():
            if shape.is_text():
                t = shape.text
                ax.annotate(t.string, (t.x * dbu, t.y * dbu), fontsize=7, ha="center",
                            va="top" if t.y * dbu < 1 else "bottom")
    for text, x, y in b.marks:
        ax.annotate(text, (x, y), fontsize=7, ha="center", va="center", color="white", weight="bold")
    box = b.top.dbbox()
    ax.set_xlim(box.left - 1, box.right + 1)
    ax.set_ylim(box.bottom - 1.5, box.top + 1.5)
    ax.set_title("comparator: P path left, N path right, tails on the axis", fontsize=9)
    finish(fig, ax, path, [c for _, c, _ in LAYER_STYLE], [n for _, _, n in LAYER_STYLE], 5, -0.08,
           alpha=0.6)


def main():
    b = draw()
    write(b.layout, GDS)
    picture(b)
    box = b.top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
