#!/usr/bin/env python3
"""Measures the SG13G2 rules LU.b and the wide-metal spacings on a GDS file."""
import argparse
import bisect
import sys
from pathlib import Path

import gdstk

ACTIV, NWELL, PSD, NSD, NSD_BLOCK = (1, 0), (31, 0), (14, 0), (7, 0), (7, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
# (rule, wider than W, parallel run over L, spacing at least S), in um
# A line is wider than W where a W square does not pass through it: the layer shrunk by W/2
# and grown back, as the kit's KLayout deck does. Only Manhattan edges are measured.
WIDE_RULES = {"Metal1": [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)],
              **{f"Metal{n}": [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.60)] for n in range(2, 6)},
              "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.00)]}
# LU.b: N+ Activ (Activ and nSD, nSD being NOT (pSD OR nSD:block) OR nSD:drawing, layout
# rules section 4.2) outside an NWell lies within 20 um of p+ Activ outside an NWell
LU_B_UM = 20.0
EPS = 1e-4


def polygons(cell, layer):
    return [p for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


def merged(polys):
    return gdstk.boolean(polys, [], "or", precision=1e-4) if polys else []


def subtract(a, b):
    if not a:
        return []
    return gdstk.boolean(a, b, "not", precision=1e-4) if b else merged(a)


def intersect(a, b):
    return gdstk.boolean(a, b, "and", precision=1e-4) if a and b else []


def area(polys):
    return sum(abs(p.area()) for p in polys)


def box(polys):
    xs = [x for p in polys for x, _ in p.points]
    ys = [y for p in polys for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)


def check_lu_b(cell):
    """Lines of LU.b violations, and one line saying what was measured."""
    activ, nwell = polygons(cell, ACTIV), polygons(cell, NWELL)
    outside = subtract(activ, nwell)
    psd, nsd, block = polygons(cell, PSD), polygons(cell, NSD), polygons(cell, NSD_BLOCK)
    nplus = merged(subtract(outside, psd + block) + intersect(outside, nsd))
    nplus = [p for p in nplus if abs(p.area()) > 1e-6]
    ties = [p for p in intersect(outside, psd) if abs(p.area()) > 1e-6]
    if not nplus:
        return [], "LU.b holds: no N+ Activ outside an NWell, nothing to measure"
    reach = gdstk.offset(ties, LU_B_UM, join="round", tolerance=1e-3, precision=1e-4, use_union=True) if ties else []
    found = []
    for part in nplus:
        far = [p for p in subtract([part], reach) if abs(p.area()) > 1e-6]
        if far:
            x0, y0, x1, y1 = box(far)
            found.append(f"LU.b: N+ Activ at ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) lies more than "
                         f"{LU_B_UM:g} um from a substrate tie ({area(far):.3f} um2 of it)"
                         + ("" if ties else "; the layout has no substrate tie"))
    return found, f"LU.b measured: {len(nplus)} N+ Activ areas outside an NWell, {len(ties)} substrate ties"


def boundary_edges(polys):
    """The Manhattan boundary edges of non-overlapping polygons, each as
    (horizontal, level, lo, hi, outward) with outward +1 or -1 across the edge, and the
    count of edges that are neither horizontal nor vertical. The two sides of a keyhole
    cut cancel each other."""
    lines, skew = {}, 0
    for poly in polys:
        pts = [tuple(p) for p in poly.points]
        if poly.area() < 0 or _signed_area(pts) < 0:
            pts.reverse()
        for (xa, ya), (xb, yb) in zip(pts, pts[1:] + pts[:1]):
            if abs(ya - yb) < EPS and abs(xa - xb) > EPS:
                # counter-clockwise: running +x the metal lies above, so the outside is below
                key = (True, round(ya, 4))
                lines.setdefault(key, []).append((min(xa, xb), max(xa, xb), -1 if xb > xa else 1))
            elif abs(xa - xb) < EPS and abs(ya - yb) > EPS:
                key = (False, round(xa, 4))
                lines.setdefault(key, []).append((min(ya, yb), max(ya, yb), 1 if yb > ya else -1))
            elif abs(xa - xb) > EPS or abs(ya - yb) > EPS:
                skew += 1
    edges = []
    for (horizontal, level), spans in lines.items():
        points = sorted({v for lo, hi, _ in spans for v in (lo, hi)})
        for lo, hi in zip(points, points[1:]):
            net = sum(side for a, b, side in spans if a <= lo + EPS and b >= hi - EPS)
            if net:
                if edges and edges[-1][:2] == (horizontal, level) and abs(edges[-1][3] - lo) < EPS and edges[-1][4] == (1 if net > 0 else -1):
                    edges[-1] = (horizontal, level, edges[-1][2], hi, edges[-1][4])
                else:
                    edges.append((horizontal, level, lo, hi, 1 if net > 0 else -1))
    return edges, skew


def _signed_area(pts):
    return sum(xa * yb - xb * ya for (xa, ya), (xb, yb) in zip(pts, pts[1:] + pts[:1])) / 2


def check_wide_spacing(cell):
    """Lines of wide-metal spacing violations, and notes."""
    found, notes = [], []
    for name, layer in METALS.items():
        metal = merged(polygons(cell, layer))
        if not metal:
            continue
        metal_edges, skew = boundary_edges(metal)
        if skew:
            notes.append(f"note: {name} has {skew} edges that are neither horizontal nor vertical, not measured")
        index = {}
        for edge in metal_edges:
            index.setdefault(edge[0], []).append(edge)
        for key in index:
            index[key].sort(key=lambda e: e[1])
        levels = {key: [e[1] for e in edges] for key, edges in index.items()}
        for rule, width, run, space in WIDE_RULES[name]:
            core = gdstk.offset(metal, -width / 2, join="miter", tolerance=2, precision=1e-4, use_union=True)
            wide = gdstk.offset(core, width / 2, join="miter", tolerance=2, precision=1e-4, use_union=True) if core else []
            wide = merged(wide)
            if not wide:
                continue
            seen = set()
            for horizontal, level, lo, hi, outward in boundary_edges(wide)[0]:
                candidates = index.get(horizontal, [])
                keys = levels.get(horizontal, [])
                # facing edges lie on the outward side, closer than the spacing
                a, b = (level, level + space) if outward > 0 else (level - space, level)
                for other in candidates[bisect.bisect_left(keys, a - EPS):bisect.bisect_right(keys, b + EPS)]:
                    _, olevel, olo, ohi, oout = other
                    gap = (olevel - level) * outward
                    if oout != -outward or not (EPS < gap < space - EPS):
                        continue
                    overlap = min(hi, ohi) - max(lo, olo)
                    if overlap <= run + EPS:
                        continue
                    at = (max(lo, olo), min(level, olevel), min(hi, ohi), max(level, olevel)) if horizontal else \
                         (min(level, olevel), max(lo, olo), max(level, olevel), min(hi, ohi))
                    if at in seen:
                        continue
                    seen.add(at)
                    found.append(f"{rule}: {name} spacing {gap:.3f} um < {space:g} um beside a line wider than "
                                 f"{width:g} um over a run of {overlap:.3f} um > {run:g} um at "
                                 f"({at[0]:.3f}, {at[1]:.3f})-({at[2]:.3f}, {at[3]:.3f})")
    return found, notes


def top_cell(library, name):
    if name:
        cells = [c for c in library.cells if c.name == name]
        if not cells:
            raise ValueError(f"no cell {name}")
        return cells[0]
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells ({', '.join(sorted(c.name for c in tops))}): name one with --cell")
    return tops[0]


# exit status 0 when every rule holds, 1 with a line a violation, 2 for an unreadable file
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    path = Path(args.gds)
    if not path.is_file():
        print(f"rules: {path}: no such file", file=sys.stderr)
        return 2
    try:
        cell = top_cell(gdstk.read_gds(str(path)), args.cell)
    except Exception as error:  # gdstk raises plain RuntimeError on a broken file
        print(f"rules: {path}: cannot read it as GDS: {error}", file=sys.stderr)
        return 2
    lu, lu_note = check_lu_b(cell)
    wide, notes = check_wide_spacing(cell)
    print(f"rules: {path} cell {cell.name}")
    print(lu_note)
    for line in notes:
        print(line)
    for line in lu + wide:
        print(line)
    found = len(lu) + len(wide)
    print(f"rules: {'FAIL' if found else 'PASS'}: {len(lu)} LU.b and {len(wide)} wide-metal spacing violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
