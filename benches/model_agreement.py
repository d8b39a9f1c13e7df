#!/usr/bin/env python3
"""Model code, with noise off, for the input of one dc_codes run, minus the transistors' code,
the model's common mode at D8 against the transistors', and the drivers' VREF and VCM charge
against the switching-energy routine's for that code."""
import dataclasses
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import adc, blocks, energy  # noqa: E402

COMMON_MODE = 0.5


def fail(message):
    print(f"model_agreement: {message}", file=sys.stderr)
    sys.exit(1)


def transistor_run(folder):
    log = folder / "run.log"
    if not log.is_file():
        fail(f"no run.log in {folder}")
    values = blocks.printed_values(log.read_text())
    wanted = ["code", "vin_diff_v", "vref_pin_v", "vcm_v", "vref_charge_pc", "vcm_charge_pc"]
    wanted += [f"vcm_at_d{bit}" for bit in range(9, -1, -1)]
    wanted += [f"cm_at_d{bit}" for bit in range(9, -1, -1)]
    absent = [name for name in wanted if name not in values]
    if absent:
        fail(f"the transient printed no {', '.join(absent)}")
    return values


def terms_of(array, load, run):
    """The rest of the top-plate load beyond the array's own, with VREF and VCM at the pins.

    The load bench gives Cp + 2 Cx a side for the assembled top plate, and Cx alone; what the
    array holds of both comes off them.
    """
    coupling = load["cx_ff"] * 1e-15 - array.coupling
    rest = {side: load[f"load_{side}_ff"] * 1e-15 - adc.array_load(array, side) - 2 * coupling
            for side in ("p", "n")}
    return adc.Terms(vref=run["vref_pin_v"], vcm=run["vcm_v"], load_p=rest["p"],
                     load_n=rest["n"], coupling=coupling, ktc=False)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    run = transistor_run(folder)
    reference = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        parts = blocks.Blocks.of_run(folder, subfolder="model")
        array = blocks.measure_array(parts)
        load = parts.run("top_plate_load", ["load_p_ff", "load_n_ff", "cx_ff"])
        divider = parts.run("vcm_level", ["vcm_v", "vcm_rth_kohm", "vcm_cap_pf"])
        offset = parts.run("comparator_cm_offset", blocks.OFFSET_FIGURES)
        wiring = blocks.bottom_wiring(parts.netlist)
    except blocks.BlockError as error:
        fail(str(error))

    terms = terms_of(array, load, run)
    # the model's own VCM at each decision, and the offset at each decision's common mode
    placed, _ = adc.vcm_terms(terms, dataclasses.replace(adc.loaded(array, terms), bottom=wiring),
                              divider, "fast")
    modelled = adc.with_offset(placed, offset, "fast", reference)
    code = adc.convert(array, modelled.quiet(), run["vin_diff_v"], COMMON_MODE)
    print(f"model_code = {code}")
    print(f"model_delta_lsb = {code - round(run['code'])}")

    # the top plates' common mode at D8
    common = adc.common_modes(array, modelled, run["vin_diff_v"], COMMON_MODE)
    print(f"vcm_d8_model_v = {modelled.vcm_decisions[1]:.5f}")
    print(f"cm_d8_model_v = {common[1]:.5f}")
    print(f"cm_d8_transistors_v = {run['cm_at_d8']:.5f}")
    print(f"cm_d8_model_error_mv = {(common[1] - run['cm_at_d8']) * 1e3:.3f}")

    # the routine on the extracted capacitances, with VREF and VCM as the run had them; no plate
    # sits at VCM in the track, which takes D9's level
    wired = dataclasses.replace(array, vref=run["vref_pin_v"], vcm_level=run["vcm_v"],
                                bottom=wiring)
    vcm_levels = [run["vcm_at_d9"]] + [run[f"vcm_at_d{bit}"] for bit in range(9, -1, -1)]
    supplies = energy.conversion_supplies(wired, round(run["code"]), vcm_levels)
    for name, model in (("vref", supplies.vref), ("vcm", supplies.vcm)):
        measured = run[f"{name}_charge_pc"]
        print(f"{name}_charge_model_pc = {model * 1e12:.4f}")
        print(f"{name}_charge_error_pct = {(measured / (model * 1e12) - 1) * 100:.2f}")


if __name__ == "__main__":
    main()
