#!/usr/bin/env python3
"""sar_ctrl through the stock ORFS flow (with --run), and its routed violations and slacks."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
SLOW_LIB = PLATFORM_DIR / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = PLATFORM_DIR / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"
SDC = ROOT / "flow" / "constraint.sdc"
DERATE_PCT = 5
DESIGN = ROOT / "build" / "flow"


class FlowError(Exception):
    pass


def work_dir():
    """Where the checks write their scripts and logs: the bench's own folder under signoff."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return DESIGN


def run_flow(work, env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {work / 'flow.log'}")


def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.S | re.M)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


def route_counts(route_log):
    """The detailed router's last violation count and the antenna violations after it."""
    router = int(one_number(r"Number of violations = (\d+)", route_log, "violation count in the route log"))
    antenna = int(one_number(r"Found (\d+) net violations", route_log, "antenna net violations in the route log")) \
        + int(one_number(r"Found (\d+) pin violations", route_log, "antenna pin violations in the route log"))
    return router, antenna


def drc_count(report):
    """Markers in a check_drc report; an empty report is clean."""
    count = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and count == 0:
        raise FlowError("check_drc's report holds no violation that can be read")
    return count


def worst_slack(text, name):
    return float(one_number(r"^worst_slack (-?\d+\.\d+)$", text, f"worst slack in {name}.log"))


def read_design_script(results, lib, spef, body):
    return "\n".join([
        f"read_liberty {lib}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {SDC}",
        f"read_spef {spef}",
        "set_propagated_clock [all_clocks]",
        f"set_timing_derate -early {1 - DERATE_PCT / 100:.2f}",
        f"set_timing_derate -late {1 + DERATE_PCT / 100:.2f}",
        body,
    ]) + "\n"


def openroad(work, name, script, env):
    path = work / f"{name}.tcl"
    path.write_text(script)
    with open(work / f"{name}.log", "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(path)], cwd=work, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (work / f"{name}.log").read_text()
    if done.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"openroad failed in {name}, see {work / name}.log")
    return text


def slack(work, name, results, lib, spef, check, env):
    body = "\n".join([
        "check_setup -verbose",
        f"report_checks -path_delay {check} -group_path_count 5 -fields {{slew cap input_pins}} -digits 4",
        f"report_checks -path_delay {check} -from [get_ports {{cmp_p cmp_n}}] -digits 4",
        f"puts \"worst_slack [format %.4f [worst_slack -{check}]]\"",
    ])
    text = openroad(work, name, read_design_script(results, lib, spef, body), env)
    if re.search(r"unconstrained|no clock|unclocked", text, re.I):
        raise FlowError(f"{name}: check_setup reports unconstrained or unclocked points, see {work / name}.log")
    return worst_slack(text, name)


def main():
    # The build runs the flow once into build/flow, and the bench times that same routed
    # design, whose gate netlist the power benches hold.
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), NUM_CORES="2")
    if sys.argv[1:] == ["--run"]:
        DESIGN.mkdir(parents=True, exist_ok=True)
        run_flow(DESIGN, env)
    elif sys.argv[1:]:
        raise FlowError(f"unknown arguments {sys.argv[1:]}; the only one is --run")
    work = work_dir()
    work.mkdir(parents=True, exist_ok=True)

    results = DESIGN / "results" / "ihp-sg13g2" / "sar_ctrl" / "base"
    logs = DESIGN / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base"
    spef = results / "6_final.spef"
    for needed in (results / "6_final.odb", results / "6_final.v", results / "6_final.gds", spef):
        if not needed.is_file():
            raise FlowError(f"the flow left no {needed}; run make flow first")

    # detailed router's violations, antenna violations, and a fresh check of the filled design
    router, antenna = route_counts((logs / "5_2_route.log").read_text())
    drc_file = work / "final_drc.rpt"
    drc_file.unlink(missing_ok=True)
    openroad(work, "final_drc", f"read_db {results / '6_final.odb'}\ndrt::check_drc -output_file {drc_file}\n", env)
    if not drc_file.is_file():
        raise FlowError("check_drc wrote no report")
    final_drc = drc_count(drc_file.read_text())

    setup = slack(work, "setup_slow", results, SLOW_LIB, spef, "max", env)
    hold = slack(work, "hold_fast", results, FAST_LIB, spef, "min", env)

    final_log = (logs / "6_report.log").read_text()
    area = one_number(r"Design area ([\d.]+) um\^2", final_log, "design area in 6_report.log")
    total = int(one_number(r"Cell type report:.*?\n\s*Total\s+(\d+)", final_log, "cell count in 6_report.log"))
    fill = re.findall(r"Cell type report:.*?\n\s*Fill cell\s+(\d+)", final_log, re.S)
    cells = total - int(fill[-1]) if fill else total
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"route_violations = {max(router, final_drc) + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {DERATE_PCT}")
    print(f"flow: router {router}, final check_drc {final_drc}, antenna {antenna}; "
          f"design area {area} um^2, {cells} cells apart from fill; CPU {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
