#!/usr/bin/env python3
"""Places the drawn analog blocks of adc_core around the array, unwired, into
build/gds/core_placement.gds and doc/core_placement.png, and prints the length and estimated
load of each net that runs between them."""
import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from picture import finish  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "core_placement.gds"
PNG = ROOT / "doc" / "core_placement.png"

# spaces between the blocks, in um
ABOVE_ARRAY = 2.0      # switches and comparator over the straps' ends
CHANNEL = 12.0         # under the array: ten bottom-plate lines a side at 1 um pitch, and room
BELOW_DRIVERS = 10.0

# wire capacitance to ground, fF/um: Metal2 at 1 um over the substrate, and the wider MSB and
# b7 lines at 2 um
PER_UM = 0.10
PER_UM_WIDE = 0.15
WIDE = ("msb", "b7")
RAIL_PER_UM = 0.30     # a 5 um TopMetal1 rail over the substrate

GROUPS = ["msb", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "term"]
DRIVER_PORT = {"msb": "b_msb"}

COLOURS = {"cdac_array": "#ff7f0e", "bootstrap_switch": "#1f77b4", "comparator": "#2ca02c",
           "dac_driver": "#9467bd", "vcm_divider": "#8c564b"}


def block(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"placement: no {path.relative_to(ROOT)}; run make layout")
    cells = gdstk.read_gds(str(path)).top_level()
    if len(cells) != 1:
        sys.exit(f"placement: {path.relative_to(ROOT)} has {len(cells)} top cells")
    return cells[0]


def pins(cell):
    """Port labels of a drawn block (pin purpose), by name; a name labelled twice keeps its first."""
    found = {}
    for label in cell.labels:
        found.setdefault(label.text, tuple(label.origin))
    return found


class Placed:
    """A block at an origin, mirrored about the y axis for the N side."""

    def __init__(self, cell, origin, mirrored=False):
        self.cell, self.origin, self.mirrored = cell, origin, mirrored
        self.pins = pins(cell)

    def at(self, x, y):
        x = -x if self.mirrored else x
        return (self.origin[0] + x, self.origin[1] + y)

    def pin(self, name):
        if name not in self.pins:
            sys.exit(f"placement: {self.cell.name} has no label {name}")
        return self.at(*self.pins[name])

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        corners = [self.at(x0, y0), self.at(x1, y1)]
        return (min(c[0] for c in corners), min(c[1] for c in corners),
                max(c[0] for c in corners), max(c[1] for c in corners))

    def reference(self):
        if self.mirrored:
            return gdstk.Reference(self.cell, self.origin, rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, self.origin)


def place():
    array, switch, comparator = block("cdac_array"), block("bootstrap_switch"), block("comparator")
    driver, divider = block("dac_driver"), block("vcm_divider")
    placed = {"array": Placed(array, (0.0, 0.0))}
    (_, array_bottom), (_, array_top) = array.bounding_box()

    # switches with their output over the strap's end, the comparator between them on the axis
    strap_x = abs(placed["array"].pin("topp")[0])
    vout = pins(switch)["vout"]
    (_, switch_bottom), _ = switch.bounding_box()
    y = array_top + ABOVE_ARRAY - switch_bottom
    placed["switch_p"] = Placed(switch, (-strap_x - vout[0], y))
    placed["switch_n"] = Placed(switch, (strap_x + vout[0], y), mirrored=True)
    (_, comparator_bottom), _ = comparator.bounding_box()
    placed["comparator"] = Placed(comparator, (0.0, array_top + ABOVE_ARRAY - comparator_bottom))

    # a driver row a side under the array's outer corner, where its bottom-plate ports leave
    (driver_left, driver_bottom), (_, driver_top) = driver.bounding_box()
    (array_left, _), _ = array.bounding_box()
    y = array_bottom - CHANNEL - driver_top
    placed["driver_p"] = Placed(driver, (array_left - driver_left, y))
    placed["driver_n"] = Placed(driver, (-array_left + driver_left, y), mirrored=True)

    # the divider and its decoupling under the rows, on the axis
    (divider_left, _), (divider_right, divider_top) = divider.bounding_box()
    y = placed["driver_p"].box()[1] - BELOW_DRIVERS - divider_top
    placed["divider"] = Placed(divider, (-(divider_left + divider_right) / 2, y))
    return placed


def manhattan(a, b):
    return abs(a[0] - b[0]) + abs(a[1] - b[1])


def nets(placed):
    """Route length (um) and estimated load (fF) of each net between the blocks, P side; the N
    side is its mirror image."""
    array, driver = placed["array"], placed["driver_p"]
    rows = []
    for group in GROUPS:
        length = manhattan(driver.pin(DRIVER_PORT.get(group, group)), array.pin(f"p_{group}"))
        rows.append((f"p_b{group}" if group in ("msb", "term") else f"p_{group}", length,
                     length * (PER_UM_WIDE if group in WIDE else PER_UM)))

    # the strap from the array's edge to the switch's output and on to the comparator's input
    strap = (manhattan(array.pin("topp"), placed["switch_p"].pin("vout"))
             + manhattan(placed["switch_p"].pin("vout"), placed["comparator"].pin("inp")))
    rows.append(("topp strap", strap, None))

    # VCM and VREF from the divider to both driver rows
    divider = placed["divider"]
    for rail in ("vcm", "vref"):
        length = sum(manhattan(divider.pin(rail), placed[row].pin(rail)) for row in ("driver_p", "driver_n"))
        rows.append((rail, length, length * RAIL_PER_UM))
    return rows


def picture(placed, path=PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    fig, ax = plt.subplots(figsize=(9, 7), dpi=100)
    for name, item in placed.items():
        x0, y0, x1, y1 = item.box()
        ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=COLOURS[item.cell.name],
                               edgecolor="black", linewidth=0.5, alpha=0.6))
        ax.annotate(f"{name}\n{x1 - x0:.0f} x {y1 - y0:.0f}", ((x0 + x1) / 2, (y0 + y1) / 2),
                    fontsize=7, ha="center", va="center")
    boxes = [item.box() for item in placed.values()]
    ax.set_xlim(min(b[0] for b in boxes) - 10, max(b[2] for b in boxes) + 10)
    ax.set_ylim(min(b[1] for b in boxes) - 10, max(b[3] for b in boxes) + 10)
    ax.set_title("adc_core's drawn analog blocks as placed (unwired; the controller is not shown)", fontsize=10)
    finish(fig, ax, path, list(COLOURS.values()), list(COLOURS), 5, -0.08)


def main():
    placed = place()
    library = gdstk.Library("core_placement")
    top = library.new_cell("core_placement")
    for cell in {item.cell.name: item.cell for item in placed.values()}.values():
        for dependency in [cell] + list(cell.dependencies(True)):
            if dependency.name not in [c.name for c in library.cells]:
                library.add(dependency)
    for item in placed.values():
        top.add(item.reference())
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    picture(placed)

    boxes = [item.box() for item in placed.values()]
    width = max(b[2] for b in boxes) - min(b[0] for b in boxes)
    height = max(b[3] for b in boxes) - min(b[1] for b in boxes)
    print(f"placed blocks span {width:.1f} x {height:.1f} um")
    print(f"{'net':<12}{'length (um)':>12}{'load (fF)':>11}")
    for net, length, load in nets(placed):
        print(f"{net:<12}{length:>12.1f}{'' if load is None else f'{load:>11.1f}'}")
    print(f"wrote {OUT.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
