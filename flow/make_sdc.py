#!/usr/bin/env python3
"""The flow's constraints with the comparator delays of this build's cmp_delay runs filled in."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "flow" / "constraint.sdc"
OUTPUT = ROOT / "build" / "flow" / "constraint.sdc"
HALF_PERIOD_NS = 1e9 / 28e6 / 2

# figure of the deck, and the corner whose run gives it
DELAYS = {
    "cmp_delay_max_ns": "ss_cold",
    "cmp_delay_min_ns": "ff_hot",
}


class DelayError(Exception):
    pass


def run_log(corner):
    return ROOT / "build" / "flow" / f"cmp_delay.{corner}" / "spec" / "cmp_delay" / corner / "run.log"


def read_delay(text, figure):
    """One delay in ns from a cmp_delay run's log, from a run that decided every evaluation right."""
    if re.findall(r"^decisions_right = (\S+)\s*$", text, re.M) != ["1"]:
        raise DelayError("the run did not report every decision right")
    found = re.findall(rf"^{figure} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise DelayError(f"the run printed {figure} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise DelayError(f"{figure} = {found[0]} is not a number") from None

    # The deck starts its figures at 0 and 1e3 ns, so a value outside the low phase was never measured.
    if not 0 < value < HALF_PERIOD_NS:
        raise DelayError(f"{figure} = {value} ns lies outside the clock's low phase")
    return value


def fill(template, delays):
    for figure, value in delays.items():
        placeholder = f"@{figure}@"
        if template.count(placeholder) != 1:
            raise DelayError(f"the constraints hold {placeholder} {template.count(placeholder)} times")
        template = template.replace(placeholder, f"{value:g}")
    if left := re.findall(r"@\w+@", template):
        raise DelayError(f"the constraints hold placeholders with no figure: {', '.join(left)}")
    return template


def main():
    delays = {}
    for figure, corner in DELAYS.items():
        log = run_log(corner)
        if not log.is_file():
            raise DelayError(f"no cmp_delay run at {corner} in {log.parent}")
        try:
            delays[figure] = read_delay(log.read_text(), figure)
        except DelayError as error:
            raise DelayError(f"{log}: {error}") from None
    if delays["cmp_delay_min_ns"] >= delays["cmp_delay_max_ns"]:
        raise DelayError(f"the earliest move ({delays['cmp_delay_min_ns']} ns) is not before "
                         f"the latest settling ({delays['cmp_delay_max_ns']} ns)")

    sources = [f"# {figure} = {value:g} from {run_log(DELAYS[figure]).relative_to(ROOT)}"
               for figure, value in delays.items()]
    header = ["# written by flow/make_sdc.py from flow/constraint.sdc", *sources, ""]
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(header) + fill(TEMPLATE.read_text(), delays))
    for line in sources:
        print(line[2:])


if __name__ == "__main__":
    try:
        main()
    except (DelayError, OSError) as error:
        print(f"make_sdc: {error}", file=sys.stderr)
        sys.exit(1)
