#!/usr/bin/env python3
"""Draws bootstrap_switch into build/gds/bootstrap_switch.gds and makes doc/bootstrap_switch_layout.png from it."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "bootstrap_switch.gds"
PNG = ROOT / "doc" / "bootstrap_switch_layout.png"

from kit import PIN, TEXT, Canvas, db, write  # noqa: E402
from picture import finish  # noqa: E402

# layer numbers from the kit's libs.tech/klayout/tech/sg13g2.map; datatype 2 is pin, 25 text
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, TV1, TM1 = (36, 0), (125, 0), (126, 0)
VIAS = {1: (V1, M1, M2), 2: (V2, M2, M3), 3: (V3, M3, M4), 4: (V4, M4, M5)}

WIDTH, HEIGHT = 77.0, 43.6
CELL = "bootstrap_switch"


class Drawing(Canvas):
    def __init__(self):
        super().__init__(CELL)

    def device(self, kind, x, y, rotate=False, **params):
        cell = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        trans = db.DCplxTrans(1, 90 if rotate else 0, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    # wiring
    def hwire(self, spec, x0, x1, y, w=0.24, ext=None):
        """Wire with square ends, so that two wires meeting at their centre lines make a clean corner."""
        ext = w / 2 if ext is None else ext
        x0, x1 = min(x0, x1) - ext, max(x0, x1) + ext
        self.rect(spec, x0, y - w / 2, x1, y + w / 2)

    def vwire(self, spec, x, y0, y1, w=0.24, ext=None):
        ext = w / 2 if ext is None else ext
        y0, y1 = min(y0, y1) - ext, max(y0, y1) + ext
        self.rect(spec, x - w / 2, y0, x + w / 2, y1)

    def via(self, n, x, y, pad=0.29):
        cut, below, above = VIAS[n]
        self.square(cut, x, y, 0.19)
        self.square(below, x, y, pad)
        self.square(above, x, y, pad)

    def stack(self, x, y, low, high):
        """Vias from Metal`low` up to Metal`high`; the pads between are large enough to stand alone."""
        for n in range(low, high):
            self.via(n, x, y, pad=0.38 if high - low > 1 else 0.29)

    def gate_contact(self, x, y):
        self.rect(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.square(CONT, x, y, 0.16)
        self.square(M1, x, y, 0.30)


class Mos:
    """A kit nmos or pmos; (x, y) is the lower left corner of its Activ."""

    def __init__(self, draw, kind, x, y, w, l, ng=1):
        self.draw, self.x, self.y, self.l, self.ng = draw, x, y, l, ng
        self.finger = w / ng
        self.pitch = l + 0.38
        draw.device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)

    @property
    def top(self):
        return self.y + self.finger

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, i=0):
        return self.x + 0.34 + self.l / 2 + i * self.pitch

    def down(self, i, y, via=True):
        """Strip i continued in Metal1 down to y, with a Via1 there."""
        self.draw.vwire(M1, self.strip(i), y, self.y, 0.16)
        if via:
            self.draw.via(1, self.strip(i), y)

    def up(self, i, y, via=True):
        self.draw.vwire(M1, self.strip(i), self.top, y, 0.16)
        if via:
            self.draw.via(1, self.strip(i), y)

    def bar(self, y0, y1):
        """Poly joining the fingers beyond the top of the Activ."""
        self.draw.rect(GATPOLY, self.gate(0) - self.l / 2, y0, self.gate(self.ng - 1) + self.l / 2, y1)

    def gate_up(self, y=None, finger=0, via=True):
        """Gate contact just above the device on `finger`, with a Metal1 riser up to y."""
        cy = self.top + 0.35
        gx = self.gate(finger)
        if self.ng > 1:
            self.bar(self.top + 0.10, self.top + 0.50)
        else:
            self.draw.rect(GATPOLY, gx - self.l / 2, self.top, gx + self.l / 2, self.top + 0.50)
        self.draw.gate_contact(gx, cy)
        if y is not None:
            self.draw.vwire(M1, gx, cy, y, 0.20)
            if via:
                self.draw.via(1, gx, y)
        return gx, cy


def capacitor(draw, x, y, size):
    """cap_cmim with its MIM's lower left corner at (x, y)."""
    draw.device("cmim", x, y, w=f"{size}u", l=f"{size}u")


def top_plate_exit(draw, x0, y0, x1, y1, via_x, via_y):
    """TopMetal1 from a top plate out to a TopVia1 onto its own Metal5 pad."""
    draw.rect(TM1, x0, y0, x1, y1)
    draw.square(TV1, via_x, via_y, 0.42)
    draw.square(M5, via_x, via_y, 0.62)


def switch_pair(draw):
    """Ms1, Ms2 and Mmid along the bottom edge, Ms2 at the right-hand corner."""
    ms2 = Mos(draw, "nmos", 75.0, 0.2, 10, 0.13, ng=2)
    ms1 = Mos(draw, "nmos", 71.0, 1.2, 30, 0.13, ng=4)
    mmid = Mos(draw, "nmos", 68.2, 1.2, 2, 0.13)

    # output: the port is Ms2's inner drain strip itself, run out to the edge
    x = ms2.strip(1)
    draw.vwire(M1, x, 0.0, ms2.y, 0.16, ext=0)
    draw.label(M1, "vout", x, 0.1, pin=True, size=0.16)

    # midpoint in Metal2 above the output's strip
    y = ms2.top + 0.85
    for i in (0, 2):
        ms2.up(i, y)
    for i in (1, 3):
        draw.via(1, ms1.strip(i), y)
    mmid.up(1, y)
    draw.hwire(M2, mmid.strip(1), ms2.strip(2), y)
    draw.label(M2, "mid", ms1.strip(1), y)

    # Ms2's gate contact on the side away from the output
    ms2.bar(ms2.top + 0.10, ms2.top + 0.40)
    draw.rect(GATPOLY, ms2.x - 0.60, ms2.top + 0.10, ms2.gate(0), ms2.top + 0.40)
    gx, gy = ms2.x - 0.45, ms2.top + 0.25
    draw.gate_contact(gx, gy)
    draw.stack(gx, gy, 1, 3)

    # input: Ms1's sources joined below it
    for i in (0, 2, 4):
        ms1.down(i, 0.75, via=False)
    draw.hwire(M1, 70.05, ms1.strip(4) + 0.08, 0.75, 0.30)
    draw.stack(70.2, 0.75, 1, 3)

    # Ms1's gate to the resistor above it
    ms1.bar(ms1.top + 0.10, ms1.top + 0.40)
    draw.rect(GATPOLY, ms1.gate(3), ms1.top + 0.10, 73.75, ms1.top + 0.40)
    draw.gate_contact(73.6, ms1.top + 0.25)
    draw.device("rppd", 73.45, 10.05, w="0.5u", l="5.5u")
    draw.rect(M1, 73.45, ms1.top + 0.10, 73.75, 9.8)
    draw.label(M1, "g1", 73.6, 9.4)

    # midpoint tie: vcm below, se onto its gate from the left
    mmid.down(0, 0.45)
    draw.rect(M2, mmid.strip(0) - 0.15, 0.0, mmid.strip(0) + 0.15, 0.6)
    draw.label(M2, "vcm", mmid.strip(0), 0.3, pin=True)
    draw.rect(GATPOLY, 67.7, mmid.top + 0.10, mmid.gate(0) + 0.065, mmid.top + 0.40)
    draw.gate_contact(67.85, mmid.top + 0.25)
    draw.stack(67.85, mmid.top + 0.25, 1, 3)
    return gy


def gate_drive(draw, gate_y):
    """Row of NMOS under the gate (sources and drains to the tracks below, gates above),
    the bootstrap PMOS in their own well at cbt, and the cascoded pull-down Moffc."""
    base = 11.0
    mcbb = Mos(draw, "nmos", 62.6, base, 2, 0.13)
    mp1 = Mos(draw, "nmos", 64.2, base, 1, 0.13)
    mp1c = Mos(draw, "nmos", 65.6, base, 1, 0.13)
    mp2 = Mos(draw, "nmos", 67.0, base, 0.5, 1.0)
    mmin = Mos(draw, "nmos", 69.54, base, 4, 0.13)

    # tracks below the row: cbb 9.3, pc 9.9, p 10.5
    for dev, i in ((mcbb, 1), (mp1, 0), (mp2, 0), (mmin, 0)):
        dev.down(i, 9.3)
    draw.hwire(M2, 59.1, mmin.strip(0), 9.3)
    draw.label(M2, "cbb", 60.5, 9.3)
    mp1.down(1, 9.9)
    mp1c.down(0, 9.9)
    draw.hwire(M2, mp1.strip(1), mp1c.strip(0), 9.9)
    draw.label(M2, "pc", mp1.strip(1), 9.9)
    mp1c.down(1, 10.5)
    mp2.down(1, 10.5)
    draw.hwire(M2, mp1c.strip(1), mp2.strip(1), 10.5)
    draw.via(2, 66.5, 10.5)

    # Mcbb's source to the substrate tie column
    draw.rect(M1, 61.17, base + 0.15, mcbb.strip(0) + 0.08, base + 0.45)

    # Min's source on the input spine
    draw.stack(mmin.strip(1), 13.0, 1, 3)

    # gates up: g 15.83, vdd 16.5, sample 17.1, se 17.7
    mp2.gate_up(15.83)
    mmin.gate_up(15.83)
    draw.hwire(M2, mp2.gate(), 74.55, 15.83)
    draw.via(1, 73.7, 15.83)
    draw.rect(M1, 73.47, 15.68, 73.93, 15.98)
    mp1c.gate_up(16.5, via=False)
    mp1.gate_up(17.1)
    draw.hwire(M2, 62.0, mp1.gate(), 17.1)
    draw.via(2, 62.0, 17.1)
    mcbb.gate_up(17.7)
    draw.hwire(M2, mcbb.gate(), 67.85, 17.7)
    draw.via(2, 67.85, 17.7)

    # bootstrap PMOS in the cbt well
    base = 19.6
    draw.rect(NWELL, 62.9, 19.25, 69.6, 23.95)
    # a tie along the whole well, so that its buried layer and the one the deck derives
    # from a large well make one shape with no neck (NBL.a)
    draw.device("ntap1", 63.2, base, w="1u", l="4u")
    mchg = Mos(draw, "pmos", 65.0, base, 1, 0.13)
    mpu = Mos(draw, "pmos", 66.6, base, 0.5, 0.26)
    mtop = Mos(draw, "pmos", 68.4, base, 4, 0.13)

    # cbt 18.9 from the bootstrap capacitor's top plate
    draw.vwire(M1, 63.7, 18.9, base + 0.5, 0.3)
    draw.via(1, 63.7, 18.9)
    for dev in (mchg, mpu, mtop):
        dev.down(0, 18.9)
    draw.hwire(M2, 60.35, mtop.strip(0), 18.9)
    draw.vwire(M2, 60.35, 18.9, 22.0)
    draw.label(M2, "cbt", 61.0, 18.9)

    # g 18.3 from Mtop's drain, p from Mpu's drain, vdd from Mchg's drain down to 16.5
    mtop.down(1, 18.3)
    draw.hwire(M2, mtop.strip(1), 74.55, 18.3)
    mpu.down(1, 18.3)
    draw.hwire(M2, 66.5, mpu.strip(1), 18.3)
    draw.via(2, 66.5, 18.3)
    mchg.down(1, 16.5)
    draw.rect(M1, mchg.strip(1), 16.355, mp1c.gate(), 16.645)
    draw.hwire(M2, mchg.strip(1), 73.0, 16.5)
    draw.via(2, 73.0, 16.5)

    # gates up: g 24.3, p 24.9
    mchg.gate_up(24.3)
    mpu.gate_up(24.3)
    mtop.gate_up(24.9)
    draw.hwire(M2, 66.5, mtop.gate(), 24.9)
    draw.via(2, 66.5, 24.9)
    draw.label(M2, "p", 67.5, 24.9)

    # Moffc: drain on g, sources on sd, gate on vdd
    moffc = Mos(draw, "nmos", 75.0, base, 16, 0.26, ng=2)
    draw.via(1, moffc.strip(1), 24.3)
    draw.hwire(M2, mchg.gate(), moffc.strip(1), 24.3)
    for i in (0, 2):
        draw.via(1, moffc.strip(i), 21.0)
    draw.hwire(M2, moffc.strip(0), moffc.strip(2), 21.0)
    draw.via(2, moffc.strip(2), 21.0)
    moffc.bar(moffc.top + 0.10, moffc.top + 0.50)
    gx, gy = (moffc.gate(0) + moffc.gate(1)) / 2, moffc.top + 0.35
    draw.gate_contact(gx, gy)
    draw.via(1, gx, gy)
    draw.hwire(M2, 73.0, gx, gy)
    draw.via(2, 73.0, gy)

    # the gate net's spine
    for y in (15.83, 18.3, 24.3):
        draw.via(2, 74.55, y)
    draw.vwire(M3, 74.55, gate_y, 24.3)
    draw.label(M3, "g", 74.55, 12.0)


def logic(draw):
    """Inverter chain sample -> sb -> sd -> se -> sf -> si -> sh from right to left, with Mq.
    NMOS tops and PMOS bottoms face a 1.8 um gap, which holds the gate contacts and the chain."""
    top_n, bottom_p, chain = 37.4, 39.2, 38.3
    rail_vss, rail_vdd = 32.1, 42.5
    q_track = 33.8

    draw.device("ptap1", 27.6, 31.8, w="33.1u", l="0.6u")
    draw.rect(NWELL, 42.5, 38.85, 59.0, 43.3)
    draw.device("ntap1", 42.8, 42.0, w="16u", l="1u")
    draw.rect(M1, 58.0, 42.1, WIDTH - 0.2, 42.9)

    def inverter(x, wn, wp, lp=0.13, q_source=False, name=None):
        n = Mos(draw, "nmos", x, top_n - wn, wn, 0.13)
        p = Mos(draw, "pmos", x, bottom_p, wp, lp)
        draw.vwire(M1, n.strip(0), top_n, bottom_p, 0.16)
        if q_source:
            n.down(1, q_track)
        else:
            n.down(1, rail_vss, via=False)
        p.up(1, rail_vdd, via=False)
        draw.rect(GATPOLY, n.gate() - 0.065, top_n, n.gate() + 0.065, bottom_p)
        pad = x + (0.84 if lp > 0.5 else 0.66)
        draw.rect(GATPOLY, n.gate() - 0.065, chain - 0.15, pad + 0.15, chain + 0.15)
        draw.gate_contact(pad, chain)
        return n.strip(0), pad

    # (link, pad) of each stage, right to left
    mi1 = inverter(57.5, 1, 2)

    mi2n = Mos(draw, "nmos", 54.8, top_n - 4, 8, 0.13, ng=2)
    mi2p = Mos(draw, "pmos", 55.31, bottom_p, 1, 0.13)
    draw.vwire(M1, mi2n.strip(1), top_n, bottom_p, 0.16)
    for i in (0, 2):
        draw.via(1, mi2n.strip(i), q_track)
    mi2p.up(1, rail_vdd, via=False)
    mi2n.bar(top_n + 0.10, top_n + 0.40)
    draw.rect(GATPOLY, mi2n.gate(1) - 0.065, top_n, mi2n.gate(1) + 0.065, bottom_p)
    draw.rect(GATPOLY, mi2n.gate(1) - 0.065, chain - 0.15, 56.15, chain + 0.15)
    draw.gate_contact(56.0, chain)
    mi2 = (mi2n.strip(1), 56.0)

    mi3 = inverter(52.4, 1, 0.5, lp=1.0)
    mi4 = inverter(50.2, 1, 0.3, q_source=True)

    mq = Mos(draw, "nmos", 47.6, top_n - 4, 8, 0.13, ng=2)
    for i in (0, 2):
        mq.down(i, rail_vss, via=False)
    draw.via(1, mq.strip(1), q_track)
    mq.bar(top_n + 0.10, top_n + 0.40)
    draw.rect(GATPOLY, mq.gate(1) - 0.065, top_n, mq.gate(1) + 0.065, chain + 0.15)
    draw.rect(GATPOLY, mq.gate(1) - 0.065, chain - 0.15, 48.95, chain + 0.15)
    draw.gate_contact(48.8, chain)

    mi5 = inverter(45.4, 0.3, 0.6)
    mi6 = inverter(43.2, 0.5, 1)

    # the chain in Metal1 along the gap
    stages = [mi1, mi2, mi3, mi4, mi5, mi6]
    names = ["sb", "sd", "se", "sf", "si"]
    for (link, _), (_, pad), name in zip(stages, stages[1:], names):
        draw.hwire(M1, pad, link, chain, 0.20)
        draw.label(M1, name, (pad + link) / 2, chain)

    # input from the sample spine, output sh to Ck
    draw.hwire(M1, mi1[1], 62.1, chain, 0.20)
    draw.vwire(M1, 62.0, chain, 39.6, 0.20)
    draw.stack(62.0, 39.6, 1, 3)
    draw.hwire(M1, 42.6, mi6[0], chain, 0.20)
    draw.via(1, 42.6, chain)
    draw.hwire(M2, 24.8, 42.6, chain)
    draw.label(M2, "sh", 40.0, chain)

    # q along the NMOS row, from Ck's bottom plate
    draw.hwire(M2, 23.3, mi2n.strip(2), q_track)
    draw.label(M2, "q", 30.0, q_track)

    # sd, se and sb out to the right in Metal2
    draw.via(1, mi2[0], 37.75)
    draw.hwire(M2, mi2[0], 76.43, 37.75)
    draw.via(2, 76.43, 37.75)
    draw.via(1, mi3[0], 38.3)
    draw.hwire(M2, mi3[0], 67.85, 38.3)
    draw.via(2, 67.85, 38.3)
    draw.via(1, mi1[0], 38.85)
    draw.hwire(M2, mi1[0], 64.5, 38.85)
    draw.via(2, 64.5, 38.85)

    # vdd pin on the rail
    draw.via(1, 50.0, rail_vdd)
    draw.rect(M2, 49.85, rail_vdd, 50.15, HEIGHT)
    draw.label(M2, "vdd", 50.0, HEIGHT - 0.3, pin=True)


def capacitors(draw):
    # Cres (q over vss) and Cb (cbt over cbb) along the bottom edge
    capacitor(draw, 0.6, 0.6, 26)
    capacitor(draw, 28.8, 0.6, 30)

    # Cres's top plate up onto a tab of Ck's bottom plate
    top_plate_exit(draw, 12.0, 25.0, 14.0, 28.7, 13.0, 28.0)
    capacitor(draw, 12.0, 31.0, 11)
    draw.rect(M5, 12.69, 27.69, 13.31, 30.5)
    draw.stack(23.3, 33.8, 2, 5)

    # Ck's top plate to sh
    top_plate_exit(draw, 22.0, 37.3, 25.5, 39.3, 24.8, 38.3)
    draw.stack(24.8, 38.3, 2, 5)

    # Cres's bottom plate to the vss rail
    draw.stack(26.9, 26.0, 2, 5)
    draw.hwire(M2, 26.9, 27.9, 26.0)
    draw.vwire(M2, 27.9, 26.0, 32.1)
    draw.via(1, 27.9, 32.1)

    # Cb's top plate to cbt, bottom plate to cbb
    top_plate_exit(draw, 57.0, 21.0, 61.0, 23.0, 60.35, 22.0)
    draw.stack(60.35, 22.0, 2, 5)
    draw.label(TM1, "cbt", 59.0, 22.0)
    for y in (9.05, 9.55):
        draw.square(V4, 59.1, y, 0.19)
    draw.rect(M4, 58.95, 8.85, 59.25, 9.75)
    draw.stack(59.1, 9.3, 2, 4)
    draw.label(M5, "cbb", 44.0, 0.3)

    # Ckick: sb over p
    capacitor(draw, 63.0, 29.6, 3.5)
    top_plate_exit(draw, 63.5, 31.0, 65.5, 35.0, 64.5, 34.3)
    draw.stack(64.5, 34.3, 2, 5)
    draw.vwire(M3, 64.5, 34.3, 38.85)
    draw.stack(66.5, 29.3, 3, 5)
    draw.vwire(M3, 66.5, 10.5, 29.3)

    # Cse: se over vss
    capacitor(draw, 71.5, 29.0, 3.5)
    top_plate_exit(draw, 68.8, 30.0, 72.5, 32.0, 69.5, 31.0)
    draw.stack(69.5, 31.0, 2, 5)
    draw.hwire(M2, 67.85, 69.5, 31.0)
    draw.via(2, 67.85, 31.0)
    draw.stack(71.2, 28.7, 3, 5)
    draw.hwire(M4, 61.25, 71.2, 28.7)
    draw.stack(61.25, 28.7, 1, 4)


def spines(draw):
    """Metal3 verticals of the right-hand column and the ports on the top edge."""
    draw.vwire(M3, 62.0, 17.1, HEIGHT, ext=0)
    draw.label(M3, "sample", 62.0, HEIGHT - 0.3, pin=True)
    draw.vwire(M3, 67.85, 3.35, 38.3)
    draw.label(M3, "se", 67.85, 20.0)
    draw.vwire(M3, 70.2, 0.75, HEIGHT, ext=0)
    draw.label(M3, "vin", 70.2, HEIGHT - 0.3, pin=True)
    draw.vwire(M3, 73.0, 16.5, 42.5)
    draw.stack(73.0, 42.5, 1, 3)
    draw.vwire(M3, 76.43, 21.0, 37.75)
    draw.label(M3, "sd", 76.43, 30.0)


def ties(draw):
    """Substrate tie column beside the right-hand column, joined to the logic's vss rail."""
    draw.device("ptap1", 61.0, 0.5, w="0.5u", l="30.7u")
    draw.rect(M1, 60.5, 31.0, 61.33, 32.2)
    draw.vwire(M1, 61.25, 0.3, 1.0, 0.16)
    draw.via(1, 61.25, 0.45)
    draw.rect(M2, 61.1, 0.0, 61.4, 0.6)
    draw.label(M2, "vss", 61.25, 0.3, pin=True)


def build():
    draw = Drawing()
    capacitors(draw)
    gate_drive(draw, switch_pair(draw))
    logic(draw)
    spines(draw)
    ties(draw)
    write(draw.layout, GDS)
    return draw


COLOURS = [(NWELL, "#c8e6c9", "NWell"), (ACTIV, "#17becf", "Activ"), (GATPOLY, "#d62728", "GatPoly"),
           (M1, "#1f77b4", "Metal1"), (M2, "#9467bd", "Metal2"), (M3, "#2ca02c", "Metal3"),
           (M5, "#8c564b", "Metal5 (bottom plates)"), (TM1, "#ff7f0e", "TopMetal1 (top plates)")]


def picture(draw, path=PNG):
    """A small picture of the layout for review (doc/bootstrap_switch_layout.png)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = draw.layout.dup()
    cell = flat.cell(CELL)
    cell.flatten(True)
    fig, ax = plt.subplots(figsize=(11, 7.0), dpi=100)
    for spec, colour, _ in COLOURS:
        region = db.Region(cell.shapes(flat.layer(*spec))).merged()
        polys = [[(pt.x * flat.dbu, pt.y * flat.dbu) for pt in poly.each_point_hull()] for poly in region.each()]
        alpha = 0.25 if spec in (M5, TM1, NWELL) else 0.6
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    texts = {}
    for spec in (M1, M2, M3, M5, TM1):
        for purpose in (PIN, TEXT):
            for shape in cell.shapes(flat.layer(spec[0], purpose)).each():
                if shape.is_text() and shape.text.string not in texts:
                    texts[shape.text.string] = (shape.text.x * flat.dbu, shape.text.y * flat.dbu)
    for text, (x, y) in texts.items():
        ax.annotate(text, (x, y), fontsize=7, ha="center", va="center",
                    bbox=dict(boxstyle="round,pad=0.1", fc="white", ec="none", alpha=0.7))
    for text, (x, y) in (("Cres", (13.6, 13.6)), ("Cb", (43.8, 15.6)), ("Ck", (17.5, 36.5)),
                         ("Ckick", (64.75, 31.35)), ("Cse", (73.25, 30.75))):
        ax.annotate(text, (x, y), fontsize=11, ha="center", va="center", color="#5d4037")
    ax.set_xlim(-1, WIDTH + 1)
    ax.set_ylim(-1, HEIGHT + 1)
    ax.set_title(f"bootstrap_switch, {WIDTH:g} x {HEIGHT:g} um: output on the bottom edge at Ms2 (lower right), input on the top edge")
    finish(fig, ax, path, [colour for _, colour, _ in COLOURS], [name for _, _, name in COLOURS],
           8, -0.09, alpha=0.6)


def main():
    draw = build()
    picture(draw)
    print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
