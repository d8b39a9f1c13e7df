#!/usr/bin/env python3
"""The datasheet's curves from a signoff run: python3 tools/datasheet_figures.py RUN_FOLDER OUT."""
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def fail(message):
    sys.exit(f"datasheet_figures: {message}")


def run_name(folder):
    """The commit that the run was made on, from the repository holding the run folder."""
    found = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        fail(f"{folder} is not inside a git checkout, so the run can't be named")
    return f"signoff run of {found.stdout.strip()}"


def read_csv(path):
    if not path.is_file():
        fail(f"no {path}")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def worst_dnl(spec, label, out):
    samples = []
    for log in spec.glob("linearity/*_sample_*/command.log"):
        found = re.search(r"^dnl_max_lsb = (\S+)", log.read_text(), re.MULTILINE)
        if not found:
            fail(f"{log} has no dnl_max_lsb")
        samples.append((float(found.group(1)), log.parent))
    if not samples:
        fail(f"no linearity samples under {spec}")
    dnl_max, folder = max(samples)
    rows = [row for row in read_csv(folder / "linearity.csv") if row["dnl_lsb"]]
    figure, axes = pyplot.subplots(figsize=(6, 3))
    axes.plot([int(row["code"]) for row in rows], [float(row["dnl_lsb"]) for row in rows],
              linewidth=0.6)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"DNL of the worst of {len(samples)} mismatch samples ({folder.name}), "
                   f"{dnl_max:.3f} LSB", fontsize=9)
    axes.grid(True, alpha=0.3)
    finish(figure, axes, label, "model on the extracted array", out / "dnl_worst_seed.png")


def model_spectra(spec, label, out, corner="tt"):
    figure, panes = pyplot.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    log = (spec / "model" / corner / "command.log").read_text()
    for pane, mode in zip(panes, ("fast", "slow")):
        rows = read_csv(spec / "model" / corner / f"spectrum_{mode}.csv")
        found = re.search(rf"^sndr_{mode}_db = (\S+)", log, re.MULTILINE)
        if not found:
            fail(f"the model at {corner} printed no sndr_{mode}_db")
        pane.plot([int(row["bin"]) for row in rows], [float(row["dbfs"]) for row in rows],
                  linewidth=0.5)
        pane.set_ylabel("dBFS")
        pane.set_ylim(-130, 5)
        pane.set_title(f"{mode} mode at {corner}, -0.5 dBFS in bin 1531 of 4096: "
                       f"SNDR {float(found.group(1)):.1f} dB", fontsize=9)
        pane.grid(True, alpha=0.3)
    panes[-1].set_xlabel("bin")
    finish(figure, panes[-1], label, "model, worst of its mismatch samples",
           out / "model_spectrum.png")


def dc_error(spec, label, out):
    rows = [row for row in read_csv(spec / "values.csv") if row["row"] == "dc_error"]
    if not rows:
        fail("values.csv holds no dc_error row")
    figure, axes = pyplot.subplots(figsize=(6, 3))
    for corner in CORNERS:
        points = sorted((float(re.search(r"dc_code=(\S+)", row["where"]).group(1)),
                         float(row["value"]))
                        for row in rows if row["where"].split()[0] == corner)
        if len(points) != 8:
            fail(f"dc_error has {len(points)} inputs at {corner}, not 8")
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code of the DC input")
    axes.set_ylabel("error (LSB)")
    axes.set_title("DC error, fast mode, before any trim", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    finish(figure, axes, label, "transistors with the extracted array", out / "dc_error.png")


def finish(figure, axes, label, source, path):
    figure.text(0.99, 0.01, f"{source}, {label}", fontsize=7, ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    print(f"wrote {path}")


def main():
    if len(sys.argv) != 3:
        fail("usage: datasheet_figures.py RUN_FOLDER OUT")
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    spec = folder / "spec"
    if not spec.is_dir():
        fail(f"no spec folder in {folder}")
    out.mkdir(parents=True, exist_ok=True)
    label = run_name(folder)
    worst_dnl(spec, label, out)
    model_spectra(spec, label, out)
    dc_error(spec, label, out)


if __name__ == "__main__":
    main()
