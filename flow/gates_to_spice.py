#!/usr/bin/env python3
"""The routed sar_ctrl as kit-cell SPICE, with one wire load per net from the flow's SPEF."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/sar_ctrl/base"

PORTS = ["clk", "rst_n", "slow", "cmp_p", "cmp_n", "sample", "clkc_en", "slow_cmp",
         "p_msb", *[f"p_up{i}" for i in range(8, -1, -1)], *[f"p_dn{i}" for i in range(8, -1, -1)],
         "n_msb", *[f"n_up{i}" for i in range(8, -1, -1)], *[f"n_dn{i}" for i in range(8, -1, -1)],
         *[f"dout{i}" for i in range(9, -1, -1)], "valid"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CAP_SCALE = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}


class NetlistError(Exception):
    pass


def spice_name(name):
    """A Verilog, SPEF or DEF name as a SPICE node: bus bits lose their brackets (p_up[8] is p_up8)."""
    name = name.replace("\\", "").strip()
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def kit_cells(path):
    """Pins in order and whether the cell holds devices, for every subcircuit of the kit's netlist."""
    cells, name = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].upper() in "XMDRCQ":
            cells[name]["devices"] += 1
    return cells


def output_pins(path):
    """Output pins of every cell in the kit's LEF, by cell."""
    outputs, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cell = words[1]
            outputs[cell] = set()
        elif words[:1] == ["PIN"] and cell:
            pin = words[1]
        elif words[:2] == ["DIRECTION", "OUTPUT"] and cell and pin:
            outputs[cell].add(pin)
    return outputs


def verilog_tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    return re.findall(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bdh][0-9a-fA-FxzXZ_]+|\d+|[()\[\]:;,.=]", text)


def read_verilog(path):
    """Ports (bus bits expanded), instances with their pin connections, and assigns of a flat netlist."""
    tokens = verilog_tokens(path.read_text())
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise NetlistError(f"{path}: ends early")
        token = tokens[position]
        if expected and token != expected:
            raise NetlistError(f"{path}: '{expected}' expected, found '{token}' at token {position}")
        position += 1
        return token

    def net():
        name = take()
        if re.fullmatch(r"\d+'[bdh].*", name):
            raise NetlistError(f"{path}: constant {name} on a pin; the flow should have tied it with a kit cell")
        if tokens[position] == "[":
            take("[")
            bit = take()
            take("]")
            name = f"{name}[{bit}]"
        return name

    take("module")
    module = take()
    take("(")
    while take() != ")":
        pass
    take(";")
    ports, instances, assigns = {}, [], []
    while True:
        word = take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            bits = [None]
            if tokens[position] == "[":
                take("[")
                high = int(take())
                take(":")
                low = int(take())
                take("]")
                bits = list(range(high, low - 1, -1) if high >= low else range(high, low + 1))
            names = [take()]
            while take() == ",":
                names.append(take())
            if word != "wire":
                for name in names:
                    for bit in bits:
                        ports[name if bit is None else f"{name}[{bit}]"] = word
        elif word == "assign":
            left = net()
            take("=")
            right = net()
            take(";")
            assigns.append((left, right))
        elif re.fullmatch(r"[A-Za-z_][\w$]*", word):
            instance = take()
            take("(")
            pins = {}
            while tokens[position] != ")":
                take(".")
                pin = take()
                take("(")
                pins[pin] = None if tokens[position] == ")" else net()
                take(")")
                if tokens[position] == ",":
                    take(",")
            take(")")
            take(";")
            instances.append((word, instance, pins))
        else:
            raise NetlistError(f"{path}: cannot read '{word}' at token {position - 1}")
    return module, ports, instances, assigns


def read_spef(path):
    """Total capacitance of every net in farads, by SPICE name."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    if not unit or unit[2].upper() not in CAP_SCALE:
        raise NetlistError(f"{path}: no *C_UNIT that can be read")
    scale = float(unit[1]) * CAP_SCALE[unit[2].upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*\n(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)", text, re.M | re.S)
    for line in (section[1] if section else "").splitlines():
        if line.strip():
            found = re.fullmatch(r"(\*\d+)\s+(\S+)", line.strip())
            if not found:
                raise NetlistError(f"{path}: cannot read name map line '{line}'")
            names[found[1]] = found[2]
    loads = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        try:
            loads[spice_name(names.get(key, key))] = float(value) * scale
        except ValueError:
            raise NetlistError(f"{path}: cannot read the capacitance of net {key}: '{value}'") from None
    if not loads:
        raise NetlistError(f"{path}: no *D_NET")
    return loads


def read_def_components(path):
    """Masters of every placed component, by SPICE name of the instance."""
    text = path.read_text()
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise NetlistError(f"{path}: no COMPONENTS section")
    found = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section[2], re.M)
    if len(found) != int(section[1]):
        raise NetlistError(f"{path}: COMPONENTS says {section[1]} and holds {len(found)}")
    return {spice_name(name): master for name, master in found}


def build(verilog, spef, def_file, kit=KIT_SPICE, lef=KIT_LEF):
    """The subcircuit's text and a summary of what went into it."""
    cells = kit_cells(kit)
    outputs = output_pins(lef)
    module, ports, instances, assigns = read_verilog(verilog)
    if module != "sar_ctrl":
        raise NetlistError(f"{verilog}: module {module}, not sar_ctrl")
    if sorted(map(spice_name, ports)) != sorted(PORTS):
        missing = set(PORTS) - set(map(spice_name, ports))
        extra = set(map(spice_name, ports)) - set(PORTS)
        raise NetlistError(f"{verilog}: ports differ from sar_ctrl's (missing {sorted(missing)}, extra {sorted(extra)})")

    # nets joined by assigns take one name, a port's where there is one
    alias = {}

    def root(name):
        while name in alias:
            name = alias[name]
        return name

    for left, right in assigns:
        left, right = root(spice_name(left)), root(spice_name(right))
        if left != right:
            if right in PORTS and left in PORTS:
                raise NetlistError(f"{verilog}: assign joins ports {left} and {right}")
            keep, drop = (right, left) if right in PORTS else (left, right)
            alias[drop] = keep

    placed = read_def_components(def_file)
    loads = read_spef(spef)
    lines, used, names = [], Counter(), {}
    nets = set()
    for master, instance, pins in instances:
        if master not in cells:
            raise NetlistError(f"{verilog}: {instance} is a {master}, which the kit's SPICE does not hold")
        node = spice_name(instance)
        if node in names and names[node] != instance:
            raise NetlistError(f"{verilog}: instances {names[node]} and {instance} map to one SPICE name")
        names[node] = instance
        if node not in placed:
            raise NetlistError(f"{def_file}: {instance} is not placed")
        if cells[master]["devices"] == 0:
            raise NetlistError(f"{verilog}: {instance} is a {master}, which has no devices")
        connections = []
        for pin in cells[master]["pins"]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pins.get(pin):
                connection = root(spice_name(pins[pin]))
                nets.add(connection)
                connections.append(connection)
            elif pin in outputs.get(master, ()):
                # an output left open, such as a clock tree's dummy load, gets a node of its own
                connections.append(f"{node}_{pin.lower()}_open")
            else:
                raise NetlistError(f"{verilog}: input {pin} of {instance} ({master}) is not connected")
        unknown = set(pins) - set(cells[master]["pins"])
        if unknown:
            raise NetlistError(f"{verilog}: {instance} names pins {sorted(unknown)} that {master} lacks")
        lines.append(f"X{node} {' '.join(connections)} {master}")
        used[master] += 1

    dropped = Counter(master for name, master in placed.items() if name not in names)
    for master in dropped:
        if master not in cells or cells[master]["devices"]:
            raise NetlistError(f"{def_file}: placed {master} cells are not in the netlist but have devices")
    missing = sorted(net for net in nets if net not in loads)
    if missing:
        raise NetlistError(f"{spef}: no wire capacitance for nets {missing[:5]}")
    unused = sorted(set(PORTS) - nets)
    if unused:
        raise NetlistError(f"{verilog}: ports {unused} reach no cell")

    wires = []
    for number, net in enumerate(sorted(nets), start=1):
        wires.append(f"XC{number} {net} vss cparasitic c={loads[net] * 1e15:.4g}f")
    text = "\n".join([
        f"* sar_ctrl gate netlist, generated by flow/gates_to_spice.py from {verilog.name}, {spef.name} and {def_file.name}",
        "",
        ".subckt sar_ctrl " + " ".join(PORTS) + " vdd vss",
        "",
        "* placed kit cells",
        *lines,
        "",
        "* routed wire capacitance of each net to vss, coupling included",
        *wires,
        ".ends sar_ctrl",
        "",
    ])
    summary = {"cells": sum(used.values()), "by_master": used, "dropped": dropped, "nets": len(nets),
               "wire_ff": sum(loads[net] for net in nets) * 1e15}
    return text, summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=RESULTS, help="the flow's results folder")
    parser.add_argument("--output", type=Path, default=ROOT / "build/flow/sar_ctrl_gates.sp")
    args = parser.parse_args()
    try:
        text, summary = build(args.results / "6_final.v", args.results / "6_final.spef", args.results / "6_final.def")
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {summary['cells']} cells, {summary['nets']} nets, {summary['wire_ff']:.1f} fF of wire")
    print("dropped: " + (", ".join(f"{count} {master}" for master, count in sorted(summary["dropped"].items())) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
