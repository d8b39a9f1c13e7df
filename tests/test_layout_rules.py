"""layout/rules.py on small layouts that each test writes with gdstk, each with a known answer."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M1, M2, M3, M5, TM2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def write(path, shapes):
    """shapes: (layer, x0, y0, x1, y1) rectangles in um, in one top cell."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("top")
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    lib.write_gds(path)
    return path


def run(path):
    done = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


def violations(output, rule):
    return [line for line in output.splitlines() if line.startswith(f"{rule}:")]


def tie(x, y):
    """A substrate tie: p+ Activ with a contact and Metal1, its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58), (M1, x, y, x + 1, y + 1)]


def clean_shapes():
    return [
        *tie(0, 0),
        (ACTIV, 10, 0, 12, 1),                     # N+ Activ 10 um from the tie
        (ACTIV, 40, 0, 42, 1), (NWELL, 38, -2, 44, 3), (PSD, 39.5, -0.5, 42.5, 1.5),  # p+ in a well
        (ACTIV, 60, 0, 62, 1), (NWELL, 58, -2, 64, 3),            # N+ in a well, 60 um away: not LU.b's
        (M1, 0, 10, 20, 12), (M1, 0, 12.22, 20, 12.5),            # wide M1, 0.22 um away
        (M1, 0, 20, 20, 20.3), (M1, 0, 20.48, 20, 20.78),         # 0.3 um lines are not wider than 0.3: 0.18 um
        (M1, 0, 30, 5, 31), (M1, 5.9, 30, 6.1, 30.9),             # 0.9 um side by side: no run over 1 um
        (M2, 0, 40, 20, 40.5), (M2, 0, 40.74, 20, 41),            # wide M2, 0.24 um away
        (M3, 0, 50, 12, 62), (M3, 0, 62.6, 12, 63),               # 12 um wide M3, 0.6 um away
        (M3, 20, 50, 32, 59.9), (M3, 20, 60.2, 32, 60.5),         # 9.9 um wide at 0.3 um: Mn.e only, met
        (TM2, 0, 70, 60, 76), (TM2, 0, 81, 60, 83),               # 6 um wide TopMetal2, 5 um away
        (TM2, 70, 70, 110, 76), (TM2, 70, 78, 110, 80),           # 2 um away over a run of 40 um only
    ]


def test_clean_layout_passes(tmp_path):
    code, out = run(write(tmp_path / "clean.gds", clean_shapes()))
    assert code == 0, out
    assert "rules: PASS: 0 LU.b and 0 wide-metal spacing violations" in out
    assert "LU.b measured: 1 N+ Activ areas outside an NWell, 1 substrate ties" in out


def test_layout_without_nplus_says_so(tmp_path):
    code, out = run(write(tmp_path / "no_nplus.gds", [*tie(0, 0), (M5, 0, 0, 3, 3)]))
    assert code == 0, out
    assert "LU.b holds: no N+ Activ outside an NWell, nothing to measure" in out


def test_lu_b_far_from_a_tie(tmp_path):
    shapes = [*tie(0, 0), (ACTIV, 15, 0, 17, 1), (ACTIV, 30, 0, 32, 1)]   # 14 um and 29 um away
    code, out = run(write(tmp_path / "lu_b.gds", shapes))
    assert code == 1, out
    found = violations(out, "LU.b")
    assert len(found) == 1, out
    assert "(30.000, 0.000)-(32.000, 1.000)" in found[0]


def test_lu_b_without_any_tie(tmp_path):
    code, out = run(write(tmp_path / "no_tie.gds", [(ACTIV, 0, 0, 2, 1)]))
    assert code == 1, out
    assert "the layout has no substrate tie" in violations(out, "LU.b")[0]


@pytest.mark.parametrize("rule, shapes, run_um", [
    ("M1.e", [(M1, 0, 0, 20, 0.5), (M1, 2, 0.7, 5, 1.0)], 3.0),            # 0.2 um beside a 0.5 um line
    ("Mn.e", [(M2, 0, 0, 0.5, 20), (M2, 0.72, 4, 1.0, 6.5)], 2.5),         # vertical, 0.22 um
    ("Mn.e", [(M5, 0, 0, 4.6, 5.6), (M5, 4.82, 0, 9.42, 5.6)], 5.6),       # two bottom plates 0.22 um apart
    ("Mn.f", [(M3, 0, 0, 12, 12), (M3, 0, 12.5, 12, 13)], 12.0),           # 12 um wide, 0.5 um away
    ("M1.f", [(M1, 0, 0, 11, 30), (M1, 11.4, 5, 11.8, 20)], 15.0),         # 11 um wide, 0.4 um away
    ("TM2.bR", [(TM2, 0, 0, 60, 6), (TM2, 0, 10, 60, 12)], 60.0),          # 6 um wide, 4 um away, 60 um
])
def test_each_wide_spacing_rule(tmp_path, rule, shapes, run_um):
    code, out = run(write(tmp_path / f"{rule}.gds", shapes))
    assert code == 1, out
    found = violations(out, rule)
    assert len(found) == 1, out
    assert f"over a run of {run_um:.3f} um" in found[0]
    others = [line for line in out.splitlines() if ": " in line and line.split(":")[0] in
              {"M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR", "LU.b"} and not line.startswith(rule + ":")]
    assert others == [], out


def test_ten_micron_rule_needs_both_width_and_run(tmp_path):
    # 12 um wide beside a 9 um run, and 9.9 um wide beside a 12 um run: neither is Mn.f
    shapes = [(M4 := (50, 0), 0, 0, 12, 12), (M4, 2, 12.5, 11, 13), (M4, 20, 0, 29.9, 12), (M4, 30.4, 0, 31, 12)]
    code, out = run(write(tmp_path / "ten.gds", shapes))
    assert code == 0, out


def test_missing_file_fails(tmp_path):
    code, out = run(tmp_path / "nothing_here.gds")
    assert code == 2
    assert "no such file" in out


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is no GDS stream\n" * 10)
    code, out = run(path)
    assert code == 2
    assert "cannot read it as GDS" in out
