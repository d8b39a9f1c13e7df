import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from model import converter, linearity

LSB = 2 / 1024


def ideal_levels():
    return [(code - 512) * LSB for code in range(1, 1024)]


def levels_from_widths(widths, first=-511 * LSB):
    """Levels of codes 1 .. 1023 from the widths of codes 1 .. 1022, in LSB."""
    levels = [first]
    for width in widths:
        levels.append(levels[-1] + width * LSB)
    return levels


def widths_with(changes):
    """Unit widths with some changed, the total kept at 1022 LSB on code 600."""
    widths = [1.0] * 1022
    for code, width in changes.items():
        widths[code - 1] = width
    widths[600 - 1] += 1022 - sum(widths)
    return widths


def test_ideal_levels_have_no_dnl():
    result = linearity.dnl(ideal_levels())
    assert len(result.dnl) == 1022
    assert result.lsb == pytest.approx(LSB)
    assert result.dnl_max == pytest.approx(0, abs=1e-9)
    assert result.missing_codes == 0


def test_known_answer_for_one_moved_level():
    levels = ideal_levels()
    levels[300 - 1] += 0.3 * LSB
    result = linearity.dnl(levels)
    assert result.dnl[299 - 1] == pytest.approx(0.3)
    assert result.dnl[300 - 1] == pytest.approx(-0.3)
    assert result.dnl_max == pytest.approx(0.3)
    assert result.worst_code in (299, 300)
    assert result.missing_codes == 0


def test_gain_error_is_not_dnl():
    result = linearity.dnl([0.97 * level + 0.01 for level in ideal_levels()])
    assert result.lsb == pytest.approx(0.97 * LSB)
    assert result.dnl_max == pytest.approx(0, abs=1e-9)


def test_a_missing_code_is_counted():
    levels = ideal_levels()
    levels[400 - 1] = levels[401 - 1]
    result = linearity.dnl(levels)
    assert result.missing_codes == 1
    assert result.dnl[400 - 1] == pytest.approx(-1)
    assert result.dnl[399 - 1] == pytest.approx(1)
    assert result.dnl_max == pytest.approx(1)


@pytest.mark.parametrize("first, last, worst_code, worst", [
    (1.6, 0.7, 1, 0.6),
    (0.7, 1.6, 1022, 0.6),
    (0.35, 1.4, 1, -0.65),
    (1.4, 0.35, 1022, -0.65),
])
def test_the_worst_code_is_picked_in_either_order(first, last, worst_code, worst):
    result = linearity.dnl(levels_from_widths(widths_with({1: first, 1022: last})))
    assert result.worst_code == worst_code
    assert result.worst == pytest.approx(worst)
    assert result.dnl_max == pytest.approx(abs(worst))


def test_swapped_msb_is_caught():
    array = converter.ideal_array(unit=10.6e-15)
    swapped = dict(array.p)
    swapped["msb"], swapped["b7"] = swapped["b7"], swapped["msb"]
    levels = converter.transition_levels(converter.Array(swapped, dict(array.n)))
    result = linearity.dnl(levels)
    assert result.dnl_max > 100
    assert result.missing_codes >= 1


def test_reversed_code_order_fails():
    result = linearity.dnl(ideal_levels()[::-1])
    assert result.missing_codes == 1022
    assert result.dnl_max == pytest.approx(2)


def test_one_pair_out_of_order_is_a_missing_code():
    levels = ideal_levels()
    levels[700 - 1], levels[701 - 1] = levels[701 - 1], levels[700 - 1]
    result = linearity.dnl(levels)
    assert result.missing_codes == 1
    assert result.worst_code == 700
    assert result.worst == pytest.approx(-2)


def test_numpy_levels_are_accepted():
    assert linearity.dnl(numpy.array(ideal_levels())).missing_codes == 0


def test_three_bit_levels():
    result = linearity.dnl([-0.625, -0.40, -0.175, 0.0, 0.375, 0.60, 0.825], bits=3)
    lsb = 1.45 / 6
    assert result.lsb == pytest.approx(lsb)
    assert result.dnl == pytest.approx([0.225 / lsb - 1, 0.225 / lsb - 1, 0.175 / lsb - 1,
                                        0.375 / lsb - 1, 0.225 / lsb - 1, 0.225 / lsb - 1])
    assert result.worst_code == 4


@pytest.mark.parametrize("levels", [
    ideal_levels()[:-1],
    ideal_levels() + [1.0],
    [],
])
def test_wrong_length_raises(levels):
    with pytest.raises(ValueError):
        linearity.dnl(levels)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_level_raises(bad):
    levels = ideal_levels()
    levels[511] = bad
    with pytest.raises(ValueError):
        linearity.dnl(levels)


@pytest.mark.parametrize("bad", ["0.1", None, True, 1j])
def test_level_that_is_not_a_number_raises(bad):
    levels = ideal_levels()
    levels[10] = bad
    with pytest.raises(TypeError):
        linearity.dnl(levels)


def test_flat_levels_raise():
    with pytest.raises(ValueError):
        linearity.dnl([0.0] * 1023)


def test_levels_that_are_not_a_sequence_raise():
    with pytest.raises(TypeError):
        linearity.dnl(None)


# linearity bench on a lumped array of known capacitances, with the project's comparator,
# drivers and divider at tt

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cdac_lumped.sp"
FEMTO = 1e-15
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
             ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
DEVICES = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


def run_bench(folder, array_netlist):
    """The bench as signoff runs it at tt: a header with the kit's models, a start-up file that
    loads their compiled devices, and the lumped array beside the project's own cells."""
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt"] + [f".lib {KIT / 'models' / name} {section}"
                                           for name, section in LIBRARIES]
                                 + [".option method=gear reltol=1e-4", ".temp 27",
                                    ".param vdd=1.2", ".param vref=1.0", ""]))
    start = folder / "start"
    start.mkdir(exist_ok=True)
    (start / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"]
        + [f"osdi {KIT / 'osdi' / name}" for name in DEVICES]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in (
        array_netlist, ROOT / "circuits" / "comparator.sp", ROOT / "circuits" / "dac_driver.sp",
        ROOT / "circuits" / "vcm_divider.sp")))
    work = folder / "run"
    work.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(work), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VREF="1.0",
                       SPICE_USERINIT_DIR=str(start))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "linearity.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def lumped_array():
    groups = converter.ideal_array(unit=10 * FEMTO).p
    heavy = dict(groups, b3=95 * FEMTO)
    return converter.Array(groups, heavy, parasitic_p=11 * FEMTO, parasitic_n=14 * FEMTO,
                           coupling=1 * FEMTO, cross_p={"b5": 0.5 * FEMTO})


def test_bench_measures_the_lumped_array(tmp_path):
    run = run_bench(tmp_path, CASE)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    expected = linearity.dnl(converter.transition_levels(lumped_array()))
    assert printed["cp_topp_ff"] == pytest.approx(11, abs=1e-4)
    assert printed["cp_topn_ff"] == pytest.approx(14, abs=1e-4)
    assert printed["c_msb_p_ff"] == pytest.approx(2560, abs=1e-3)
    # The heavy N b3 leaves the N MSB 1.5 units short of the rest of its half, so code 512 is lost.
    assert expected.missing_codes == 1
    # the nominal comparator's offset moves by a few tens of uV over the whole step at most
    assert printed["dnl_without_term_lsb"] == pytest.approx(expected.dnl_max, abs=1e-3)
    assert printed["dnl_max_lsb"] == pytest.approx(expected.dnl_max, abs=0.01)
    assert printed["missing_codes"] == expected.missing_codes
    assert "mismatch_seed" not in printed


def test_bench_catches_swapped_msb_wiring(tmp_path):
    swapped = tmp_path / "swapped.sp"
    text = CASE.read_text()
    text = text.replace("topp p_msb 2560f", "topp p_msb 1280f").replace(
        "topp p_b7 1280f", "topp p_b7 2560f")
    swapped.write_text(text)
    run = run_bench(tmp_path, swapped)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert printed["dnl_max_lsb"] > 100
    assert printed["missing_codes"] >= 1


def test_bench_fails_when_the_simulation_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(CASE.read_text().replace(".subckt cdac_array", ".subckt other_array"))
    run = run_bench(tmp_path, broken)
    assert run.returncode != 0
    assert "dnl_max_lsb" not in run.stdout


def test_bench_fails_on_an_open_group(tmp_path):
    open_group = tmp_path / "open.sp"
    open_group.write_text(CASE.read_text().replace("Cn_b1 topn n_b1 20f", ""))
    run = run_bench(tmp_path, open_group)
    assert run.returncode != 0
    assert "n_b1" in run.stderr
