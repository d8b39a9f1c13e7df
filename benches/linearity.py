#!/usr/bin/env python3
"""DNL and missing codes of one corner and mismatch sample of cdac_array, from the bit-true model."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import converter, linearity  # noqa: E402

BITS = 10
GROUPS = converter.group_names(BITS)
TOPS = {"p": "topp", "n": "topn"}
PLATES = [f"{side}_{name}" for side in TOPS for name in GROUPS]
HELD = PLATES + list(TOPS.values()) + ["vss"]
PORTS = ["topp", "topn"] + PLATES + ["vss"]
FREQUENCY = 1e6


def fail(message):
    print(f"linearity: {message}", file=sys.stderr)
    sys.exit(1)


def deck(header, netlist):
    lines = [
        "* linearity: capacitance of every node of cdac_array to each top plate",
        f".include {header}",
        f".include {netlist}",
        "",
        "* every port on its own source at 0 V DC",
    ]
    for node in HELD:
        lines.append(f"v_{node} {node} 0 dc 0 ac 0")
    lines += [
        f"xarray {' '.join(PORTS)} cdac_array",
        "",
        ".control",
    ]

    # One top plate at 1 V AC at a time, so the current in each held node's source is
    # j w C to that top plate, and the driven source's own current is the total.
    for top in TOPS.values():
        lines += [f"alter v_{top} acmag = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
        for node in HELD:
            name = f"c_{top}_{node}" if node != top else f"c_{top}_total"
            sign = "-" if node == top else ""
            lines.append(f"let {name} = {sign}imag(i(v_{node})) / (2 * pi * real(frequency))")
            lines.append(f"print {name}")
        lines.append(f"alter v_{top} acmag = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder):
    # Twelve digits, because six resolve only 10 aF of a 2.7 pF group and leave about
    # 0.001 LSB of rounding in the DNL.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=12\n")
    (folder / "linearity.sp").write_text(deck(os.environ["SIGNOFF_HEADER"],
                                              os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", "linearity.sp"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "linearity.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}, see linearity.log")
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        fail(f"ngspice reported: {errors[0]}")

    values = {}
    for name, number in re.findall(r"^(c_\w+)\s*=\s*(\S+)", run.stdout, re.MULTILINE):
        values[name] = float(number)
    wanted = [f"c_{top}_{node}" if node != top else f"c_{top}_total"
              for top in TOPS.values() for node in HELD]
    absent = [name for name in wanted if name not in values]
    if absent:
        fail(f"no value printed for {', '.join(absent)}")
    return values


def array_from(values, vref):
    """Own groups, cross coupling, the other top plate, and the rest as the parasitic to ground.

    The rest is taken from the total rather than from vss alone, because an extracted netlist
    can hold capacitors to the global ground as well.
    """
    halves, cross, parasitic = {}, {}, {}
    for side, top in TOPS.items():
        opposite = "n" if side == "p" else "p"
        halves[side] = {name: values[f"c_{top}_{side}_{name}"] for name in GROUPS}
        cross[side] = {name: values[f"c_{top}_{opposite}_{name}"] for name in GROUPS}
        coupling = values[f"c_{top}_{TOPS[opposite]}"]
        parasitic[side] = (values[f"c_{top}_total"] - sum(halves[side].values())
                           - sum(cross[side].values()) - coupling)
    coupling = (values["c_topp_topn"] + values["c_topn_topp"]) / 2
    for side in TOPS:
        for name, value in halves[side].items():
            if value <= 0:
                fail(f"group {side}_{name} measured {value:g} F")
        if parasitic[side] < -1e-18:
            fail(f"parasitic of top{side} came out at {parasitic[side]:g} F")
    return converter.Array(halves["p"], halves["n"], parasitic["p"], parasitic["n"], coupling,
                           vref, cross_p=cross["p"], cross_n=cross["n"])


def report(array, values, result):
    # ratio to the group's share of its own half
    print(f"{'group':<8}{'P (fF)':>12}{'N (fF)':>12}{'P ratio':>10}{'N ratio':>10}")
    unit = {side: sum(array.groups(side).values()) / (1 << (BITS - 1)) for side in TOPS}
    for name in GROUPS:
        count = converter.group_units(BITS)[name]
        cells = [array.groups(side)[name] for side in TOPS]
        ratios = [cells[index] / (count * unit[side]) for index, side in enumerate(TOPS)]
        print(f"{name:<8}{cells[0] * 1e15:>12.4f}{cells[1] * 1e15:>12.4f}"
              f"{ratios[0]:>10.5f}{ratios[1]:>10.5f}")
    print(f"top plate to ground (fF): topp {array.parasitic_p * 1e15:.3f}, "
          f"topn {array.parasitic_n * 1e15:.3f}, of which to vss "
          f"{values['c_topp_vss'] * 1e15:.3f} and {values['c_topn_vss'] * 1e15:.3f}")
    print(f"topp to topn (fF): {array.coupling * 1e15:.3f}")
    print(f"largest cross coupling to the other half (fF): "
          f"{max(list(array.cross_p.values()) + list(array.cross_n.values())) * 1e15:.4f}")
    print(f"worst code {result.worst_code}, DNL {result.worst:+.4f} LSB, "
          f"average width {result.lsb * 1e3:.5f} mV")
    print(f"cp_topp_ff = {array.parasitic_p * 1e15:.4f}")
    print(f"cp_topn_ff = {array.parasitic_n * 1e15:.4f}")
    print(f"c_msb_p_ff = {array.p['msb'] * 1e15:.4f}")
    print(f"dnl_max_lsb = {result.dnl_max:.5f}")
    print(f"missing_codes = {result.missing_codes}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    values = simulate(folder)
    array = array_from(values, vref)
    levels = converter.transition_levels(array)
    result = linearity.dnl(levels, bits=BITS)

    # per-code table for the datasheet plots
    rows = ["code,level_v,dnl_lsb"]
    for code, level in enumerate(levels, start=1):
        dnl = f"{result.dnl[code - 1]:.6f}" if code <= len(result.dnl) else ""
        rows.append(f"{code},{level:.9e},{dnl}")
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")

    report(array, values, result)


if __name__ == "__main__":
    main()
