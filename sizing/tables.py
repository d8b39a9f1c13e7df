#!/usr/bin/env python3
"""gm/ID, switch and delay tables for sg13_lv MOS, built from the kit with ngspice."""
import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/osdi"

CORNERS = {
    "tt": ("mos_tt", 27, 1.20),
    "ss_cold": ("mos_ss", -40, 1.08),
    "ff_hot": ("mos_ff", 125, 1.32),
}
LENGTHS_UM = [0.13, 0.18, 0.26, 0.5, 1.0]
WIDTH_UM = 1.0
LOADS_FF = [5, 10, 20, 50]


def junction(width_um):
    """Drain and source area and perimeter of a single-finger device (0.34 um diffusion)."""
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def header(corner):
    lib, temp, _ = CORNERS[corner]
    osdi = "\n".join(f"pre_osdi {OSDI / name}" for name in ("psp103.osdi",))
    return (f"* sizing tables {corner}\n"
            f".lib {MODELS / 'cornerMOSlv.lib'} {lib}\n"
            f".temp {temp}\n"
            f".control\n{osdi}\n.endc\n")


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or "rror" in result.stdout + result.stderr and "Error" in result.stderr:
            sys.exit(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        table = Path(folder) / "out.txt"
        if not table.exists():
            sys.exit(f"ngspice wrote no table:\n{result.stdout[-2000:]}")
        return [list(map(float, line.split())) for line in table.read_text().split("\n") if line.strip()]


def gmid_rows(corner, device):
    """Sweep |Vgs| at |Vds| = VDD/2, source and bulk on the rail."""
    _, _, vdd = CORNERS[corner]
    rows = []
    for length in LENGTHS_UM:
        name = f"n.xm1.nsg13_lv_{device}"
        if device == "nmos":
            circuit = (f"vd d 0 {vdd / 2}\nvg g 0 0\n"
                       f"XM1 d g 0 0 sg13_lv_nmos w={WIDTH_UM}u l={length}u {junction(WIDTH_UM)}\n")
        else:
            circuit = (f"vs s 0 {vdd}\nvd d 0 {vdd / 2}\nvg g 0 {vdd}\n"
                       f"XM1 d g s s sg13_lv_pmos w={WIDTH_UM}u l={length}u {junction(WIDTH_UM)}\n")
        sweep = "dc vg 0 1.2 0.01" if device == "nmos" else f"dc vg {vdd} {vdd - 1.2} -0.01"
        params = ["ids", "gm", "gds", "cgg", "vth", "fug"]
        saves = " ".join(f"@{name}[{p}]" for p in params)
        deck = header(corner) + circuit + (
            ".control\nset num_threads=1\n"
            f"save {saves}\n{sweep}\n"
            f"wrdata out.txt {' '.join(f'@{name}[{p}]' for p in params)}\n"
            "quit\n.endc\n.end\n")
        for values in run(deck):
            # wrdata writes (sweep, value) pairs per vector
            vg = values[0]
            ids, gm, gds, cgg, vth, fug = values[1::2]
            vgs = vg if device == "nmos" else vdd - vg
            ids = abs(ids)
            if ids <= 0 or gm <= 0:
                continue
            rows.append({
                "device": device, "corner": corner, "l_um": length, "vgs": round(vgs, 3),
                "gm_id": gm / ids, "id_w_ua_um": ids / WIDTH_UM * 1e6,
                "gm_gds": gm / gds if gds > 0 else float("inf"),
                "cgg_ff_um": cgg / WIDTH_UM * 1e15, "ft_ghz": gm / (2 * 3.14159265 * cgg) / 1e9,
                "vth": abs(vth),
            })
    return rows


def switch_rows(corner):
    """On resistance of a 1 um switch, gate at the rail, bulk at the rail, over the passed level."""
    _, _, vdd = CORNERS[corner]
    rows = []
    for device in ("nmos", "pmos"):
        for length in LENGTHS_UM:
            gate = vdd if device == "nmos" else 0
            bulk = 0 if device == "nmos" else vdd
            model = f"sg13_lv_{device}"
            circuit = (f"vin a 0 0\nvb b 0 {bulk}\nvg g 0 {gate}\nvsmall a c 1m\n"
                       f"XM1 c g a2 b {model} w={WIDTH_UM}u l={length}u {junction(WIDTH_UM)}\n"
                       "vzero a2 a 0\n")
            deck = header(corner) + circuit + (
                ".control\nset num_threads=1\n"
                f"dc vin 0 {min(vdd, 1.0) + 0.001} 0.05\n"
                "let ron = 1m / abs(i(vsmall))\n"
                "wrdata out.txt ron\nquit\n.endc\n.end\n")
            for vin, ron in run(deck):
                rows.append({"device": device, "corner": corner, "l_um": length,
                             "v_pass": round(vin, 3), "ron_ohm_um": ron * WIDTH_UM})
    return rows


def delay_rows(corner):
    """Inverter (Wn = 1 um, Wp = 2 um, L = 0.13 um) driving a load: 50 % delay and 10-90 % slew."""
    _, _, vdd = CORNERS[corner]
    rows = []
    for load in LOADS_FF:
        circuit = (f"vdd vdd 0 {vdd}\n"
                   f"vin in 0 pulse(0 {vdd} 1n 50p 50p 4n 10n)\n"
                   f"XP out in vdd vdd sg13_lv_pmos w=2u l=0.13u {junction(2)}\n"
                   f"XN out in 0 0 sg13_lv_nmos w=1u l=0.13u {junction(1)}\n"
                   f"cl out 0 {load}f\n")
        half = vdd / 2
        deck = header(corner) + circuit + (
            ".control\nset num_threads=1\n"
            "tran 2p 10n\n"
            f"meas tran tphl trig v(in) val={half} rise=1 targ v(out) val={half} fall=1\n"
            f"meas tran tplh trig v(in) val={half} fall=1 targ v(out) val={half} rise=1\n"
            f"meas tran tf trig v(out) val={0.9 * vdd} fall=1 targ v(out) val={0.1 * vdd} fall=1\n"
            f"meas tran tr trig v(out) val={0.1 * vdd} rise=1 targ v(out) val={0.9 * vdd} rise=1\n"
            "let result = vector(4)\n"
            "let result[0] = tphl\nlet result[1] = tplh\nlet result[2] = tf\nlet result[3] = tr\n"
            "wrdata out.txt result\nquit\n.endc\n.end\n")
        values = [row[1] for row in run(deck)]
        rows.append({"corner": corner, "load_ff": load, "tphl_ps": values[0] * 1e12,
                     "tplh_ps": values[1] * 1e12, "tfall_ps": values[2] * 1e12,
                     "trise_ps": values[3] * 1e12})
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def lookup(rows, **want):
    """Row of a gm/ID table nearest the wanted gm/ID, for the summary."""
    target = want.pop("gm_id")
    chosen = [row for row in rows if all(row[key] == value for key, value in want.items())]
    return min(chosen, key=lambda row: abs(row["gm_id"] - target))


def summary(gmid, switch, delay):
    lines = ["# Sizing tables, summary", "",
             "Generated by sizing/tables.py from the kit's sg13_lv models; do not edit by hand.", "",
             "## gm/ID (|Vds| = VDD/2)", "",
             "| device | corner | L (um) | gm/ID (1/V) | ID/W (uA/um) | |Vgs| (V) | gm/gds | fT (GHz) | Cgg (fF/um) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            for length in LENGTHS_UM:
                for target in (5, 10, 15, 20):
                    row = lookup(gmid, device=device, corner=corner, l_um=length, gm_id=target)
                    lines.append(f"| {device} | {corner} | {length} | {row['gm_id']:.1f} | "
                                 f"{row['id_w_ua_um']:.3g} | {row['vgs']:.2f} | {row['gm_gds']:.3g} | "
                                 f"{row['ft_ghz']:.3g} | {row['cgg_ff_um']:.3g} |")
    lines += ["", "## Switch on resistance (W = 1 um, gate and bulk at the rails)", "",
              "| device | corner | L (um) | " + " | ".join(f"{v:.2f} V" for v in (0, 0.25, 0.5, 0.55, 0.6, 0.65, 0.75, 1.0)) + " |",
              "|---|---|---|" + "---|" * 8]
    for device in ("nmos", "pmos"):
        for corner in CORNERS:
            for length in LENGTHS_UM:
                cells = []
                for level in (0, 0.25, 0.5, 0.55, 0.6, 0.65, 0.75, 1.0):
                    row = min((r for r in switch if r["device"] == device and r["corner"] == corner
                               and r["l_um"] == length), key=lambda r: abs(r["v_pass"] - level))
                    cells.append(f"{row['ron_ohm_um']:.3g}" if row["ron_ohm_um"] < 1e6 else "off")
                lines.append(f"| {device} | {corner} | {length} | " + " | ".join(cells) + " |")
    lines += ["", "## Inverter delay (Wn 1 um, Wp 2 um, L 0.13 um)", "",
              "| corner | load (fF) | tpHL (ps) | tpLH (ps) | tfall (ps) | trise (ps) |",
              "|---|---|---|---|---|---|"]
    for row in delay:
        lines.append(f"| {row['corner']} | {row['load_ff']} | {row['tphl_ps']:.0f} | {row['tplh_ps']:.0f} | "
                     f"{row['tfall_ps']:.0f} | {row['trise_ps']:.0f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--summary", default="sizing/tables.md")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    gmid, switch, delay = [], [], []
    for corner in CORNERS:
        for device in ("nmos", "pmos"):
            gmid += gmid_rows(corner, device)
        switch += switch_rows(corner)
        delay += delay_rows(corner)

    write(out / "gmid.csv", gmid)
    write(out / "switch.csv", switch)
    write(out / "delay.csv", delay)
    Path(args.summary).write_text(summary(gmid, switch, delay))
    print(f"tables: {len(gmid)} gm/ID points, {len(switch)} switch points, {len(delay)} delay points")


if __name__ == "__main__":
    main()
