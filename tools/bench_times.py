#!/usr/bin/env python3
"""Prints each bench's run count and time from a sign-off run's folder.

report.json holds no timings, so each run's time is taken from its folder: from the deck's
write to the log's last write, or for a command bench from its command line to its log.
"""
import json
import sys
from collections import defaultdict
from pathlib import Path


def bench_times(report_path):
    report = Path(report_path)
    verdict = json.loads(report.read_text())["verdict"]
    runs = defaultdict(list)
    for folder in sorted(path for path in (report.parent / "spec").glob("*/*") if path.is_dir()):
        if (folder / "run.log").exists():
            start, end = folder / "run.sp", folder / "run.log"
        elif (folder / "command.log").exists():
            start, end = folder / "command.log.cmd", folder / "command.log"
        else:
            raise SystemExit(f"no run log in {folder}")
        if not start.exists():
            raise SystemExit(f"no {start.name} beside {end}")
        runs[folder.parent.name].append(end.stat().st_mtime - start.stat().st_mtime)
    if not runs:
        raise SystemExit(f"no bench runs under {report.parent / 'spec'}")
    return verdict, runs


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py build/signoff/NAME/report.json")
    verdict, runs = bench_times(sys.argv[1])
    print(f"bench times of the run ({verdict}):")
    print(f"{'bench':24s} {'runs':>5s} {'total s':>9s} {'longest s':>10s}")
    for bench, times in sorted(runs.items()):
        print(f"{bench:24s} {len(times):5d} {sum(times):9.0f} {max(times):10.0f}")
    total = sum(sum(times) for times in runs.values())
    print(f"{'all benches':24s} {sum(len(times) for times in runs.values()):5d} {total:9.0f}"
          f"   ({total / 60:.1f} minutes of run time, one thread a run)")


if __name__ == "__main__":
    main()
