#!/usr/bin/env python3
"""Codes and spectrum of the transistor-level sine: python3 tools/sine_spectrum.py RUNS PNG."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import spectrum  # noqa: E402

POINTS = 64
CYCLES = 23


def codes(folder):
    record = {}
    logs = sorted(Path(folder).glob("*segment*/run.log"))
    if not logs:
        sys.exit(f"sine_spectrum: no runs under {folder}")
    for log in logs:
        text = log.read_text()
        if "converted = 8" not in text:
            sys.exit(f"sine_spectrum: {log} did not convert its eight points")
        for point, code in re.findall(r"^point (\d+) code (\d+)\s*$", text, re.MULTILINE):
            record[int(point)] = int(code)
    missing = [point for point in range(POINTS) if point not in record]
    if missing:
        sys.exit(f"sine_spectrum: no code for points {missing}")
    return [record[point] for point in range(POINTS)]


def main():
    folder, picture = sys.argv[1], Path(sys.argv[2])
    record = codes(folder)
    result = spectrum.analyse(record, CYCLES, POINTS)
    print("codes:", " ".join(map(str, record)))
    print(f"SNDR {result.sndr:.2f} dB, SFDR {result.sfdr:.2f} dB, ENOB {result.enob:.2f}, "
          f"largest spur in bin {result.largest_spur_bin}")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot(range(len(result.dbfs)), result.dbfs, marker="o", markersize=3)
    axes.set_xlabel(f"bin of {POINTS}")
    axes.set_ylabel("dBFS")
    axes.set_title(f"transistor-level sine at ff_hot, SNDR {result.sndr:.1f} dB")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=100)


if __name__ == "__main__":
    main()
