import os
import re
from pathlib import Path

import pytest

from model import blocks

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
             ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
DEVICES = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
FIGURES = ["offset_fast_mv", "offset_slow_mv", "offset_change_fast_uv", "offset_change_slow_uv",
           "cm_step_mv", "resolution_uv"]


def comparator_with_offset(expression):
    """The schematic comparator with a source in series with inp that puts the given threshold
    (a B-source expression in the outer inp and inn, slow and vdd) on it."""
    text = (ROOT / "circuits" / "comparator.sp").read_text()
    header = re.search(r"^\.subckt comparator inp (.*)$", text, re.MULTILINE)
    return text.replace(header.group(0), f".subckt comparator inp_outer {header.group(1)}\n"
                        f"Bthreshold inp_outer inp v = {expression}")


def run(tmp_path, monkeypatch, expression):
    """One run of the bench at tt, as signoff gives it a header, cells and the kit's devices."""
    start = tmp_path / "start"
    start.mkdir()
    (start / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"]
        + [f"osdi {KIT / 'osdi' / name}" for name in DEVICES]) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(start))
    header = "\n".join([f".lib {KIT / 'models' / name} {section}" for name, section in LIBRARIES]
                       + [".option method=gear reltol=1e-4", ".temp 27", ".param vdd=1.2",
                          ".param vref=1.0"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(comparator_with_offset(expression))
    return blocks.Blocks(tmp_path / "run", header, netlist).run("comparator_cm_offset", FIGURES)


def test_a_known_threshold_and_its_change(tmp_path, monkeypatch):
    # 5 mV at VREF/2, rising 20 uV for every mV of common mode: 1.2 mV over the 60 mV step
    found = run(tmp_path, monkeypatch, "5m + 0.02 * ((v(inp_outer) + v(inn)) / 2 - 0.5)")
    assert found["cm_step_mv"] == pytest.approx(60)
    assert found["resolution_uv"] == pytest.approx(11.72, abs=0.01)
    for mode in ("fast", "slow"):
        assert found[f"offset_{mode}_mv"] == pytest.approx(5.0, abs=0.03)
        assert found[f"offset_change_{mode}_uv"] == pytest.approx(1200, abs=40)


def test_every_search_widens_when_it_ends_at_its_edge(tmp_path, monkeypatch):
    # fast 15 mV, past the first +-12 mV; slow 7 mV, past +-3 mV about the fast result; and a
    # change of -2.4 mV, past +-1.5 mV about each. The comparator's kick on its inputs moves
    # their common mode during the decision, which this steep a slope turns into some 30 uV.
    found = run(tmp_path, monkeypatch,
                "15m - 8m * u(v(slow) - 0.6) - 0.04 * ((v(inp_outer) + v(inn)) / 2 - 0.5)")
    assert found["offset_fast_mv"] == pytest.approx(15.0, abs=0.06)
    assert found["offset_slow_mv"] == pytest.approx(7.0, abs=0.06)
    for mode in ("fast", "slow"):
        assert found[f"offset_change_{mode}_uv"] == pytest.approx(-2400, abs=60)


def test_an_offset_past_the_whole_range_stops_the_run(tmp_path, monkeypatch):
    with pytest.raises(blocks.BlockError, match="exited with 1"):
        run(tmp_path, monkeypatch, "-30m")
