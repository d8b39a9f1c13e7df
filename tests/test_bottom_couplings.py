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
