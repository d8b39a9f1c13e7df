import pytest

from model import blocks, converter

NETLIST = """* cdac_array, a few lines of an extraction
.subckt cdac_array topp topn p_msb p_b7 p_b6 p_b5 p_b4 p_b3 p_b2 p_b1 p_b0 p_term n_msb n_b7 n_b6 n_b5 n_b4 n_b3 n_b2 n_b1 n_b0 n_term vss
X0 topp p_msb cap_cmim l=2.6u w=2.6u
Cw0 p_msb p_b7 1.5e-15
Cw1 p_b7 p_msb 0.5e-15
Cw2 n_term vss 3e-16
Cw3 p_msb topp 2e-13
Cw4 topn n_b1 1e-15
{extra}
.ends
"""


def couplings(tmp_path, extra=""):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(extra=extra))
    return blocks.bottom_couplings(path)


def test_pairs_add_up_in_either_order_and_tops_are_left_out(tmp_path):
    found = couplings(tmp_path)
    assert found == {
        tuple(sorted((("p", "msb"), ("p", "b7")), key=str)): pytest.approx(2.0e-15),
        tuple(sorted((("n", "term"), converter.GROUND), key=str)): pytest.approx(3e-16),
    }


def test_the_pairs_make_an_array(tmp_path):
    array = converter.ideal_array()
    converter.Array(array.p, array.n, bottom=couplings(tmp_path))


@pytest.mark.parametrize("extra", ["Cw9 p_msb x_17 1e-15", "Cw9 p_msb p_b7 1e-15f", "Cw9 p_msb p_b7"],
                         ids=["foreign net", "garbled value", "no value"])
def test_garbled_lines_fail(tmp_path, extra):
    with pytest.raises(blocks.BlockError):
        couplings(tmp_path, extra)


def test_a_netlist_without_the_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt comparator inp inn\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.bottom_couplings(path)


DRIVER = """* dac_driver, a few lines of an extraction
.subckt dac_driver msb b_msb b7 b6 b5 b4 b3 b2 b1 b0 term vref vcm vdd vss
Cw0 b7 vss 2e-15
Cw1 vref b7 1e-15
Cw2 b7 vcm 5e-15
Cw3 b_msb xbit7_ref_gate 1e-15
Cw4 term vdd 0.5e-15
Cw5 b6 b7 1e-17
{extra}
.ends
"""

CORE = """* adc_core, its wire loads
.subckt adc_core vref vdd vss
XCwclkc clkc vss cparasitic c=15f
XCwpb7 p_b7 vss cparasitic c=20f
XCwnbterm n_bterm vss cparasitic c=1.5f
{extra}
.ends adc_core
"""


def outer(tmp_path, driver="", core=""):
    netlist, top = tmp_path / "cells.spice", tmp_path / "adc_core.sp"
    netlist.write_text(DRIVER.format(extra=driver))
    top.write_text(CORE.format(extra=core))
    return blocks.outer_wiring(netlist, top)


def test_outer_wiring_counts_fixed_rails_on_both_sides_and_the_top_level_lines(tmp_path):
    ground = lambda side, group: tuple(sorted(((side, group), converter.GROUND), key=str))
    found = outer(tmp_path)
    assert found == {
        ground("p", "b7"): pytest.approx(3e-15 + 20e-15),
        ground("n", "b7"): pytest.approx(3e-15),
        ground("p", "term"): pytest.approx(0.5e-15),
        ground("n", "term"): pytest.approx(0.5e-15 + 1.5e-15),
    }


@pytest.mark.parametrize("driver,core", [("Cw9 b7 vss 1e-15f", ""), ("Cw9 b7 vss", ""),
                                         ("", "XCwpb6 p_b6 vdd cparasitic c=2f"),
                                         ("", "XCwpb6 p_b6 vss cparasitic c=2ff")],
                         ids=["garbled value", "no value", "line not to vss", "garbled load"])
def test_outer_wiring_fails_on_garbled_lines(tmp_path, driver, core):
    with pytest.raises(blocks.BlockError):
        outer(tmp_path, driver, core)


def test_outer_wiring_needs_the_driver(tmp_path):
    netlist, top = tmp_path / "cells.spice", tmp_path / "adc_core.sp"
    netlist.write_text("* nothing\n")
    top.write_text(CORE.format(extra=""))
    with pytest.raises(blocks.BlockError):
        blocks.outer_wiring(netlist, top)
