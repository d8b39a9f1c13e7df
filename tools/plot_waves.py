#!/usr/bin/env python3
"""Plots the waves bench: top plates, VCM, clocks and the latched decision of two conversions."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["topp", "topn", "vcm", "vref", "clk", "clkc", "sample", "cmp_p", "valid"]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"{path}: expected {2 * len(NAMES)} columns, found {data.shape}")
    time = data[:, 0] * 1e9
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_waves.py waves.txt out.png")
    time, wave = load(sys.argv[1])
    figure, axes = plt.subplots(3, 1, figsize=(9, 7), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1, 1.5]})
    axes[0].plot(time, wave["topp"], label="topp")
    axes[0].plot(time, wave["topn"], label="topn")
    axes[0].plot(time, wave["vcm"], label="vcm")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, (wave["vref"] - 1.0) * 1e3, label="vref - 1 V")
    axes[1].set_ylabel("mV")
    axes[1].legend(loc="upper right")
    for offset, name in enumerate(["clk", "clkc", "sample", "cmp_p", "valid"]):
        axes[2].plot(time, wave[name] / max(wave[name].max(), 1e-3) * 0.8 + 1.2 * offset, label=name)
    axes[2].set_yticks([1.2 * index + 0.4 for index in range(5)], ["clk", "clkc", "sample", "cmp_p", "valid"])
    axes[2].set_xlabel("time (ns)")
    figure.suptitle("dc_codes input at code 768, fast mode, tt (benches/waves.sp)")
    figure.tight_layout()
    Path(sys.argv[2]).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
