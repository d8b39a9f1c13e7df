#!/usr/bin/env python3
"""Draws dac_driver into build/gds/dac_driver.gds and makes doc/dac_driver_layout.png from it."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "dac_driver.gds"
PNG = ROOT / "doc" / "dac_driver_layout.png"

from kit import db, write  # noqa: E402
from picture import finish  # noqa: E402

# layer numbers from the kit's libs.tech/klayout/tech/sg13g2.map; datatype 2 is pin, 25 text
ACTIV, GATPOLY, PSD, CONT, NWELL = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
PIN, TEXT = 2, 25

# bit cells from left to right: (name, up, dn, wcmn, ngcmn, wcmp, ngcmp, wref, wss, wdrv, won, lon)
# as the schematic has them, widths in um
BITS = [
    ("term", "up0", "dn0", 0.5, 1, 1, 1, 0.3, 0.3, 0.3, 0.3, 1),
    ("b0", "up1", "dn1", 0.5, 1, 1, 1, 0.3, 0.3, 0.3, 0.3, 1),
    ("b1", "up2", "dn2", 0.5, 1, 1, 1, 0.3, 0.3, 0.3, 0.3, 1),
    ("b2", "up3", "dn3", 0.8, 1, 1.6, 1, 0.3, 0.3, 0.3, 0.3, 1),
    ("b3", "up4", "dn4", 1.5, 1, 3, 1, 0.4, 0.3, 0.3, 0.3, 1),
    ("b4", "up5", "dn5", 3, 1, 6, 2, 0.8, 0.3, 0.4, 0.3, 0.5),
    ("b5", "up6", "dn6", 5, 1, 10, 2, 1.5, 0.4, 0.6, 0.3, 0.18),
    ("b6", "up7", "dn7", 10, 2, 20, 4, 3, 0.75, 1.2, 0.6, 0.13),
    ("b7", "up8", "dn8", 16, 4, 32, 8, 6, 1.5, 2, 1, 0.13),
]
INSTANCE = {"term": "xterm", "msb": "xmsb", **{f"b{k}": f"xbit{k}" for k in range(8)}}

# rules used below, in um
VIA = 0.19
PAD = 0.29             # metal around a via, 0.05 on every side
STACK_PAD = 0.38       # a metal that only joins two vias needs 0.144 um2
CONTACT_PAD = 0.31     # Metal1 alone on a gate contact needs 0.09 um2
WIRE = 0.29            # tracks and risers, as wide as a via pad
STRIP = 0.2            # Metal1 continuing a device strip
GATE_CONT = 0.35       # gate contact centre from the edge of its active
COLUMN_GAP = 0.44      # active to active between logic columns

# rows and tracks, bottom edge at y = 0
VSS_LOW = (0.4, 1.0)   # substrate tie and Metal1 rail under the logic
IN_TRACK = {"dn": 1.4, "up": 1.9}
N_ROW = 2.8
TRACKS = {"vcm_gate_n": 5.35, "vcm_gate_p": 5.9, "ref_gate": 6.45, "dn_n": 7.0, "vss_gate": 7.55, "cn_s": 8.1}
P_ROW = 8.7
VDD_BAND = (13.2, 14.2)
WELL = (P_ROW - 0.31, VDD_BAND[1] + 0.31)
SWITCH_TOP = 23.6      # the switches hang from here, so every strip reaches its bars alike
SOURCE_BAR = SWITCH_TOP + 0.45
PLATE_BUS = SOURCE_BAR + 1.0
SWITCH_TIE = 3.0       # height of the substrate tie beside the ground switch

# VREF and VCM carry the second step's 3 pC. A 6 um rail of Metal4, Metal5 and TopMetal1
# together is 2.4 mohm per um of row, under 0.4 ohm from end to end.
RAIL_GAP = 0.6
RAILS = [("vref", 6.0), ("vcm", 6.0), ("vss", 3.0)]
RAIL_Y0 = SOURCE_BAR + 0.35
TM1_INSET = 0.52       # TopMetal1 1.64 um apart between rails 0.6 um apart

# output risers: the MSB and b7 carry the largest currents
PLATE_WIDTH = {"msb": 2.0, "b7": 2.0, "b6": 1.0}
BUS_WIDTH = {"msb": 1.0, "b7": 1.0, "b6": 0.6}


def rails():
    """{name: (y0, y1)} of the rail bands above the switches."""
    out, y = {}, RAIL_Y0
    for name, width in RAILS:
        out[name] = (y, y + width)
        y += width + RAIL_GAP
    return out


RAIL = rails()
TOP = RAIL["vss"][1] + 0.3


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("dac_driver")
        self.pcells = {}

    def layer(self, spec, purpose=None):
        return self.layout.layer(spec[0], spec[1] if purpose is None else purpose)

    def rect(self, spec, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, size):
        self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, spec, y, xa, xb, width=WIRE):
        self.rect(spec, min(xa, xb) - width / 2, y - width / 2, max(xa, xb) + width / 2, y + width / 2)

    def vwire(self, spec, x, ya, yb, width=WIRE):
        self.rect(spec, x - width / 2, min(ya, yb) - width / 2, x + width / 2, max(ya, yb) + width / 2)

    def via(self, x, y, lower, upper):
        """Vias from metal lower to metal upper (1 to 5) at (x, y), with their pads."""
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, VIA)
        for level in range(lower, upper + 1):
            self.square(METALS[level - 1], x, y, STACK_PAD if lower < level < upper else PAD)

    def label(self, spec, text, x, y, port=False):
        if port:
            self.top.shapes(self.layer(spec, PIN)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
        self.top.shapes(self.layer(spec, PIN if port else TEXT)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def tie(self, kind, x0, y0, x1, y1):
        """A substrate (ptap1) or NWell (ntap1) tie filling the box; returns its Metal1 box."""
        cell = self.pcell(kind, w=f"{x1 - x0:.3f}u", l=f"{y1 - y0:.3f}u")
        self.place(cell, x0, y0)
        metal = cell.dbbox_per_layer(self.layer(M1))
        return x0 + metal.left, y0 + metal.bottom, x0 + metal.right, y0 + metal.top


class Mos:
    """A kit transistor with the lower left corner of its active at (x0, y0)."""

    def __init__(self, block, kind, w, l, ng, x0, y0):
        self.block, self.kind, self.l, self.ng = block, kind, l, ng
        pitch = l + 0.38
        self.x0, self.x1 = x0, x0 + ng * pitch + 0.3
        self.y0, self.y1 = y0, y0 + w / ng
        self.strips = [x0 + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [x0 + 0.34 + l / 2 + k * pitch for k in range(ng)]
        block.place(block.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x0, y0)

    def extend(self, k, y):
        """Strip k continued in Metal1 to y."""
        edge = self.y1 if y > self.y1 else self.y0
        self.block.vwire(M1, self.strips[k], edge, y, STRIP)

    def contact(self, x, y):
        """Poly from the gates below the active to a contact at (x, y); returns (x, y)."""
        b, l = self.block, self.l
        for g in self.gates:
            b.rect(GATPOLY, g - l / 2, y - 0.15, g + l / 2, self.y0)
        lo = min(self.gates[0] - l / 2, x - 0.15)
        hi = max(self.gates[-1] + l / 2, x + 0.15)
        b.rect(GATPOLY, lo, y - 0.15, hi, y + 0.15)
        b.square(CONT, x, y, 0.16)
        b.square(M1, x, y, CONTACT_PAD)
        return x, y


class Column:
    """One gate of the logic: an NMOS below the channel and, where there is one, a PMOS above
    it on the same poly. Each strip is a rail ('vss', 'vdd') or a net of the channel."""

    def __init__(self, gate, nmos, pmos=None):
        self.gate, self.nmos, self.pmos = gate, nmos, pmos
        self.width = max(spec[1] + 0.68 for spec in (nmos, pmos) if spec)

    def draw(self, b, x0, routes):
        wn, ln, n_roles = self.nmos
        n = Mos(b, "nmos", wn, ln, 1, x0, N_ROW)
        devices = [(n, n_roles)]
        if self.pmos:
            wp, lp, p_roles = self.pmos
            p = Mos(b, "pmos", wp, lp, 1, x0, P_ROW)
            devices.append((p, p_roles))
            neck = min(ln, lp)
            left = x0 + 0.34
            b.rect(GATPOLY, left, n.y1, left + neck, p.y0)

        # strips to the rails and into the channel; strips of one net meet in Metal1 on
        # their track, with a via wherever there is room for one
        stubs = {}
        for dev, roles in devices:
            for k, role in enumerate(roles):
                if role == "vss":
                    dev.extend(k, VSS_LOW[1])
                elif role == "vdd":
                    dev.extend(k, VDD_BAND[0] + 0.1)
                else:
                    dev.extend(k, TRACKS[role])
                    stubs.setdefault(role, []).append(dev.strips[k])
        for net, xs in stubs.items():
            xs = sorted(set(xs))
            b.hwire(M1, TRACKS[net], xs[0], xs[-1])
            placed = []
            for x in xs:
                if all(abs(x - other) >= 0.6 for other in placed):
                    b.via(x, TRACKS[net], 1, 2)
                    placed.append(x)
            routes.setdefault(net, []).extend(placed)

        # gate contact below the NMOS: under its gate when long, else under a strip that
        # does not run down to vss
        if ln >= 0.5:
            x = n.gates[0]
        else:
            x = n.strips[1] if n_roles[1] != "vss" else n.strips[0]
        xc, yc = n.contact(x, N_ROW - GATE_CONT)
        if self.gate in IN_TRACK:
            b.vwire(M1, xc, yc, IN_TRACK[self.gate], STRIP)
            b.via(xc, IN_TRACK[self.gate], 1, 2)
            routes.setdefault(self.gate, []).append(xc)
        else:
            b.via(xc, yc, 1, 3)
            b.vwire(M3, xc, yc, TRACKS[self.gate])
            b.via(xc, TRACKS[self.gate], 2, 3)
            routes.setdefault(self.gate, []).append(xc)
            routes.setdefault(self.gate + "@riser", []).append(xc)
        return xc


def logic_columns(wdrv, won, lon):
    """The bit driver's gates from left to right."""
    return [
        ("vss_gate", Column("dn_n", (0.6, 0.13, ("vss", "vss_gate")), (0.3, 1, ("vdd", "vss_gate")))),
        ("vcm_gate_n", Column("vcm_gate_n", (won, lon, ("vss", "vcm_gate_p")), (2 * wdrv, 0.13, ("vdd", "vcm_gate_p")))),
        (None, Column("up", (wdrv, 0.13, ("vss", "vcm_gate_n")), (won, lon, ("vdd", "cn_s")))),
        (None, Column("dn", (wdrv, 0.13, ("vcm_gate_n", "vss")), (won, lon, ("cn_s", "vcm_gate_n")))),
        (None, Column("dn", (wdrv, 0.13, ("vdd", "vcm_gate_p")))),
        (None, Column("dn", (0.3, 0.13, ("vss", "dn_n")), (0.6, 0.13, ("vdd", "dn_n")))),
        (None, Column("up", (wdrv, 0.13, ("vdd", "vcm_gate_p")))),
        (None, Column("up", (0.3, 3, ("vss", "ref_gate")), (1, 0.13, ("vdd", "ref_gate")))),
    ]


def msb_columns():
    return [
        ("vss_gate", Column("up", (1, 0.13, ("vss", "vss_gate")), (0.3, 1, ("vdd", "vss_gate")))),
        (None, Column("up", (0.5, 1, ("vss", "ref_gate")), (2, 0.13, ("vdd", "ref_gate")))),
    ]


def switch(b, kind, w, l, ng, x0, routes, net, rail):
    """A switch hanging from SWITCH_TOP: gate from below on the net's riser, sources up to the
    bar and the rail's column, drains up to the plate bus. Returns the device."""
    dev = Mos(b, kind, w, l, ng, x0, SWITCH_TOP - w / ng)
    xc = (dev.gates[0] + dev.gates[-1]) / 2 if ng > 1 else dev.gates[0]
    xc, yc = dev.contact(xc, dev.y0 - GATE_CONT)
    b.via(xc, yc, 1, 3)
    routes.setdefault(net, []).append(xc)
    routes.setdefault(net + "@switch", []).append((xc, yc))
    sources = dev.strips[0::2]
    for k in range(0, ng + 1, 2):
        dev.extend(k, SOURCE_BAR)
        b.via(dev.strips[k], SOURCE_BAR, 1, 3)
    b.hwire(M2, SOURCE_BAR, sources[0], sources[-1])
    b.hwire(M3, SOURCE_BAR, sources[0], sources[-1])
    routes.setdefault("@" + rail, []).append((sources[0] - PAD / 2, sources[-1] + PAD / 2))
    for k in range(1, ng + 1, 2):
        dev.extend(k, PLATE_BUS)
        b.via(dev.strips[k], PLATE_BUS, 1, 2)
        routes.setdefault("@plate", []).append(dev.strips[k])
    return dev


def rail_column(b, x0, x1, rail):
    """Metal3 from a source bar up into its rail, with Via3 over the overlap."""
    y0, y1 = RAIL[rail]
    b.rect(M3, x0, SOURCE_BAR - PAD / 2, x1, y1 - 0.2)
    width = x1 - x0
    count = max(1, int((width - 0.3) // 0.5) + 1)
    start = (x0 + x1) / 2 - (count - 1) * 0.25
    y = y0 + 0.35
    while y <= y1 - 0.45:
        for k in range(count):
            b.square(V3, start + k * 0.5, y, VIA)
        y += 0.5


def cell(b, x0, name, columns, switches, ports):
    """One driver: logic in the lower rows, switches above, its plate on the top edge.
    Returns the right edge of the cell."""
    routes = {}
    strap = x0 + 0.35

    # logic
    x = x0 + 1.0
    contact_of = {}
    for out, column in columns:
        xc = column.draw(b, x, routes)
        if out:
            contact_of[out] = xc
        x += column.width + COLUMN_GAP
    logic_right = x - COLUMN_GAP

    # substrate tie and the ground switch under the vss riser of the cell's left edge
    sw_x = contact_of["vss_gate"] - 0.34 - 0.065
    tie = b.tie("ptap1", x0 + 0.1, SWITCH_TOP - SWITCH_TIE, x0 + 0.6, SWITCH_TOP)
    b.via(strap, (tie[1] + tie[3]) / 2, 1, 3)
    devices = []
    for kind, w, l, ng, net, rail, gap in switches:
        dev = switch(b, kind, w, l, ng, sw_x, routes, net, rail)
        devices.append((dev, rail))
        sw_x = dev.x1 + gap
    pmos = [dev for dev, _ in devices if dev.kind == "pmos"]
    well_x0 = min(dev.x0 for dev in pmos) - 0.31
    well_x1 = max(dev.x1 for dev in pmos) + 0.31
    b.rect(NWELL, well_x0, WELL[1] - 0.5, well_x1, SWITCH_TOP + 0.31)
    b.rect(PSD, well_x0 + 0.13, min(dev.y0 for dev in pmos) - 0.3, well_x1 - 0.13, SWITCH_TOP + 0.3)

    # risers from the channel to the switch gates, joined in Metal3 to a riser of the same
    # net from below where the two would crowd
    for net in ("ref_gate", "vss_gate", "vcm_gate_p", "vcm_gate_n"):
        for xc, yc in routes.get(net + "@switch", []):
            y = TRACKS[net]
            b.vwire(M3, xc, y, yc)
            near = [x for x in routes.get(net + "@riser", []) if abs(x - xc) < 0.6]
            if near:
                b.hwire(M3, y, near[0], xc)
            else:
                b.via(xc, y, 2, 3)

    # channel tracks
    for net, points in routes.items():
        if "@" in net or not points:
            continue
        y = IN_TRACK.get(net, TRACKS.get(net))
        if len(points) > 1 or net in IN_TRACK:
            b.hwire(M2, y, min(points), max(points))

    # input pins
    for net, port in ports.items():
        xs = routes[net]
        xp = xs[0]
        b.rect(M3, xp - WIRE / 2, 0.0, xp + WIRE / 2, IN_TRACK[net])
        b.via(xp, IN_TRACK[net], 2, 3)
        b.label(M3, port, xp, 0.1, port=True)

    # sources into their rails, the ground switch's also into the vss riser of the cell's edge
    spans = {}
    for rail in ("vref", "vcm", "vss"):
        for lo, hi in routes.get("@" + rail, []):
            a, c = spans.get(rail, (lo, hi))
            spans[rail] = (min(a, lo), max(c, hi))
    b.rect(M3, strap - 0.25, SOURCE_BAR - PAD / 2, spans["vss"][1], SOURCE_BAR + PAD / 2)
    b.rect(M3, strap - 0.25, VSS_LOW[0], strap + 0.25, RAIL["vss"][1] - 0.2)
    b.via(strap, (VSS_LOW[0] + VSS_LOW[1]) / 2, 1, 3)
    rail_column(b, strap - 0.25, strap + 0.25, "vss")
    for rail, (lo, hi) in spans.items():
        rail_column(b, lo, hi, rail)

    # plate bus and the output to the top edge
    drains = routes["@plate"]
    bus = BUS_WIDTH.get(name, 0.4)
    b.hwire(M2, PLATE_BUS, min(drains), max(drains), bus)
    xp = (min(drains) + max(drains)) / 2
    width = PLATE_WIDTH.get(name, 0.5)
    b.rect(M2, xp - width / 2, PLATE_BUS, xp + width / 2, TOP)
    b.label(M2, "b_msb" if name == "msb" else name, xp, TOP - 0.1, port=True)

    # inner nets that the benches probe
    prefix = INSTANCE[name]
    for net in ("ref_gate", "vss_gate", "vcm_gate_p", "vcm_gate_n"):
        if net in routes:
            b.label(M2, f"{prefix}_{net}", min(routes[net]), TRACKS[net])
    return max(logic_right, well_x1) + 0.6


def bit_switches(wcmn, ngcmn, wcmp, ngcmp, wref, wss):
    return [
        ("nmos", wss, 0.13, 1, "vss_gate", "vss", 0.5),
        ("nmos", wcmn, 0.5, ngcmn, "vcm_gate_n", "vcm", 0.92),
        ("pmos", wcmp, 0.18, ngcmp, "vcm_gate_p", "vcm", 0.5),
        ("pmos", wref, 0.13, 1, "ref_gate", "vref", 0.0),
    ]


def draw():
    b = Block()
    x = 0.0
    for name, up, dn, wcmn, ngcmn, wcmp, ngcmp, wref, wss, wdrv, won, lon in BITS:
        x = cell(b, x, name, logic_columns(wdrv, won, lon),
                 bit_switches(wcmn, ngcmn, wcmp, ngcmp, wref, wss), {"up": up, "dn": dn})
    msb_switches = [("nmos", 4, 0.13, 2, "vss_gate", "vss", 0.92), ("pmos", 12, 0.13, 4, "ref_gate", "vref", 0.0)]
    right = cell(b, x, "msb", msb_columns(), msb_switches, {"up": "msb"})

    # ties and rails along the row
    b.tie("ptap1", 0.0, VSS_LOW[0], right, VSS_LOW[1])
    b.rect(M1, 0.0, VSS_LOW[0], right, VSS_LOW[1])
    b.tie("ntap1", 0.0, VDD_BAND[0], right, VDD_BAND[1])
    b.rect(M1, 0.0, VDD_BAND[0], right, VDD_BAND[1])
    b.rect(M2, 0.0, VDD_BAND[0] + 0.05, right, VDD_BAND[1] - 0.05)
    for xv in range(1, int(right)):
        b.square(V1, xv + 0.5, (VDD_BAND[0] + VDD_BAND[1]) / 2, VIA)
    b.rect(NWELL, -0.31, WELL[0], right + 0.31, WELL[1])
    b.rect(PSD, 0.0, P_ROW - 0.3, right, VDD_BAND[0] - 0.2)
    for name, (y0, y1) in RAIL.items():
        for metal in (M4, M5):
            b.rect(metal, 0.0, y0, right, y1)
        b.rect(TM1, 0.0, y0 + TM1_INSET, right, y1 - TM1_INSET)
        y = y0 + 0.35
        while y <= y1 - 0.35:
            for xv in range(1, int(right)):
                b.square(V4, xv, y, VIA)
            y += 1.0
        y = y0 + TM1_INSET + 0.42 + 0.21
        while y <= y1 - TM1_INSET - 0.63:
            xv = 1.0
            while xv <= right - 1.0:
                b.square(TV1, xv, y, 0.42)
                xv += 1.5
            y += 1.0
        b.label(TM1, name, right - 1.0, (y0 + y1) / 2, port=True)
    b.label(M2, "vdd", right - 1.0, (VDD_BAND[0] + VDD_BAND[1]) / 2, port=True)
    return b


LAYER_STYLE = [(NWELL, "#d9d9d9", "NWell"), (ACTIV, "#6aa84f", "Activ"), (GATPOLY, "#cc0000", "GatPoly"),
               (M1, "#3d85c6", "Metal1"), (M2, "#e69138", "Metal2"), (M3, "#8e7cc3", "Metal3"),
               (M4, "#c27ba0", "Metal4 to TopMetal1 rails")]


def picture(b, path=PNG):
    """A small picture of the layout for review."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = b.layout.dup()
    top = flat.cell("dac_driver")
    top.flatten(True)
    dbu = flat.dbu
    fig, ax = plt.subplots(figsize=(13, 5.2), dpi=100)
    for spec, colour, _ in LAYER_STYLE:
        region = db.Region(top.shapes(flat.layer(*spec))).merged()
        polys = [[(p.x * dbu, p.y * dbu) for p in poly.each_point_hull()] for poly in region.each()]
        alpha = 0.25 if spec in (NWELL, M4) else 0.6
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    for spec in (M2, M3, TM1):
        for shape in top.shapes(flat.layer(spec[0], PIN)).each():
            if shape.is_text():
                t = shape.text
                ax.annotate(t.string, (t.x * dbu, t.y * dbu), fontsize=6, ha="center",
                            va="top" if t.y * dbu < 1 else "bottom", rotation=90 if spec == M3 else 0)
    box = top.dbbox()
    ax.set_xlim(box.left - 1, box.right + 1)
    ax.set_ylim(box.bottom - 3, box.top + 2)
    ax.set_title("dac_driver, one side: term on the left, MSB on the right; logic below, switches and rails above",
                 fontsize=9)
    finish(fig, ax, path, [c for _, c, _ in LAYER_STYLE], [n for _, _, n in LAYER_STYLE], 7, -0.12, alpha=0.6)


def main():
    b = draw()
    write(b.layout, GDS)
    picture(b)
    box = b.top.dbbox()
    print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
