#!/usr/bin/env python3
"""DNL and missing codes of one corner and mismatch sample of cdac_array, from the bit-true model."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import blocks, converter, linearity  # noqa: E402

BITS = 10
GROUPS = blocks.GROUPS
TOPS = blocks.TOPS


def fail(message):
    print(f"linearity: {message}", file=sys.stderr)
    sys.exit(1)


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
    try:
        values = blocks.array_values(blocks.Blocks.of_command(subfolder="."))
        array = blocks.array_from(values, vref)
    except blocks.BlockError as error:
        fail(str(error))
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
