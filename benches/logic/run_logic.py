#!/usr/bin/env python3
"""Runs the cocotb bench of sar_ctrl on Icarus and prints its compared codes and failures."""
import json
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCE = ROOT / "rtl" / "sar_ctrl.sv"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(folder, results):
    if not SOURCE.exists():
        fail(f"missing {SOURCE}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        fail("cocotb is not installed (python3 -m pip install cocotb)")

    # the simulator's Python takes its module path from ours
    sys.path[:0] = [str(HERE), str(ROOT)]
    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="sar_ctrl", build_dir=folder / "sim_build",
                 always=True, timescale=("1ps", "1ps"), log_file=folder / "build.log")
    runner.test(test_module="sar_ctrl_bench", hdl_toplevel="sar_ctrl",
                build_dir=folder / "sim_build", test_dir=folder, seed=1,
                extra_env={"LOGIC_RESULTS": str(results)}, log_file=folder / "sim.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)

    # The runner exits or raises when iverilog or vvp fails, so both count as a run that
    # could not be made.
    try:
        run(folder, results)
    except (Exception, SystemExit) as error:
        fail(f"the simulation did not run ({error!r}); see {folder}/build.log and sim.log")

    if not results.exists():
        fail(f"the bench wrote no results; see {folder / 'sim.log'}")
    figures = json.loads(results.read_text())
    for message in figures["messages"]:
        print(f"failure: {message}")
    print(f"decisions: {figures['decisions']}, of which late in the low phase: "
          f"{figures['late_decisions']}")
    print(f"codes that differ from the model: {figures['code_mismatches']}")
    print(f"compared_codes = {figures['compared_codes']}")
    print(f"failures = {figures['failures']}")
    if figures["compared_codes"] == 0:
        fail("no code was compared")


if __name__ == "__main__":
    main()
