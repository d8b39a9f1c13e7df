#!/usr/bin/env python3
"""Prints each bench's run count and time from a sign-off run's folder.

report.json holds no timings, so each run's time is taken from its folder: from the deck's
write to the log's last write.
"""
import json
import sys
from collections import defaultdict
from pathlib import Path


def bench_times(report_path):
    report = Path(report_path)
    verdict = json.loads(report.read_text())["verdict"]
    runs = defaultdict(list)
    for log in sorted((report.parent / "spec").glob("*/*/run.log")):
        deck = log.with_name("run.sp")
        if not deck.exists():
            raise SystemExit(f"no deck beside {log}")
        runs[log.parent.parent.name].append(log.stat().st_mtime - deck.stat().st_mtime)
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


if __name__ == "__main__":
    main()
