#!/usr/bin/env python3
"""Draws vcm_divider into build/gds/vcm_divider.gds and makes doc/vcm_divider_layout.png from it."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "vcm_divider.gds"
PNG = ROOT / "doc" / "vcm_divider_layout.png"

from kit import PIN, TEXT, Canvas, db, write  # noqa: E402
from picture import finish  # noqa: E402

# layer numbers from the kit's libs.tech/klayout/tech/sg13g2.map; datatype 2 is pin, 25 text
ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, TV1, TM1 = (36, 0), (125, 0), (126, 0)
VIAS = {1: (V1, M1, M2), 2: (V2, M2, M3), 3: (V3, M3, M4), 4: (V4, M4, M5)}

CELL = "vcm_divider"

# capacitors: 70 um MIMs in two columns and two rows on one Metal5 plane (vss)
CAP = 70.0
CAP_GAP = 2.0                      # MIM to MIM; TopMetal1 plates 2.7 um apart (TM1.b 1.64)
PLATE_INSET = 0.35                 # the PCell's TopMetal1 inside its MIM
PLANE_Y = 30.0                     # bottom edge of the Metal5 plane
CAP_X = (0.6, 0.6 + CAP + CAP_GAP)
CAP_Y = (PLANE_Y + 0.6, PLANE_Y + 0.6 + CAP + CAP_GAP)
WIDTH = CAP_X[1] + CAP + 0.6
HEIGHT = CAP_Y[1] + CAP + 0.6

# resistor row: ten rppd units (w 1 um, l 18.2 um) at a 2 um pitch, dummies in slots 0 and 9
RES_W, RES_L, PITCH = 1.0, 18.2, 2.0
ROW_X = WIDTH / 2 - 9.5            # slot 0's left edge, so that the row is centred
ROW_Y = 4.0
# Slots 1 to 8 hold T1 B1 T2 T3 B2 T4 B3 T5 (T above the tap, B below). Five against three
# can't share a centroid in eight slots. This order leaves the two centroids 0.27 of a pitch
# apart, the least there is, and keeps the B units spread along the row.
ORDER = ("T1", "B1", "T2", "T3", "B2", "T4", "B3", "T5")
# (bottom net, top net) of each unit, the chain running vref - T1 .. T5 - vcm - B1 .. B3 - vss
ENDS = {"T1": ("vref", "mid1"), "T2": ("mid2", "mid1"), "T3": ("mid2", "mid3"), "T4": ("mid4", "mid3"),
        "T5": ("mid4", "vcm"), "B1": ("mid5", "vcm"), "B2": ("mid5", "mid6"), "B3": ("vss", "mid6")}

# Metal2 tracks above and below the row, by net
TOP_TRACK = {"mid1": ROW_Y + 19.4, "mid6": ROW_Y + 19.4, "mid3": ROW_Y + 20.2, "vcm": ROW_Y + 21.0}
BOTTOM_TRACK = {"mid2": ROW_Y - 1.2, "mid4": ROW_Y - 1.2, "mid5": ROW_Y - 2.0, "vref": ROW_Y - 2.8,
                "vss": ROW_Y - 3.6}

# substrate tie columns on both sides of the row
TIE_W, TIE_Y0, TIE_Y1 = 1.0, 0.0, ROW_Y + 19.0
TIE_X = (ROW_X - 2.0, ROW_X + 9 * PITCH + RES_W + 1.0)

# where the tap and vref rise to TopMetal1, and where vss meets the plane
VCM_UP = (ROW_X + 9 * PITCH + 5.0, 27.3)
VREF_UP = (ROW_X - 5.0, 27.3)


class Drawing(Canvas):
    def __init__(self):
        super().__init__(CELL)

    def device(self, kind, x, y, **params):
        cell = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, x, y)))

    def hwire(self, spec, x0, x1, y, w=0.3):
        self.rect(spec, min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vwire(self, spec, x, y0, y1, w=0.3):
        self.rect(spec, x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)

    def via(self, n, x, y, pad=0.38):
        cut, below, above = VIAS[n]
        self.square(cut, x, y, 0.19)
        self.square(below, x, y, pad)
        self.square(above, x, y, pad)

    def stack(self, x, y, low, high):
        for n in range(low, high):
            self.via(n, x, y)

    def top_via(self, x, y):
        """TopVia1 onto a Metal5 pad."""
        self.square(TV1, x, y, 0.42)
        self.square(M5, x, y, 0.62)


def slot_x(slot):
    """Centre of the unit in a slot."""
    return ROW_X + slot * PITCH + RES_W / 2


def resistors(draw):
    for slot in range(10):
        draw.device("rppd", ROW_X + slot * PITCH, ROW_Y, w=f"{RES_W}u", l=f"{RES_L}u")
    bottom_pad, top_pad = ROW_Y - 0.28, ROW_Y + RES_L + 0.28

    # each unit's ends to its tracks: Metal1 risers, Metal2 tracks
    ends = {}
    for slot, unit in enumerate(ORDER, start=1):
        bottom, top = ENDS[unit]
        ends.setdefault((bottom, False), []).append(slot)
        ends.setdefault((top, True), []).append(slot)
    for (net, up), slots in ends.items():
        y = TOP_TRACK[net] if up else BOTTOM_TRACK[net]
        for slot in slots:
            draw.vwire(M1, slot_x(slot), top_pad if up else bottom_pad, y)
            draw.via(1, slot_x(slot), y)
        if len(slots) > 1:
            draw.hwire(M2, slot_x(min(slots)), slot_x(max(slots)), y)
            if net != "vcm":
                draw.label(M2, net, (slot_x(min(slots)) + slot_x(max(slots))) / 2, y)

    # dummies: both ends onto the tie beside them
    for slot, tie in ((0, TIE_X[0]), (9, TIE_X[1])):
        for y in (bottom_pad, top_pad):
            draw.hwire(M1, slot_x(slot), tie + TIE_W / 2, y)

    # vss along the bottom from tie to tie, through B3's end
    y = BOTTOM_TRACK["vss"]
    draw.hwire(M2, TIE_X[0] + TIE_W / 2, TIE_X[1] + TIE_W / 2, y)
    for tie in TIE_X:
        draw.via(1, tie + TIE_W / 2, y)
    draw.label(M2, "vss", TIE_X[0] + TIE_W / 2 + 1.0, y)

    # tap out to the right, vref out to the left, each up to its own Metal5 pad
    x, y = VCM_UP
    draw.hwire(M2, slot_x(ORDER.index("T5") + 1), x, TOP_TRACK["vcm"])
    draw.vwire(M2, x, TOP_TRACK["vcm"], y)
    draw.stack(x, y, 2, 5)
    draw.label(M2, "vcm", slot_x(5), TOP_TRACK["vcm"])
    x, y = VREF_UP
    draw.hwire(M2, slot_x(1), x, BOTTOM_TRACK["vref"])
    draw.vwire(M2, x, BOTTOM_TRACK["vref"], y)
    draw.stack(x, y, 2, 5)
    draw.label(M2, "vref", x, 10.0)


def ties(draw):
    """ptap1 columns beside the row, joined to the plane at the top of the right-hand one."""
    for x in TIE_X:
        draw.device("ptap1", x, TIE_Y0, w=f"{TIE_W}u", l=f"{TIE_Y1 - TIE_Y0}u")
    x, y = TIE_X[1] + TIE_W / 2, PLANE_Y + 1.0
    draw.vwire(M1, x, TIE_Y1 - 0.5, y, w=0.6)
    draw.stack(x, y, 1, 5)


def capacitors(draw):
    """Cvref lower left, Cvcm1 lower right, Cvcm2 upper right, Cvcm3 upper left."""
    for x in CAP_X:
        for y in CAP_Y:
            draw.device("cmim", x, y, w=f"{CAP}u", l=f"{CAP}u")

    # bottom plates: one Metal5 plane under all four
    draw.rect(M5, 0.0, PLANE_Y, WIDTH, HEIGHT)
    draw.label(M5, "vss", WIDTH - 1.0, PLANE_Y + 1.0, pin=True, size=2.0)

    # VCM's three top plates joined across the gaps in TopMetal1, full width, so the
    # second step's charge meets a few milliohms
    plate = lambda x0, y0: (x0 + PLATE_INSET, y0 + PLATE_INSET, x0 + CAP - PLATE_INSET, y0 + CAP - PLATE_INSET)
    right_low, right_high, left_high = plate(CAP_X[1], CAP_Y[0]), plate(CAP_X[1], CAP_Y[1]), plate(CAP_X[0], CAP_Y[1])
    draw.rect(TM1, right_low[0], right_low[3], right_low[2], right_high[1])
    draw.rect(TM1, left_high[2], left_high[1], right_high[0], left_high[3])

    # ports on the plates: vcm on the right edge, vref on the left
    left_low = plate(CAP_X[0], CAP_Y[0])
    draw.label(TM1, "vcm", right_low[2] - 1.0, 65.5, pin=True, size=2.0)
    draw.label(TM1, "vref", left_low[0] + 1.0, 65.5, pin=True, size=2.0)

    # the tap and vref come up outside the plane, on TopMetal1 tabs from the plates
    for (x, y), plate_box in ((VCM_UP, right_low), (VREF_UP, left_low)):
        draw.top_via(x, y)
        draw.rect(TM1, x - 1.0, y - 1.0, x + 1.0, plate_box[1])


def build():
    draw = Drawing()
    capacitors(draw)
    resistors(draw)
    ties(draw)
    write(draw.layout, GDS)
    return draw


COLOURS = [(ACTIV, "#17becf", "Activ (ties)"), (POLYRES, "#d62728", "rppd"), (M1, "#1f77b4", "Metal1"),
           (M2, "#9467bd", "Metal2"), (M5, "#8c564b", "Metal5 (bottom plates, vss)"),
           (TM1, "#ff7f0e", "TopMetal1 (top plates)")]


def picture(draw, path=PNG):
    """A small picture of the layout for review, with the resistor row enlarged beside it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = draw.layout.dup()
    cell = flat.cell(CELL)
    cell.flatten(True)
    fig, (whole, row) = plt.subplots(1, 2, figsize=(11, 6.2), dpi=100, gridspec_kw={"width_ratios": [1.3, 1]})
    for ax in (whole, row):
        for spec, colour, _ in COLOURS:
            region = db.Region(cell.shapes(flat.layer(*spec))).merged()
            polys = [[(pt.x * flat.dbu, pt.y * flat.dbu) for pt in poly.each_point_hull()] for poly in region.each()]
            alpha = 0.3 if spec in (M5, TM1) else 0.7
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))

    names = {"Cvref": (CAP_X[0] + 35, CAP_Y[0] + 35), "Cvcm1": (CAP_X[1] + 35, CAP_Y[0] + 35),
             "Cvcm2": (CAP_X[1] + 35, CAP_Y[1] + 35), "Cvcm3": (CAP_X[0] + 35, CAP_Y[1] + 35)}
    for text, (x, y) in names.items():
        whole.annotate(text, (x, y), fontsize=11, ha="center", va="center", color="#5d4037")
    for text, x, y in (("vref", CAP_X[0] + 6, 65.5), ("vcm", WIDTH - 6, 65.5), ("vss", WIDTH - 5, PLANE_Y + 3)):
        whole.annotate(text, (x, y), fontsize=8, ha="center", va="center",
                       bbox=dict(boxstyle="round,pad=0.1", fc="white", ec="none", alpha=0.7))
    whole.set_xlim(-2, WIDTH + 2)
    whole.set_ylim(-2, HEIGHT + 2)
    whole.set_title(f"vcm_divider, {WIDTH:g} x {HEIGHT:g} um", fontsize=9)

    for slot, unit in enumerate(("D",) + ORDER + ("D",)):
        row.annotate(unit, (slot_x(slot), ROW_Y + RES_L / 2), fontsize=7, ha="center", va="center",
                     rotation=90, bbox=dict(boxstyle="round,pad=0.1", fc="white", ec="none", alpha=0.8))
    row.set_xlim(TIE_X[0] - 6, TIE_X[1] + 7)
    row.set_ylim(-1, PLANE_Y + 1.5)
    row.set_title("resistor row: T above the tap, B below, D dummies", fontsize=9)
    finish(fig, row, path, [colour for _, colour, _ in COLOURS], [name for _, _, name in COLOURS],
           3, -0.12, alpha=0.6)


def main():
    draw = build()
    picture(draw)
    print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
