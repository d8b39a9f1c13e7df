#!/usr/bin/env python3
"""Runs the reset test of sar_ctrl on Icarus and prints the count of unknown output bits."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = [HERE / "sar_ctrl_reset_tb.sv", ROOT / "rtl" / "sar_ctrl.sv"]
CHECK_POINTS = 57

LINES = {
    "check": re.compile(r"check .+: \d+ unknown"),
    "output": re.compile(r"unknown output (\w+(\[\d+\])?)"),
    "points": re.compile(r"check_points = (\d+)"),
    "count": re.compile(r"unknown_outputs = (\d+)"),
}


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.exists():
            fail(f"missing {source}")
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    if run.stderr.strip():
        fail(f"vvp wrote to stderr:\n{run.stderr}")
    return run.stdout


def parse(text):
    points, count, names = None, None, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        matched = {kind: pattern.fullmatch(line) for kind, pattern in LINES.items()}
        if matched["points"]:
            points = int(matched["points"].group(1))
        elif matched["count"]:
            count = int(matched["count"].group(1))
        elif matched["output"]:
            names.append(matched["output"].group(1))
        elif not matched["check"]:
            fail(f"unparsed line from the test: {line!r}")
    if points != CHECK_POINTS:
        fail(f"the test made {points} check points, expected {CHECK_POINTS}")
    if count is None:
        fail("the test printed no unknown_outputs")
    if count != len(names):
        fail(f"unknown_outputs = {count} but {len(names)} outputs were named")
    return count, names


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    count, names = parse(simulate(folder))
    if names:
        print(f"unknown after reset: {', '.join(names)}")
    print(f"check points: {CHECK_POINTS}")
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    main()
