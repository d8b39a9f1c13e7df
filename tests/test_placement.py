import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import placement  # noqa: E402


def cell():
    block = gdstk.Cell("block")
    block.add(gdstk.rectangle((0, 0), (10, 4)))
    block.add(gdstk.Label("out", (9, 4)))
    return block


def test_a_mirrored_block_has_its_pins_and_box_mirrored_about_the_axis():
    left = placement.Placed(cell(), (-20.0, 5.0))
    right = placement.Placed(cell(), (20.0, 5.0), mirrored=True)
    assert left.pin("out") == pytest.approx((-11.0, 9.0))
    assert right.pin("out") == pytest.approx((11.0, 9.0))
    assert left.box() == pytest.approx((-20.0, 5.0, -10.0, 9.0))
    assert right.box() == pytest.approx((10.0, 5.0, 20.0, 9.0))


def test_the_reference_puts_the_geometry_where_the_pins_say():
    right = placement.Placed(cell(), (20.0, 5.0), mirrored=True)
    top = gdstk.Cell("top")
    top.add(right.reference())
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx(right.box())


def test_route_length_is_manhattan():
    assert placement.manhattan((1.0, 2.0), (-3.0, 7.5)) == pytest.approx(9.5)


def test_a_missing_pin_stops_the_script():
    with pytest.raises(SystemExit):
        placement.Placed(cell(), (0.0, 0.0)).pin("vcm")
