import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402


def make_run(root, bench, corner, seconds):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_times_are_summed_per_bench(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    make_run(tmp_path, "dc_codes", "tt_dc_code_7", 120)
    make_run(tmp_path, "dc_codes", "ss_cold_dc_code_7", 200)
    make_run(tmp_path, "comparator", "tt", 15)
    verdict, runs = bench_times.bench_times(tmp_path / "report.json")
    assert verdict == "OPEN"
    assert sorted(runs["dc_codes"]) == [120, 200]
    assert runs["comparator"] == [15]


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.bench_times(tmp_path / "report.json")


def test_a_run_folder_without_runs_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "FAIL"}))
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path / "report.json")


def test_a_log_without_its_deck_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    make_run(tmp_path, "dc_codes", "tt", 10)
    (tmp_path / "spec" / "dc_codes" / "tt" / "run.sp").unlink()
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path / "report.json")


def test_a_command_bench_is_timed_from_its_command_line(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    folder = tmp_path / "spec" / "linearity" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/linearity.py\n")
    (folder / "command.log").write_text("dnl_max_lsb = 0.2\n")
    os.utime(folder / "command.log.cmd", (1000, 1000))
    os.utime(folder / "command.log", (1003, 1003))
    _, runs = bench_times.bench_times(tmp_path / "report.json")
    assert runs["linearity"] == [3]


def test_a_folder_with_no_log_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (tmp_path / "spec" / "dc_codes" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path / "report.json")
