#!/usr/bin/env python3
"""Draws cdac_array into build/gds/cdac_array.gds and makes doc/cdac_array_layout.png from it."""
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "cdac_array.gds"
PNG = ROOT / "doc" / "cdac_array_layout.png"

# layer numbers (datatype 0 drawing, 25 text) from the kit's libs.tech/klayout/tech/sg13g2.map
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TV1, TM1, TV2, TM2 = (36, 0), (129, 0), (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = 25

# the array: 512 units a side in 16 rows of 32, unit cells of PX by PY um
ROWS, COLS = 16, 32
PX, PY = 5.0, 6.0
MIM_X, MIM_Y = 1.2, 1.7           # lower left corner of the 2.6 x 2.6 um MIM in its cell
UNIT = 2.6
PLATE = (0.2, 0.2, PX - 0.2, PY - 0.2)   # Metal5 bottom plate: 0.4 um slits, MIM.c 1.0 um
STRIP_Y = (MIM_Y + 0.04, MIM_Y + UNIT - 0.04)   # TopMetal1 row strip, as the kit's PCell draws it
STRIP_X = (MIM_X + 0.04, (COLS - 1) * PX + MIM_X + UNIT - 0.04)   # ends over the first and last units
VMIM_AT = (0.46, 1.72)            # 0.42 um Vmim, 2 x 2 a unit, as the kit's PCell draws them
BAR_X = (PX - 1.0, PX + 0.4)      # Metal4 leg under the slit on the axis side
LEG_W = 0.5                       # Metal4 leg under the slit below
SLOT0, SLOT_PITCH, TRACK_W = 0.45, 0.54, 0.30   # Metal3 track slots in a row
GAP = 11.0                        # axis to the inner edge of a half's dummy ring: the inner trunks
TRUNK_W, TRUNK_PITCH = 0.40, 0.80
JOIN_APART = 1.6                  # extra space between the MSB's join line and b7's
STRAP_OUT = 2.0                   # the TopMetal2 strap ends this far above the dummy ring
LAST_MIM_X = (COLS - 1) * PX + MIM_X + UNIT / 2
BRIDGE_W = 1.64                   # TM1.a
FACE_W = PX - 1.64                # a dummy row's faces, TM1.b apart
AXIS = (COLS + 1) * PX + GAP      # a half's own x of the axis

# bridge columns, gap g between rows g and g + 1
# Magic gives the substrate the fringe of any top-plate edge that faces nothing on its own
# layer, about 20 aF/um, so the rows are joined by short bridges and not by a long spine.
# A bridge couples to the plates it crosses, so the bridges sit on the groups by size.
BRIDGE_COLS = (1, 6, 3, 9, 5, 13, 22, 26, 11, 3, 14, 7, 1, 17, 10)
BRIDGE_SHARE = {"msb": 15, "b7": 7, "b6": 4, "b5": 2, "b4": 1, "b3": 1}

# groups and their unit counts, as the schematic has them
sys.path.insert(0, str(ROOT / "circuits"))
from gen_cdac_array import GROUPS as UNIT_GROUPS  # noqa: E402
from picture import finish  # noqa: E402

GROUPS = [name for name, _ in UNIT_GROUPS]
COUNT = dict(UNIT_GROUPS)

# Tiles of 4 x 4 units, the bottom tile row first. The groups are clustered so that few plates
# of the MSB border another group's: at the second step the lower side's MSB plate rises by
# VREF while every other plate falls by VREF/2, and a coupling between them carries charge
# from VREF into VCM. Each tile row is the point image of another, so every group keeps its
# centroid at the centre of the half. "s" holds b4 to b1, b0 and the termination unit.
TILE = 4
TILE_MAP = ("7765MMMM", "767sMMMM", "MMMMs767", "MMMM5677")
TILE_GROUP = {"M": "msb", "7": "b7", "6": "b6", "5": "b5"}


def assignment():
    """{(row, col): group} for one half, point-symmetric about the half's centre."""
    centre = (ROWS // 2 - 1, COLS // 2 - 1)
    image = lambda r, c: (ROWS - 1 - r, COLS - 1 - c)
    group_of, small = {}, []
    for r in range(ROWS):
        for c in range(COLS):
            tile = TILE_MAP[r // TILE][c // TILE]
            if tile == "s":
                small.append((r, c))
            else:
                group_of[(r, c)] = TILE_GROUP[tile]

    # the small groups, the smallest nearest the centre
    cells = [cell for cell in small if cell < image(*cell) and cell != centre]
    cells.sort(key=lambda rc: -((rc[0] - centre[0] - 0.5) ** 2 + (rc[1] - centre[1] - 0.5) ** 2))
    at = 0
    for name in GROUPS[4:-2]:
        for cell in cells[at:at + COUNT[name] // 2]:
            group_of[cell] = group_of[image(*cell)] = name
        at += COUNT[name] // 2
    group_of[centre], group_of[image(*centre)] = "b0", "term"

    assert at == len(cells) and len(group_of) == ROWS * COLS
    assert all(group_of[cell] == group_of[image(*cell)] for cell in group_of
               if group_of[cell] not in ("b0", "term"))
    return group_of


def bridge_share(group_of):
    """{group: units under a bridge}."""
    share = {}
    for gap, c in enumerate(BRIDGE_COLS):
        for r in (gap, gap + 1):
            share[group_of[(r, c)]] = share.get(group_of[(r, c)], 0) + 1
    return share


class Half:
    """Draws one half in its own coordinates (axis side at large x) and maps them to the chip."""

    def __init__(self, cell, side):
        self.cell, self.side = cell, side
        self.mirror = side == "n"
        self.inner = AXIS

    def x(self, local):
        return local - self.inner if not self.mirror else self.inner - local

    def rect(self, layer, x0, y0, x1, y1):
        a, b = sorted((self.x(x0), self.x(x1)))
        self.cell.add(gdstk.rectangle((a, y0), (b, y1), layer=layer[0], datatype=layer[1]))

    def via(self, layer, cx, cy, size):
        self.rect(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, layer, text, lx, y):
        self.cell.add(gdstk.Label(text, (self.x(lx), y), layer=layer[0], texttype=TEXT))

    def draw(self, group_of):
        top = f"top{self.side}"
        # active units
        for (r, c), group in group_of.items():
            x0, y0 = c * PX, r * PY
            self.unit(x0, y0)
            self.plate(r, c)
            self.via(V3, x0 + PX - 0.3, y0 + self.slot(group), 0.19)
        # top plates: a TopMetal1 strip a row, the bridges, the strap
        for r in range(ROWS):
            y0 = r * PY
            self.rect(TM1, STRIP_X[0], y0 + STRIP_Y[0], STRIP_X[1], y0 + STRIP_Y[1])
        for gap, c in enumerate(BRIDGE_COLS):
            cx = c * PX + MIM_X + UNIT / 2
            self.rect(TM1, cx - BRIDGE_W / 2, gap * PY + STRIP_Y[1] - 0.5, cx + BRIDGE_W / 2,
                      (gap + 1) * PY + STRIP_Y[0] + 0.5)

        # The strap leaves over the top row's inner unit, on the edge that faces the switches
        # and the comparator, so that the wire outside the array stays short.
        strip_y = (ROWS - 1) * PY + MIM_Y + UNIT / 2
        end_y = (ROWS + 1) * PY + STRAP_OUT
        self.via(TV2, LAST_MIM_X, strip_y, 0.9)
        self.rect(TM2, LAST_MIM_X - 1.0, strip_y - 1.0, LAST_MIM_X + 1.0, end_y)
        self.label(TM2, top, LAST_MIM_X, end_y - 1.0)
        # bottom plates: Metal3 tracks out to the Metal2 trunks, which end in the ports
        # Every group has a trunk on the outer side and one on the axis side, and a row's
        # track runs to the nearer, so that no track crosses the other quadrant's plates.
        outer = {g: -PX - 1.0 - k * TRUNK_PITCH for k, g in enumerate(GROUPS)}
        inner = {g: (COLS + 1) * PX + 1.0 + k * TRUNK_PITCH for k, g in enumerate(GROUPS)}
        for r in range(ROWS):
            for group in GROUPS:
                cols = [c for c in range(COLS) if group_of[(r, c)] == group]
                if not cols:
                    continue
                y = r * PY + self.slot(group)
                if sum(cols) / len(cols) < COLS / 2:
                    x0, x1 = outer[group] - 0.25, max(cols) * PX + PX - 0.3 + 0.25
                    self.via(V2, outer[group], y, 0.19)
                else:
                    x0, x1 = min(cols) * PX + PX - 0.3 - 0.25, inner[group] + 0.25
                    self.via(V2, inner[group], y, 0.19)
                self.rect(M3, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)

        # the two trunks of a group meet below the array, the MSB's line apart from the rest
        top_y = (ROWS - 1) * PY + PY - 0.2
        joins = {g: -PY - 1.0 - k * TRUNK_PITCH - (JOIN_APART if k else 0.0) for k, g in enumerate(GROUPS)}
        port_y = min(joins.values()) - 1.5
        for group in GROUPS:
            y = joins[group]
            self.rect(M2, outer[group] - TRUNK_W / 2, port_y, outer[group] + TRUNK_W / 2, top_y)
            self.rect(M2, inner[group] - TRUNK_W / 2, y - 0.25, inner[group] + TRUNK_W / 2, top_y)
            self.rect(M3, outer[group] - 0.25, y - TRUNK_W / 2, inner[group] + 0.25, y + TRUNK_W / 2)
            for x in (outer[group], inner[group]):
                self.via(V2, x, y, 0.19)
            self.label(M2, f"{self.side}_{group}", outer[group], port_y + 0.3)
        self.dummies()

    @staticmethod
    def slot(group):
        return SLOT0 + GROUPS.index(group) * SLOT_PITCH

    def unit(self, x0, y0):
        self.rect(MIM, x0 + MIM_X, y0 + MIM_Y, x0 + MIM_X + UNIT, y0 + MIM_Y + UNIT)
        for vx in VMIM_AT:
            for vy in VMIM_AT:
                self.rect(VMIM, x0 + MIM_X + vx, y0 + MIM_Y + vy, x0 + MIM_X + vx + 0.42, y0 + MIM_Y + vy + 0.42)

    def plate(self, r, c):
        """Metal5 plate and Metal4 legs of cell (r, c), a unit or a dummy. A dummy belongs to
        the edge unit beside it, and the legs of cells of one owner are joined."""
        x0, y0 = c * PX, r * PY
        owner = lambda rr, cc: (min(max(rr, 0), ROWS - 1), min(max(cc, 0), COLS - 1))
        mine = owner(r, c)
        self.rect(M5, x0 + PLATE[0], y0 + PLATE[1], x0 + PLATE[2], y0 + PLATE[3])
        for dy in (-0.5, 0.5):
            self.via(V4, x0 + PX - 0.6, y0 + PY / 2 + dy, 0.19)
        # Metal4 under the slits on the axis side and below, so that no top plate sees the
        # substrate through them
        bottom = y0 - LEG_W / 2 if r > -1 else y0 + 0.25
        top = y0 + PY - LEG_W / 2 - (0.0 if r < ROWS and owner(r + 1, c) == mine else 0.25)
        self.rect(M4, x0 + BAR_X[0], bottom, x0 + BAR_X[1], top)
        if r > -1:
            if c == -1:
                left = x0 + 0.25
            else:
                left = x0 + BAR_X[1] - PX + (0.0 if owner(r, c - 1) == mine else 0.22)
            self.rect(M4, left, bottom, x0 + BAR_X[1], bottom + LEG_W)

    def dummies(self):
        """The ring of dummy units. Each top plate is shorted to its own plate through a
        TopMetal1 pad and a TopVia1 on the ring's outer side."""
        cells = [(r, c) for r in (-1, ROWS) for c in range(-1, COLS + 1)] + \
                [(r, c) for r in range(ROWS) for c in (-1, COLS)]
        for r, c in cells:
            self.plate(r, c)
            x0, y0 = c * PX, r * PY
            self.rect(MIM, x0 + MIM_X, y0 + MIM_Y, x0 + MIM_X + UNIT, y0 + MIM_Y + UNIT)
            mx, my = x0 + MIM_X + UNIT / 2, y0 + MIM_Y + UNIT / 2   # MIM centre
            edge = UNIT / 2 - 0.36 - 0.21      # Vmim centre from the MIM centre, 0.36 inside the MIM
            out = UNIT / 2 + 0.48 + 0.21       # TopVia1 centre, 0.48 outside the MIM
            if r in (-1, ROWS):
                s = -1 if r == -1 else 1
                vx, vy, tx, ty = mx, my + s * edge, mx, my + s * out
            else:
                s = -1 if c == -1 else 1
                vx, vy, tx, ty = mx + s * edge, my, mx + s * out, my
            self.via(VMIM, vx, vy, 0.42)
            self.via(TV1, tx, ty, 0.42)
            # TopMetal1 0.42 um beyond both vias along the pad, 1.64 um wide across it
            along, across = 0.63, 0.82
            mx_, my_ = (along, across) if r not in (-1, ROWS) else (across, along)
            self.rect(TM1, min(vx, tx) - mx_, min(vy, ty) - my_, max(vx, tx) + mx_, max(vy, ty) + my_)
            # a face over the dummy's MIM, so that the active strips' outer edges and ends
            # face TopMetal1 of their own edge units and not the substrate
            half = FACE_W / 2 if r in (-1, ROWS) else UNIT / 2 - 0.04
            self.rect(TM1, mx - half, y0 + STRIP_Y[0], mx + half, y0 + STRIP_Y[1])


def shield(cell):
    """vss along the axis: p+ substrate tie, Metal1 to Metal5 and TopMetal1."""
    y0, y1 = -PY + 0.2, (ROWS + 1) * PY - 0.2
    rect = lambda layer, x0, ya, x1, yb: cell.add(gdstk.rectangle((x0, ya), (x1, yb), layer=layer[0], datatype=layer[1]))
    rect(ACTIV, -0.4, y0 + 0.5, 0.4, y1 - 0.5)
    rect(PSD, -0.7, y0 + 0.2, 0.7, y1 - 0.2)
    y = y0 + 0.7
    while y + 0.16 <= y1 - 0.7:
        rect(CONT, -0.08, y, 0.08, y + 0.16)
        y += 0.5
    for layer in (M1, M2, M3, M4):
        rect(layer, -1.0, y0, 1.0, y1)
    rect(M5, -2.0, y0, 2.0, y1)
    rect(TM1, -1.5, y0, 1.5, y1)
    for via in (V1, V2, V3, V4):
        y = y0 + 0.5
        while y + 0.19 <= y1 - 0.5:
            for x in (-0.6, 0.6):
                rect(via, x - 0.095, y, x + 0.095, y + 0.19)
            y += 1.0
    y = y0 + 1.0
    while y + 0.42 <= y1 - 1.0:
        rect(TV1, -0.21, y, 0.21, y + 0.42)
        y += 2.0
    cell.add(gdstk.Label("vss", (0.0, y1 - 1.0), layer=TM1[0], texttype=TEXT))


def build():
    lib = gdstk.Library("cdac_array", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("cdac_array")
    group_of = assignment()
    assert bridge_share(group_of) == BRIDGE_SHARE
    for side in ("p", "n"):
        Half(cell, side).draw(group_of)
    shield(cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(GDS)
    return cell


COLOURS = {M2: "#4a90d9", M3: "#2ca02c", M4: "#9467bd", M5: "#8c564b", MIM: "#ff7f0e",
           TM1: "#d62728", TM2: "#e3c000", ACTIV: "#17becf"}
GROUP_COLOURS = {"msb": "#ff7f0e", "b7": "#1f77b4", "b6": "#2ca02c", "b5": "#9467bd", "small": "#e377c2",
                 "dummy": "#7f7f7f"}


def unit_group(group_of, x, y):
    """Group of the unit whose MIM is centred at chip (x, y), small groups together."""
    local = x + AXIS if x < 0 else AXIS - x
    r, c = int(y // PY), int(local // PX)
    group = group_of.get((r, c), "dummy")
    return group if group in ("msb", "b7", "b6", "b5", "dummy") else "small"


def picture(cell, path=PNG):
    """A small picture of the layout for review (doc/cdac_array_layout.png)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    fig, ax = plt.subplots(figsize=(12, 5.4), dpi=100)
    for layer, colour in COLOURS.items():
        if layer == MIM:
            continue
        polys = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        alpha = 0.9 if layer == TM2 else 0.45
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha, label=f"{layer[0]}/{layer[1]}"))

    # the MIM units coloured by group
    group_of = assignment()
    mims = [p.points for p in cell.polygons if (p.layer, p.datatype) == MIM]
    colours = [GROUP_COLOURS[unit_group(group_of, *points.mean(axis=0))] for points in mims]
    ax.add_collection(PolyCollection(mims, facecolors=colours, edgecolors="none", alpha=0.9))
    for label in cell.labels:
        if label.text.startswith("top") or label.text in ("vss", "p_msb", "n_msb", "p_term", "n_term"):
            ax.annotate(label.text, label.origin, fontsize=7, ha="center", va="top" if "_" in label.text else "bottom")
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0 - 2, x1 + 2)
    ax.set_ylim(y0 - 4, y1 + 2)
    ax.set_title("cdac_array: P half (left) and N half (right), MSB in two opposite quadrants of each, dummy rings, vss shield on the axis", fontsize=10)
    names = {M2: "Metal2 trunks", M3: "Metal3 tracks", M4: "Metal4 legs", M5: "Metal5 bottom plates",
             TM1: "TopMetal1", TM2: "TopMetal2 strap", ACTIV: "substrate tie"}
    swatches = [COLOURS[k] for k in names] + list(GROUP_COLOURS.values())
    labels = list(names.values()) + ["MIM: msb", "b7", "b6", "b5", "b4 to term", "dummy"]
    finish(fig, ax, path, swatches, labels, 7, -0.13)


def main():
    cell = build()
    picture(cell)
    print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
