#!/usr/bin/env python3
"""Converts the eight DC inputs of the accuracy row at tt and prints a line for each."""
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = [7, 129, 255, 511, 512, 768, 895, 1016]
CPU_MINUTES_PER_RUN = 1.8
OUT = Path("build/conversion")
FIGURE = re.compile(r"^(vin_diff_v|code_expected|code|error_lsb)\s*=\s*(\S+)", re.M)


def main():
    cores = os.cpu_count() or 1
    waves = -(-len(CODES) // cores)
    minutes = max(1, round(waves * CPU_MINUTES_PER_RUN))
    print(f"Converting {len(CODES)} DC inputs at tt, fast mode, one ngspice run each on {cores} cores: "
          f"about {minutes} minutes.", flush=True)
    command = ["signoff", "sim", "signoff/adc.toml", "dc_codes", "--corner", "tt", "--out", str(OUT),
               "--at", "dc_code=" + ",".join(str(code) for code in CODES)]
    # the rows of the model are not measured yet, so signoff's own exit status says nothing here
    run = subprocess.run(command, capture_output=True, text=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "signoff.log").write_text(run.stdout + run.stderr)

    print(f"{'input (V)':>10} {'expected':>9} {'code':>6} {'error (LSB)':>12}")
    missing = []
    for code in CODES:
        log = OUT / "spec" / "dc_codes" / f"tt_dc_code_{code:.1f}" / "run.log"
        figures = dict(FIGURE.findall(log.read_text())) if log.exists() else {}
        if set(figures) != {"vin_diff_v", "code_expected", "code", "error_lsb"}:
            missing.append(code)
            print(f"{'':>10} {code:9d} {'none':>6} {'':>12}   see {log}")
            continue
        print(f"{float(figures['vin_diff_v']):10.4f} {code:9d} {int(float(figures['code'])):6d} "
              f"{int(float(figures['error_lsb'])):+12d}")
    if missing:
        print(f"no code for input {', '.join(map(str, missing))}; signoff's output is in {OUT / 'signoff.log'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
