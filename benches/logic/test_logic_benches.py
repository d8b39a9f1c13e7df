import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

import run_reset  # noqa: E402
import sar_ctrl_bench as bench  # noqa: E402
from model import converter  # noqa: E402


def lines(msb="0", up="000000000", dn="000000000"):
    return {"msb": msb, "up": up, "dn": dn}


def levels(p, n):
    return {f"{side}_{name}": value for side, lines_of in (("p", p), ("n", n))
            for name, value in lines_of.items()}


def copy_project(target, rtl=True):
    (target / "benches").mkdir(parents=True)
    shutil.copytree(HERE, target / "benches" / "logic",
                    ignore=shutil.ignore_patterns("__pycache__", "test_*"))
    shutil.copytree(ROOT / "model", target / "model", ignore=shutil.ignore_patterns("__pycache__"))
    if rtl:
        (target / "rtl").mkdir()
        shutil.copy(ROOT / "rtl" / "sar_ctrl.sv", target / "rtl")
    return target


def run(script, folder):
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(folder / "run")}
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env=environment)


# plate decoding
def test_driver_index_puts_b7_on_bit_8_and_the_termination_on_bit_0():
    assert bench.driver_index("b7") == 8
    assert bench.driver_index("b0") == 1
    assert bench.driver_index("term") == 0


def test_track_lines_decode_to_the_model_track_plates():
    track = lines(msb="0", up="111111111", dn="000000000")
    plates, problems = bench.decode_plates(levels(track, track))
    assert problems == []
    assert plates == converter.track_plates(bench.ARRAY)


def test_up_is_vref_dn_is_ground_and_neither_is_vcm():
    # P: msb high, b7 up, b0 down; N: termination up, b6 down
    p = lines(msb="1", up="100000000", dn="000000010")
    n = lines(msb="0", up="000000001", dn="010000000")
    plates, problems = bench.decode_plates(levels(p, n))
    assert problems == []
    assert plates["p"]["msb"] == 1.0 and plates["n"]["msb"] == 0.0
    assert plates["p"]["b7"] == 1.0 and plates["p"]["b0"] == 0.0
    assert plates["n"]["term"] == 1.0 and plates["n"]["b6"] == 0.0
    assert plates["p"]["b6"] == 0.5 and plates["p"]["term"] == 0.5 and plates["n"]["b7"] == 0.5


def test_unknown_lines_and_both_lines_high_are_problems():
    p = lines(msb="x", up="1000000z0", dn="100000000")
    plates, problems = bench.decode_plates(levels(p, lines()))
    assert len(problems) == 3
    assert plates["p"]["b7"] != plates["p"]["b7"]


# reset test parsing
def test_reset_parse_counts_the_named_outputs():
    text = "check reset 0 high: 2 unknown\nunknown output dout[3]\nunknown output valid\n" \
           f"check_points = {run_reset.CHECK_POINTS}\nunknown_outputs = 2\n"
    assert run_reset.parse(text) == (2, ["dout[3]", "valid"])


@pytest.mark.parametrize("text", [
    f"check_points = {run_reset.CHECK_POINTS}\n",
    "unknown_outputs = 0\n",
    f"check_points = {run_reset.CHECK_POINTS}\nunknown_outputs = 0\nwarning: something\n",
    f"check_points = {run_reset.CHECK_POINTS}\nunknown_outputs = 1\n",
])
def test_reset_parse_refuses_short_or_garbled_output(text):
    with pytest.raises(SystemExit):
        run_reset.parse(text)


# runners on a copy of the project
def test_reset_runner_counts_a_register_without_reset(tmp_path):
    project = copy_project(tmp_path / "project")
    source = project / "rtl" / "sar_ctrl.sv"
    text = source.read_text()
    assert "            dout         <= '0;\n" in text
    source.write_text(text.replace("            dout         <= '0;\n", "", 1))
    result = run(project / "benches" / "logic" / "run_reset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 10"


def test_reset_runner_fails_without_the_controller(tmp_path):
    project = copy_project(tmp_path / "project", rtl=False)
    result = run(project / "benches" / "logic" / "run_reset.py", tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


@pytest.mark.parametrize("script", ["run_logic.py", "run_reset.py"])
def test_runners_fail_on_a_garbled_controller(tmp_path, script):
    project = copy_project(tmp_path / "project")
    source = project / "rtl" / "sar_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run(project / "benches" / "logic" / script, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
