"""Block simulations that set the model's parameters, run on the netlists of the same run."""
import os
import re
import subprocess
from pathlib import Path

from model import converter

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BITS = 10
GROUPS = converter.group_names(BITS)
TOPS = {"p": "topp", "n": "topn"}
PLATES = [f"{side}_{name}" for side in TOPS for name in GROUPS]
HELD = PLATES + list(TOPS.values()) + ["vss"]
PORTS = ["topp", "topn"] + PLATES + ["vss"]
PROBE_HZ = 1e6
# what a comparator_cm_offset run prints for the model
OFFSET_FIGURES = ["offset_fast_mv", "offset_slow_mv", "offset_change_fast_uv",
                  "offset_change_slow_uv", "cm_step_mv"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.MULTILINE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
SCALED = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+))(t|g|meg|k|m|u|n|p|f)", re.IGNORECASE)


class BlockError(RuntimeError):
    pass


def spice_number(text):
    """A plain number, or a mantissa with one scale suffix as a hand-written netlist has it
    (130f); anything else, such as an exponent with a suffix, raises ValueError."""
    if re.fullmatch(NUMBER, text):
        return float(text)
    scaled = SCALED.fullmatch(text)
    if not scaled:
        raise ValueError(f"not a number: {text!r}")
    return float(scaled.group(1)) * SCALES[scaled.group(2).lower()]


def printed_values(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    return {name: float(value) for name, value in PRINTED.findall(text)}


def header_of_run(deck):
    """Models, corner and parameters of a signoff run: its deck up to the cells' include."""
    lines = Path(deck).read_text().splitlines()
    header = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".include cells.spice"):
            return "\n".join(header)
        header.append(line)
    raise BlockError(f"{deck} has no '.include cells.spice' line")


class Blocks:
    """Runs bench decks of the project on one header and netlist, in folder.

    ngspice finds the kit's compiled device models through the start-up file that signoff
    points SPICE_USERINIT_DIR at, so a folder of ours must hold no .spiceinit of its own.
    """

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise BlockError(f"no netlist at {self.netlist}")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def of_command(cls, subfolder="blocks"):
        """In a command bench: $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise BlockError(f"{missing} is not set; run this through signoff") from None
        return cls(folder / subfolder, header, netlist)

    @classmethod
    def of_run(cls, run_folder, subfolder="blocks"):
        """After a deck's run: its own header and cells."""
        run_folder = Path(run_folder)
        return cls(run_folder / subfolder, header_of_run(run_folder / "run.sp"),
                   run_folder / "cells.spice")

    def with_mismatch(self, seed):
        """The same corner with the kit's mismatch models and a fixed seed."""
        lines = []
        for line in self.header.splitlines():
            words = line.split()
            if (len(words) == 3 and words[0].lower() == ".lib"
                    and not words[2].endswith("_mismatch") and not words[2].startswith("dio_")):
                line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            elif line.lower().startswith(".option"):
                line = re.sub(r"\bseed=\S+", "", line).rstrip()
                line = f"{line} seed={seed}"
            lines.append(line)
        return Blocks(self.folder, "\n".join(lines), self.netlist)

    def kit_cells(self):
        """The kit's standard cells, unless the netlist already holds them."""
        if re.search(r"^\s*\.subckt\s+sg13g2_", self.netlist.read_text(), re.I | re.M):
            return []
        return [f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / KIT_CELLS}"]

    def run_text(self, name, title, body, params=None):
        params = [f".param {key}={value}" for key, value in (params or {}).items()]
        text = "\n".join([title, self.header, *params, f".include {self.netlist}",
                          *self.kit_cells(), body, ".end", ""])
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                             capture_output=True, text=True)
        output = run.stdout + run.stderr
        (self.folder / f"{name}.log").write_text(output)
        if run.returncode != 0:
            raise BlockError(f"{name}: ngspice exited with {run.returncode}, see {deck}.log")
        errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.I)]
        if errors:
            raise BlockError(f"{name}: ngspice reported '{errors[0].strip()}'")
        return printed_values(run.stdout)

    def run(self, bench, wanted, params=None, name=None):
        """Run benches/BENCH.sp here and return the figures named in wanted."""
        lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
        while lines and lines[-1].strip().lower() in ("", ".end"):
            lines.pop()
        # a bench's own includes name files of the project, from its root
        lines = [re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda m: f"{m.group(1)}{ROOT / m.group(2)}", line,
                        flags=re.I) for line in lines]
        values = self.run_text(name or bench, lines[0], "\n".join(lines[1:]), params)
        absent = [figure for figure in wanted if figure not in values]
        if absent:
            raise BlockError(f"{bench} printed no {', '.join(absent)}")
        return {figure: values[figure] for figure in wanted}


# Capacitances of the array

def array_deck():
    """Every port on its own source; one top plate at 1 V AC at a time, so the current of each
    held node's source is j w C to that top plate, and the driven source's own is the total."""
    lines = [f"v_{node} {node} 0 dc 0 ac 0" for node in HELD]
    lines += [f"xarray {' '.join(PORTS)} cdac_array", "", ".control", "set numdgt=12"]
    for top in TOPS.values():
        lines += [f"alter v_{top} acmag = 1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
        for node in HELD:
            name = f"c_{top}_{node}" if node != top else f"c_{top}_total"
            sign = "-" if node == top else ""
            lines.append(f"let {name} = {sign}imag(i(v_{node})) / (2 * pi * real(frequency))")
            lines.append(f"print {name}")
        lines.append(f"alter v_{top} acmag = 0")
    lines += [".endc"]
    return "\n".join(lines)


def array_values(blocks):
    # Twelve digits, because six resolve only 10 aF of a 2.7 pF group.
    values = blocks.run_text("array", "* cdac_array: capacitance of every port to each top plate",
                             array_deck())
    wanted = [f"c_{top}_{node}" if node != top else f"c_{top}_total"
              for top in TOPS.values() for node in HELD]
    absent = [name for name in wanted if name not in values]
    if absent:
        raise BlockError(f"array: no value printed for {', '.join(absent)}")
    return values


def array_from(values, vref=1.0):
    """Own groups, cross coupling, the other top plate, and the rest as the parasitic to ground.

    The rest is taken from the total rather than from vss alone, because an extracted netlist
    can hold capacitors to the global ground as well.
    """
    halves, cross, parasitic = {}, {}, {}
    for side, top in TOPS.items():
        opposite = "n" if side == "p" else "p"
        halves[side] = {name: values[f"c_{top}_{side}_{name}"] for name in GROUPS}
        cross[side] = {name: values[f"c_{top}_{opposite}_{name}"] for name in GROUPS}
        coupling = values[f"c_{top}_{TOPS[opposite]}"]
        parasitic[side] = (values[f"c_{top}_total"] - sum(halves[side].values())
                           - sum(cross[side].values()) - coupling)
    coupling = (values["c_topp_topn"] + values["c_topn_topp"]) / 2
    for side in TOPS:
        for name, value in halves[side].items():
            if value <= 0:
                raise BlockError(f"group {side}_{name} measured {value:g} F")
        if parasitic[side] < -1e-18:
            raise BlockError(f"parasitic of top{side} came out at {parasitic[side]:g} F")
    # a shielded array couples nothing across its axis, and the converter need not add zeros
    cross = {side: {name: value for name, value in groups.items() if value != 0}
             for side, groups in cross.items()}
    return converter.Array(halves["p"], halves["n"], parasitic["p"], parasitic["n"], coupling,
                           vref, cross_p=cross["p"], cross_n=cross["n"])


def measure_array(blocks, vref=1.0):
    return array_from(array_values(blocks), vref)


def subcircuit(path, name):
    """The lines of subcircuit name in the netlist at path."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise BlockError(f"{path} holds no {name} subcircuit")
    return body.group(1).splitlines()


def capacitors(lines):
    """(line, node, node, farads) of each capacitor line."""
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise BlockError(f"capacitor line without a value: {line!r}")
        try:
            value = spice_number(words[3])
        except ValueError:
            raise BlockError(f"capacitor value not read: {line!r}") from None
        yield line, words[1], words[2], value


def bottom_couplings(netlist):
    """{(node, node): farads} of the array's wiring between bottom plates and to vss, read from
    the capacitors of its subcircuit in netlist; a node is (side, group) or GROUND. What couples
    a bottom plate to a top plate is in measure_array's figures. The schematic array has none."""
    nodes = {f"{side}_{name}": (side, name) for side in TOPS for name in GROUPS}
    nodes["vss"] = converter.GROUND
    couplings = {}
    for line, a, b, value in capacitors(subcircuit(netlist, "cdac_array")):
        if a in TOPS.values() or b in TOPS.values():
            continue
        if a not in nodes or b not in nodes:
            raise BlockError(f"capacitor on a net that is no port of the array: {line!r}")
        if a != b:
            pair = tuple(sorted((nodes[a], nodes[b]), key=str))
            couplings[pair] = couplings.get(pair, 0.0) + value
    return couplings


def bottom_wiring(netlist, core=ROOT / "circuits" / "adc_core.sp"):
    """Every bottom-plate line's wiring: the array's own (bottom_couplings) and the lines outside
    it (outer_wiring)."""
    wiring = bottom_couplings(netlist)
    for pair, value in outer_wiring(netlist, core).items():
        wiring[pair] = wiring.get(pair, 0.0) + value
    return wiring


DRIVER_PORTS = {"b_msb": "msb", "term": "term", **{f"b{bit}": f"b{bit}" for bit in range(8)}}
FIXED_RAILS = ("vss", "vdd", "vref")


def outer_wiring(netlist, core):
    """{((side, group), GROUND): farads} of the bottom-plate lines outside the array: the drawn
    drivers' output wiring to their vss, vdd and vref rails (the drivers' extraction in netlist,
    the same cell on both sides), and the top level's estimated line from each driver to the
    array (the cparasitic lines of adc_core in core). Wiring to the drivers' own VCM rail is left
    out, since its charge goes round inside the driver; VREF is held at the pin, so a line's
    capacitance to it counts as to ground."""
    loads = {}

    def add(node, value):
        pair = tuple(sorted((node, converter.GROUND), key=str))
        loads[pair] = loads.get(pair, 0.0) + value

    for _, a, b, value in capacitors(subcircuit(netlist, "dac_driver")):
        ports = {a, b} & set(DRIVER_PORTS)
        if len(ports) != 1 or not {a, b} - ports <= set(FIXED_RAILS):
            continue
        group = DRIVER_PORTS[ports.pop()]
        for side in TOPS:
            add((side, group), value)

    lines = {f"{side}_b{name}" if name in ("msb", "term") else f"{side}_{name}": (side, name)
             for side in TOPS for name in GROUPS}
    for line in subcircuit(core, "adc_core"):
        words = line.split()
        if len(words) < 4 or words[3] != "cparasitic" or words[1] not in lines:
            continue
        if words[2] != "vss":
            raise BlockError(f"a bottom-plate line's load is not to vss: {line!r}")
        value = re.fullmatch(r"c=(\S+)", words[4]) if len(words) > 4 else None
        try:
            add(lines[words[1]], spice_number(value.group(1)))
        except (AttributeError, ValueError):
            raise BlockError(f"wire load not read: {line!r}") from None
    return loads
