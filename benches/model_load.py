#!/usr/bin/env python3
"""The top-plate load the model sums from its block runs, against the assembled top plate."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import adc, blocks  # noqa: E402


def main():
    try:
        runs = blocks.Blocks.of_command()
        array = blocks.measure_array(runs)
        whole = runs.run("top_plate_load", ["load_p_ff", "load_n_ff", "cx_ff"])
        switch = runs.run("switch_load", ["c_out_ff"])
        comparator = runs.run("comparator_load", ["load_p_ff", "load_n_ff", "cx_ff"])
        strap = runs.run("strap_load", ["c_strap_ff"])
    except blocks.BlockError as error:
        print(f"model_load: {error}", file=sys.stderr)
        sys.exit(1)
    rest, coupling = adc.block_load(switch, comparator, strap)
    print(f"load_closure_ff = {adc.load_closure(array, rest, coupling, whole):.3f}")


if __name__ == "__main__":
    main()
