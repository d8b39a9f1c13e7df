#!/usr/bin/env python3
"""DNL and missing codes of one corner and mismatch sample of cdac_array, from the bit-true model
with the comparator's offset at each decision's common mode, in both modes."""
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import adc, blocks, converter, linearity  # noqa: E402

BITS = 10
GROUPS = blocks.GROUPS
TOPS = blocks.TOPS


def fail(message):
    print(f"linearity: {message}", file=sys.stderr)
    sys.exit(1)


def report(array, values, result, missing_codes):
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
          f"{max([*array.cross_p.values(), *array.cross_n.values()], default=0.0) * 1e15:.4f}")
    print(f"worst code {result.worst_code}, DNL {result.worst:+.4f} LSB, "
          f"average width {result.lsb * 1e3:.5f} mV")
    print(f"cp_topp_ff = {array.parasitic_p * 1e15:.4f}")
    print(f"cp_topn_ff = {array.parasitic_n * 1e15:.4f}")
    print(f"c_msb_p_ff = {array.p['msb'] * 1e15:.4f}")
    print(f"dnl_max_lsb = {result.dnl_max:.5f}")
    print(f"missing_codes = {missing_codes}")


def mismatch_seed(header):
    """The seed of the run's mismatch sample, from its header's options; none in a nominal run,
    whose header names no mismatch models."""
    if not re.search(r"^\.lib\s+\S+\s+\S+_mismatch\s*$", header, re.IGNORECASE | re.MULTILINE):
        return None
    found = re.search(r"^\.option.*\bseed=(\d+)", header, re.IGNORECASE | re.MULTILINE)
    return int(found.group(1)) if found else None


def mode_terms(array, offset, divider, mode, vref):
    """Quiet terms of one mode: VCM at each decision from the second step's charge on this
    array and the divider, and the offset at VREF/2 with its change over the common-mode step."""
    placed, _ = adc.vcm_terms(adc.Terms(vref=vref, ktc=False), array, divider, mode)
    return adc.with_offset(placed, offset, mode, vref)


def worse_mode(results):
    """The mode whose DNL with the term is the larger; results maps a mode to its DNL first."""
    return max(results, key=lambda mode: results[mode][0].dnl_max)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))

    # Each sample's header carries that sample's mismatch for every cell of the run, so the
    # comparator and the divider below are the sample's own: array sample N is paired with
    # comparator seed N, and a corner's 100 samples hold 100 comparators.
    try:
        runs = blocks.Blocks.of_command(subfolder=".")
        values = blocks.array_values(runs)
        array = blocks.array_from(values, vref)
        wired = replace(array, bottom=blocks.bottom_wiring(runs.netlist))
        divider = runs.run("vcm_level", ["vcm_v", "vcm_rth_kohm", "vcm_cap_pf"])
        offset = runs.run("comparator_cm_offset", blocks.OFFSET_FIGURES)
    except blocks.BlockError as error:
        fail(str(error))

    results = {}
    for mode in adc.CLOCK_HZ:
        terms = mode_terms(wired, offset, divider, mode, vref)
        try:
            levels, flat_levels = adc.transition_levels_pair(array, terms)
            result = linearity.dnl(levels, bits=BITS)
            flat = linearity.dnl(flat_levels, bits=BITS)
        except ValueError as error:
            fail(f"{mode} mode: {error}")
        common = adc.common_modes(array, terms)
        results[mode] = (result, flat, levels, common)
    worst = worse_mode(results)
    result, _, levels, _ = results[worst]

    # per-code table for the datasheet plots, of the worse mode
    rows = ["code,level_v,dnl_lsb"]
    for code, level in enumerate(levels, start=1):
        dnl = f"{result.dnl[code - 1]:.6f}" if code <= len(result.dnl) else ""
        rows.append(f"{code},{level:.9e},{dnl}")
    (folder / "linearity.csv").write_text("\n".join(rows) + "\n")

    seed = mismatch_seed(runs.header)
    if seed is not None:
        print(f"mismatch_seed = {seed}")
    for mode, (mode_result, flat, _, common) in results.items():
        print(f"offset_{mode}_mv = {offset[f'offset_{mode}_mv']:.4f}")
        print(f"offset_change_{mode}_uv = {offset[f'offset_change_{mode}_uv']:.1f}")
        print(f"cm_from_d9_mv_at_d8_{mode} = {(common[1] - common[0]) * 1e3:.3f}")
        print(f"dnl_{mode}_without_term_lsb = {flat.dnl_max:.5f}")
        print(f"dnl_{mode}_lsb = {mode_result.dnl_max:.5f}")
    print(f"dnl_without_term_lsb = "
          f"{max(flat.dnl_max for _, flat, _, _ in results.values()):.5f}")
    print(f"worse mode: {worst}")
    report(array, values, result, max(item[0].missing_codes for item in results.values()))


if __name__ == "__main__":
    main()
