#!/usr/bin/env python3
"""sar_ctrl through the stock ORFS flow (with --run), and its routed violations and slacks."""

import math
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
DERATE_PCT = 5
DESIGN = ROOT / "build" / "flow"
SDC = DESIGN / "constraint.sdc"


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


def derate_pct(text, check):
    """The derate that OpenSTA applied, from one path's arrival before and after set_timing_derate."""
    found = re.findall(rf"^derate_probe {check} (\S+) (\S+) (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no derate probe of the {check} paths found")
    pin, plain, derated = found[0]
    try:
        plain, derated = float(plain), float(derated)
    except ValueError:
        plain = derated = math.nan
    if not (math.isfinite(plain) and math.isfinite(derated)):
        raise FlowError(f"the derate probe at {pin} printed no arrival times")

    # The arrivals carry six decimals, so a short path can't give the ratio to 0.01 %.
    if plain < 0.1:
        raise FlowError(f"the derate probe at {pin} is too short ({plain} ns)")
    ratio = derated / plain
    return 100 * (ratio - 1 if check == "max" else 1 - ratio)


def async_checks(text, check):
    """Checks on the registers' asynchronous resets: how many, of how many pins, and the worst slack."""
    found = re.findall(rf"^async_checks {check} (\d+) (\d+) (\S+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"no count of the {check} checks on asynchronous resets found")
    checked, pins, worst = found[0]
    if int(checked) == 0:
        raise FlowError(f"no {'recovery' if check == 'max' else 'removal'} check is timed")
    try:
        slack = float(worst)
    except ValueError:
        slack = math.nan
    if not math.isfinite(slack):
        raise FlowError(f"the worst {check} slack on asynchronous resets is {worst}")
    return int(checked), int(pins), slack


TIMING_PROCS = r"""
proc arrival_at {check from to} {
    set ends [find_timing_paths -path_delay $check -from $from -to $to]
    return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

proc async_checks {check} {
    set ends [find_timing_paths -path_delay $check -to [all_registers -async_pins] \
        -group_path_count 10000 -endpoint_path_count 1]
    set worst none
    set checked {}
    foreach end $ends {
        set slack [get_property $end slack]
        if {$worst eq "none" || $slack < $worst} { set worst $slack }
        lappend checked [get_full_name [get_property $end endpoint]]
    }
    if {$worst ne "none"} { set worst [format %.4f $worst] }
    foreach pin [all_registers -async_pins] {
        if {[lsearch -exact $checked [get_full_name $pin]] < 0} { puts "no $check check at [get_full_name $pin]" }
    }
    puts "async_checks $check [llength $ends] [llength [all_registers -async_pins]] $worst"
}
"""


def timing_script(results, lib, spef, check):
    # The worst path that a register launches is timed before and after the derate, so the
    # derate is read back from OpenSTA rather than taken from this script.
    probe = [
        f"set probe [lindex [find_timing_paths -path_delay {check} -from [all_registers -clock_pins]] 0]",
        "set probe_from [get_property $probe startpoint]",
        "set probe_to [get_property $probe endpoint]",
        f"set plain [arrival_at {check} $probe_from $probe_to]",
        f"set_timing_derate -early {1 - DERATE_PCT / 100:.2f}",
        f"set_timing_derate -late {1 + DERATE_PCT / 100:.2f}",
        f"puts \"derate_probe {check} [get_full_name $probe_to] $plain [arrival_at {check} $probe_from $probe_to]\"",
    ]
    reports = [
        "check_setup -verbose",
        f"report_checks -path_delay {check} -group_path_count 5 -fields {{slew cap input_pins}} -digits 4",
        f"report_checks -path_delay {check} -from [get_ports {{cmp_p cmp_n}}] -digits 4",
        f"report_checks -path_delay {check} -to [all_registers -async_pins] -digits 4",
        f"async_checks {check}",
        f"puts \"worst_slack [format %.4f [worst_slack -{check}]]\"",
    ]
    return "\n".join([
        f"read_liberty {lib}",
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {SDC}",
        f"read_spef {spef}",
        "set_propagated_clock [all_clocks]",
        TIMING_PROCS,
        *probe,
        *reports,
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


def timing(work, name, results, lib, spef, check, env):
    """Worst slack, counting the reset's recovery or removal checks, the derate read back, and those checks."""
    text = openroad(work, name, timing_script(results, lib, spef, check), env)
    if re.search(r"unconstrained|no clock|unclocked", text, re.I):
        raise FlowError(f"{name}: check_setup reports unconstrained or unclocked points, see {work / name}.log")
    resets = async_checks(text, check)
    return min(worst_slack(text, name), resets[2]), derate_pct(text, check), resets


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
    for needed in (SDC, results / "6_final.odb", results / "6_final.v", results / "6_final.gds", spef):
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

    setup, late, recovery = timing(work, "setup_slow", results, SLOW_LIB, spef, "max", env)
    hold, early, removal = timing(work, "hold_fast", results, FAST_LIB, spef, "min", env)

    final_log = (logs / "6_report.log").read_text()
    area = one_number(r"Design area ([\d.]+) um\^2", final_log, "design area in 6_report.log")
    total = int(one_number(r"Cell type report:.*?\n\s*Total\s+(\d+)", final_log, "cell count in 6_report.log"))
    fill = re.findall(r"Cell type report:.*?\n\s*Fill cell\s+(\d+)", final_log, re.S)
    cells = total - int(fill[-1]) if fill else total
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"route_violations = {max(router, final_drc) + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {min(late, early):.2f}")
    print(f"recovery_slack_ns = {recovery[2]:.4f}")
    print(f"removal_slack_ns = {removal[2]:.4f}")
    print(f"flow: late derate {late:.3f} %, early {early:.3f} %; recovery checks on {recovery[0]} "
          f"and removal checks on {removal[0]} of {recovery[1]} reset pins", file=sys.stderr)
    print(f"flow: router {router}, final check_drc {final_drc}, antenna {antenna}; "
          f"design area {area} um^2, {cells} cells apart from fill; CPU {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
