#!/usr/bin/env python3
"""Prints the per-device measure block of benches/switch_stress.sp, pasted between its markers."""
devices = [
    ("mi1n", "sb sample vss vss"), ("mi1p", "sb sample vdd vdd"),
    ("mi2n", "sd sb q vss"), ("mi2p", "sd sb vdd vdd"),
    ("mi3n", "se sd vss vss"), ("mi3p", "se sd vdd vdd"),
    ("mi4n", "sf se q vss"), ("mi4p", "sf se vdd vdd"),
    ("mi5n", "si sf vss vss"), ("mi5p", "si sf vdd vdd"),
    ("mi6n", "sh si vss vss"), ("mi6p", "sh si vdd vdd"),
    ("mq", "q sf vss vss"),
    ("mchg", "vdd g cbt cbt"), ("mcbb", "cbb se vss vss"),
    ("mtop", "g p cbt cbt"), ("mpu", "p g cbt cbt"),
    ("mp1c", "p vdd pc vss"), ("mp1", "pc sample cbb vss"), ("mp2", "p g cbb vss"),
    ("min", "cbb g vin vss"), ("moffc", "g vdd sd vss"),
    ("ms1", "mid g1 vin vss"), ("ms2", "vout g mid vss"), ("mmid", "mid se vcm vss"),
]
# pairs that the boosted gate sets, printed but kept out of the summary figure
boosted = {("ms1", "gb"), ("ms2", "gb"), ("min", "gb"), ("mp2", "gb"), ("moffc", "db")}
outer = {"vin": "vin", "vout": "top", "sample": "sample", "vcm": "vcm", "vdd": "vdd", "vss": "0"}

def node(name):
    if name == "vss":
        return "0"
    return f"v({outer[name]})" if name in outer else f"v(xdut.{name})"

pairs = ["gs", "gd", "gb", "ds", "db", "sb"]
lines = []
names = []
for dev, terms in devices:
    d, g, s, b = terms.split()
    t = {"d": node(d), "g": node(g), "s": node(s), "b": node(b)}
    lines.append(f"* {dev}: {terms}")
    for pair in pairs:
        a, c = pair
        if t[a] == t[c]:
            continue
        names.append((dev, pair))
        lines.append(f"let {dev}_v{pair}_max_v = largest({t[a]}, {t[c]})")
    lines.append("")
summary = [f"{dev}_v{pair}_max_v" for dev, pair in names if (dev, pair) not in boosted]
print("\n".join(lines))
print("* largest pair, leaving out what the boosted gate sets: the gate to bulk of the")
print("* inverted Ms1, Ms2, Min and Mp2, and the drain junction of Moffc")
print(f"let pairs = vector({len(summary)})")
for k, name in enumerate(summary):
    print(f"let pairs[{k}] = {name}")
print("let stress_max_v = vecmax(pairs)")
print()
for dev, pair in names:
    print(f'echo "{dev}_v{pair}_max_v = $&{dev}_v{pair}_max_v"')
