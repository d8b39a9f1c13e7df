#!/usr/bin/env python3
"""SNDR and DNL of both modes at one corner, from the model on this corner's block runs."""
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import adc, blocks, converter, energy, linearity, spectrum  # noqa: E402

POINTS = 4096
SIGNAL_BIN = 1531
LEVEL_DBFS = -0.5
REFERENCE_OHM = 50
MISMATCH_SEEDS = range(1, 11)
SEEDS = {"fast": 1, "slow": 2}


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def settling_share(driver, vref, clock_hz):
    """Share of a move left when the comparator starts, half a clock after the move.

    The driver bench gives the time for the second step (VREF/4 on the top plate) to come
    within 1 mV, and the slowest time constant of any move; the rest decays with that.
    """
    tau = max(driver[name] for name in ("tau_vcm_ns", "tau_vss_ns", "tau_vref_ns", "tau_msb_ns"))
    half = 0.5e9 / clock_hz
    left = 1e-3 / (vref / 4) * math.exp(-(half - driver["t_settle_ns"]) / tau)
    return min(left, 1.0)


def reference_charge(array, common_mode=0.5):
    """Charge from VREF in one conversion of a mid-scale input: the moves, and the return of
    every non-MSB plate to VREF at the next track, with the top plates then on the input."""
    conversion = converter.convert(array, 0.0, common_mode)
    moves = energy.conversion_switching(array, conversion).charge
    last = conversion.steps[-1]
    reset = 0.0
    for side, top in (("p", last.topp), ("n", last.topn)):
        for name, capacitance in array.groups(side).items():
            if name != "msb":
                before = last.plates[side][name] - top
                reset += capacitance * ((array.vref - common_mode) - before)
    return moves + reset


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    reference = float(os.environ["SIGNOFF_VREF"])
    try:
        runs = blocks.Blocks.of_command()
        array = blocks.measure_array(runs)
        switch = runs.run("switch_load", ["c_out_ff"])
        comparator = runs.run("comparator_load", ["load_p_ff", "load_n_ff", "cx_ff"])
        strap = runs.run("strap_load", ["c_strap_ff"])
        wiring = blocks.bottom_wiring(runs.netlist)
        divider = runs.run("vcm_level", ["vcm_v", "vref_drop_mv", "vcm_rth_kohm", "vcm_cap_pf"])
        noise = runs.run("comparator_noise", ["noise_fast_mv", "noise_slow_mv"])
        driver = runs.run("driver_step", ["t_settle_ns", "tau_vcm_ns", "tau_vss_ns",
                                          "tau_vref_ns", "tau_msb_ns"])
        droop = {plate: runs.run("hold_droop", ["drift_fast_mv", "drift_slow_mv"],
                                 params={"plate": plate}, name=f"hold_droop_{plate}")
                 for plate in (0, 0.5, 1.0)}
        samples = []
        for seed in MISMATCH_SEEDS:
            mismatched = runs.with_mismatch(seed)
            sample_array = blocks.measure_array(mismatched)
            offset = mismatched.run("comparator_cm_offset", blocks.OFFSET_FIGURES,
                                    name=f"comparator_cm_offset_{seed}")
            samples.append((seed, sample_array, offset))
    except blocks.BlockError as error:
        fail(str(error))

    rest, coupling = adc.block_load(switch, comparator, strap)

    # VREF at the pin: the divider's own drop and the DAC's average charge through 50 ohm
    static = reference - divider["vref_drop_mv"] * 1e-3
    base = adc.Terms(vref=static, vcm=reference / 2, load_p=rest["p"], load_n=rest["n"],
                     coupling=coupling)
    wired = replace(adc.loaded(array, base), bottom=wiring)

    for mode, clock_hz in adc.CLOCK_HZ.items():
        rate = clock_hz / adc.CLOCKS

        # VCM at each decision from the second step's charge and the divider
        placed, charge = adc.vcm_terms(base, wired, divider, mode)
        levels = placed.vcm_decisions
        probe = replace(array, vref=static, vcm_level=placed.vcm)
        vref = static - REFERENCE_OHM * reference_charge(probe) * rate
        nominal = replace(
            placed, vref=vref, noise=noise[f"noise_{mode}_mv"] * 1e-3,
            droop=tuple((plate, run[f"drift_{mode}_mv"] * 1e-3) for plate, run in droop.items()),
            settling=settling_share(driver, vref, clock_hz), temperature=temperature)

        # every mismatch sample of the array, each with its own comparator, with the offset at
        # each decision's common mode and with the offset of VREF/2 throughout
        results = []
        for seed, sample_array, offset in samples:
            terms = adc.with_offset(nominal, offset, mode, reference)
            flat = replace(terms, offset_slope=0.0)
            try:
                record = adc.sine_record(sample_array, terms, POINTS, SIGNAL_BIN, LEVEL_DBFS,
                                         seed=seed)
                result = spectrum.analyse(record, SIGNAL_BIN, POINTS)
                flat_sndr = spectrum.analyse(
                    adc.sine_record(sample_array, flat, POINTS, SIGNAL_BIN, LEVEL_DBFS, seed=seed),
                    SIGNAL_BIN, POINTS).sndr
                transitions, flat_transitions = adc.transition_levels_pair(sample_array, terms)
                dnl = linearity.dnl(transitions, bits=adc.BITS)
                flat_dnl = linearity.dnl(flat_transitions, bits=adc.BITS)
            except ValueError as error:
                fail(f"{mode} mode, seed {seed}: {error}")
            results.append((result.sndr, seed, terms, result, dnl, record, offset, flat_sndr,
                            flat_dnl))
        sndr, seed, terms, result, _, record, offset, _, _ = min(results, key=lambda item: item[0])
        dnl = max((item[4] for item in results), key=lambda item: item.dnl_max)
        flat_dnl = max(item[8].dnl_max for item in results)
        flat_sndr = min(item[7] for item in results)
        change = max((item[6][f"offset_change_{mode}_uv"] for item in results), key=abs)
        common = adc.common_modes(array, terms)

        ktc = math.sqrt(2) * adc.ktc_sigma(adc.loaded(array, terms), terms, "p")
        print(f"vref_pin_{mode}_v = {vref:.6f}")
        print(f"noise_{mode}_mv = {terms.noise * 1e3:.4f}")
        print(f"ktc_{mode}_uv = {ktc * 1e6:.2f}")
        print(f"settling_share_{mode} = {terms.settling:.3e}")
        print(f"second_step_charge_{mode}_pc = {charge * 1e12:.4f}")
        for bit, level, top in zip(range(adc.BITS - 1, -1, -1), levels, common):
            print(f"vcm_at_d{bit}_{mode}_v = {level:.5f}")
            print(f"cm_at_d{bit}_{mode}_v = {top:.5f}")
        print(f"worst_seed_{mode} = {seed}")
        print(f"offset_{mode}_mv = {offset[f'offset_{mode}_mv']:.3f}")
        print(f"offset_change_{mode}_uv = {offset[f'offset_change_{mode}_uv']:.1f}")
        print(f"offset_change_largest_{mode}_uv = {change:.1f}")
        print(f"sfdr_{mode}_db = {result.sfdr:.2f}")
        print(f"enob_{mode} = {result.enob:.3f}")
        print(f"dnl_{mode}_without_term_lsb = {flat_dnl:.4f}")
        print(f"dnl_{mode}_lsb = {dnl.dnl_max:.4f}")
        print(f"missing_codes_{mode} = {max(item[4].missing_codes for item in results)}")
        print(f"sndr_{mode}_without_term_db = {flat_sndr:.2f}")
        print(f"sndr_{mode}_db = {sndr:.2f}")

        # the worst sample's record and spectrum, for the datasheet
        rows = ["bin,dbfs"] + [f"{index},{value:.3f}" for index, value in enumerate(result.dbfs)]
        (folder / f"spectrum_{mode}.csv").write_text("\n".join(rows) + "\n")
        (folder / f"codes_{mode}.csv").write_text("\n".join(map(str, record)) + "\n")


if __name__ == "__main__":
    main()
