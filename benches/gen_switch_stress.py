#!/usr/bin/env python3
"""Prints the per-device measure block of benches/switch_stress.sp, pasted between its markers."""
import re
import sys
from pathlib import Path

root = Path(__file__).resolve().parent.parent
netlist = root / "circuits" / "bootstrap_switch.sp"
deck = root / "benches" / "switch_stress.sp"

# the gate pull-down path, each device judged while it conducts
pulldown = ["moffc", "mi2n", "mq"]
conducts_v = 0.35

# pairs that the boosted gate sets, printed but kept out of the summary figure
boosted = {("ms1", "gb"), ("ms2", "gb"), ("min", "gb"), ("mp2", "gb"), ("moffc", "db")}

mos = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
passive = {"cap_cmim", "rppd", "cparasitic"}
pairs = ["gs", "gd", "gb", "ds", "db", "sb"]


def fail(message):
    sys.exit(f"gen_switch_stress: {message}")


def read_subckt():
    lines = []
    inside = False
    for raw in netlist.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "bootstrap_switch":
            inside = True
            pins = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
        if inside:
            lines.append(line)
    if not lines:
        fail(f"no subcircuit bootstrap_switch in {netlist}")
    return pins, lines


def read_bench_nets(pins):
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut":
            if words[-1] != "bootstrap_switch" or len(words) != len(pins) + 2:
                fail(f"the instance in {deck.name} does not match the pins {' '.join(pins)}")
            return dict(zip(pins, words[1:-1]))
    fail(f"no instance Xdut in {deck.name}")


pins, lines = read_subckt()
bench_nets = read_bench_nets(pins)


def node(name):
    name = name.lower()
    if name in bench_nets:
        net = bench_nets[name]
        return "0" if net == "0" else f"v({net})"
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        fail(f"cannot probe node {name}")
    return f"v(xdut.{name})"


# every MOS device of the netlist, in its order
devices = []
for line in lines:
    words = line.split()
    if not words[0].upper().startswith("X"):
        fail(f"cannot place {words[0]}: only subcircuit instances are expected")
    model = next((word for word in words[1:] if "=" not in word and (word in mos or word in passive)), None)
    if model is None:
        fail(f"cannot place {words[0]}: unknown model")
    if model in passive:
        continue
    nodes = words[1:words.index(model)]
    if len(nodes) != 4:
        fail(f"cannot place {words[0]}: {len(nodes)} nodes where a MOS has 4")
    name = words[0][1:].lower()
    if any(name == other for other, _, _ in devices):
        fail(f"device {name} appears twice")
    devices.append((name, mos[model], nodes))

names = [name for name, _, _ in devices]
for name in pulldown:
    if name not in names:
        fail(f"pull-down device {name} is not in the netlist")
for name, _ in boosted:
    if name not in names:
        fail(f"boosted-node device {name} is not in the netlist")

# each terminal pair, largest magnitude over the run
out = []
measured = []
for name, _, nodes in devices:
    t = dict(zip("dgsb", (node(n) for n in nodes)))
    out.append(f"* {name}: {' '.join(nodes)}")
    for pair in pairs:
        a, c = pair
        if t[a] == t[c]:
            continue
        measured.append((name, pair))
        out.append(f"let {name}_v{pair}_max_v = largest({t[a]}, {t[c]})")
    out.append("")
for item in boosted:
    if item not in measured:
        fail(f"boosted-node pair {item[0]} {item[1]} is not measured")

summary = [f"{name}_v{pair}_max_v" for name, pair in measured if (name, pair) not in boosted]
out.append("* largest pair, leaving out what the boosted gate sets: the gate to bulk of the")
out.append("* inverted Ms1, Ms2, Min and Mp2, and the drain junction of Moffc")
out.append(f"let pairs = vector({len(summary)})")
for k, figure in enumerate(summary):
    out.append(f"let pairs[{k}] = {figure}")
out.append("let stress_max_v = vecmax(pairs)")
out.append("")

# gate pull-down path while each device conducts
kinds = {name: (kind, nodes) for name, kind, nodes in devices}
for name in pulldown:
    kind, nodes = kinds[name]
    t = dict(zip("dgsb", (node(n) for n in nodes)))
    on = f"({t['g']} - {t['s']})" if kind == "n" else f"({t['s']} - {t['g']})"
    out.append(f"* {name} while it conducts (v{'gs' if kind == 'n' else 'sg'} above {conducts_v} V)")
    out.append(f"let {name}_on = {on} gt {conducts_v}")
    out.append(f"let {name}_vds_on_max_v = vecmax(abs({t['d']} - {t['s']}) * {name}_on)")
out.append(f"let pulldown = vector({len(pulldown)})")
for k, name in enumerate(pulldown):
    out.append(f"let pulldown[{k}] = {name}_vds_on_max_v")
out.append("let pulldown_vds_on_max_v = vecmax(pulldown)")
out.append("")

for name, pair in measured:
    out.append(f'echo "{name}_v{pair}_max_v = $&{name}_v{pair}_max_v"')
for name in pulldown:
    out.append(f'echo "{name}_vds_on_max_v = $&{name}_vds_on_max_v"')
out.append('echo "pulldown_vds_on_max_v = $&pulldown_vds_on_max_v"')
out.append('echo "stress_max_v = $&stress_max_v"')
print("\n".join(out))
