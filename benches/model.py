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
CLOCK_HZ = {"fast": 28e6, "slow": 7e6}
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
        divider = runs.run("vcm_level", ["vcm_v", "vref_drop_mv"])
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
            offset = mismatched.run("comparator_offset", ["offset_fast_mv", "offset_slow_mv"],
                                    name=f"comparator_offset_{seed}")
            samples.append((seed, sample_array, offset))
    except blocks.BlockError as error:
        fail(str(error))

    rest, coupling = adc.block_load(switch, comparator, strap)

    # VREF at the pin: the divider's own drop and the DAC's average charge through 50 ohm
    static = reference - divider["vref_drop_mv"] * 1e-3
    probe = replace(array, vref=static, vcm_level=divider["vcm_v"])

    for mode, clock_hz in CLOCK_HZ.items():
        rate = clock_hz / adc.CLOCKS
        vref = static - REFERENCE_OHM * reference_charge(probe) * rate
        nominal = adc.Terms(
            vref=vref, vcm=divider["vcm_v"], load_p=rest["p"], load_n=rest["n"],
            coupling=coupling, noise=noise[f"noise_{mode}_mv"] * 1e-3,
            droop=tuple((plate, run[f"drift_{mode}_mv"] * 1e-3) for plate, run in droop.items()),
            settling=settling_share(driver, vref, clock_hz), temperature=temperature)

        # every mismatch sample of the array, each with its own comparator offset
        results = []
        for seed, sample_array, offset in samples:
            terms = replace(nominal, offset=offset[f"offset_{mode}_mv"] * 1e-3)
            record = adc.sine_record(sample_array, terms, POINTS, SIGNAL_BIN, LEVEL_DBFS,
                                     seed=seed)
            try:
                result = spectrum.analyse(record, SIGNAL_BIN, POINTS)
                dnl = linearity.dnl(adc.transition_levels(sample_array, terms), bits=adc.BITS)
            except ValueError as error:
                fail(f"{mode} mode, seed {seed}: {error}")
            results.append((result.sndr, seed, terms, result, dnl, record))
        sndr, seed, terms, result, _, record = min(results, key=lambda item: item[0])
        dnl = max((item[4] for item in results), key=lambda item: item.dnl_max)

        ktc = math.sqrt(2) * adc.ktc_sigma(adc.loaded(array, terms), terms, "p")
        print(f"vref_pin_{mode}_v = {vref:.6f}")
        print(f"noise_{mode}_mv = {terms.noise * 1e3:.4f}")
        print(f"ktc_{mode}_uv = {ktc * 1e6:.2f}")
        print(f"settling_share_{mode} = {terms.settling:.3e}")
        print(f"worst_seed_{mode} = {seed}")
        print(f"offset_{mode}_mv = {terms.offset * 1e3:.3f}")
        print(f"sfdr_{mode}_db = {result.sfdr:.2f}")
        print(f"enob_{mode} = {result.enob:.3f}")
        print(f"dnl_{mode}_lsb = {dnl.dnl_max:.4f}")
        print(f"missing_codes_{mode} = {max(item[4].missing_codes for item in results)}")
        print(f"sndr_{mode}_db = {sndr:.2f}")

        # the worst sample's record and spectrum, for the datasheet
        rows = ["bin,dbfs"] + [f"{index},{value:.3f}" for index, value in enumerate(result.dbfs)]
        (folder / f"spectrum_{mode}.csv").write_text("\n".join(rows) + "\n")
        (folder / f"codes_{mode}.csv").write_text("\n".join(map(str, record)) + "\n")


if __name__ == "__main__":
    main()
