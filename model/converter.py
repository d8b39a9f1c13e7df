"""Bit-true model of the top-plate-sampled SSC and MCS capacitor DAC."""
from dataclasses import dataclass, field

SIDES = ("p", "n")
GROUND = "ground"


@dataclass(frozen=True)
class Array:
    """Capacitances in farads. p and n map each bottom-plate group (msb, b7 .. b0, term) to its
    capacitance to the top plate of that half, and parasitic_p, parasitic_n and coupling are the
    top plates to ground and to each other. cross_p maps groups of the N half to their
    capacitance to topp, and cross_n the P groups to topn. bottom maps pairs of bottom-plate
    nodes, (side, group) or GROUND, to the wiring capacitance between them; it loads the drivers
    and never the top plates. VCM is VREF/2 unless vcm_level is given. vcm_decisions holds VCM at
    each decision, D(bits-1) first, where it moves through the conversion; the plates on VCM
    then sit at that decision's level, and vcm_level stands for it everywhere else."""
    p: dict
    n: dict
    parasitic_p: float = 0.0
    parasitic_n: float = 0.0
    coupling: float = 0.0
    vref: float = 1.0
    cross_p: dict = field(default_factory=dict)
    cross_n: dict = field(default_factory=dict)
    vcm_level: float = None
    bottom: dict = field(default_factory=dict)
    vcm_decisions: tuple = ()

    def __post_init__(self):
        expected = set(group_names(self.bits))
        for side in SIDES:
            if set(self.groups(side)) != expected:
                raise ValueError(f"half {side} has groups {sorted(self.groups(side))}, "
                                 f"expected {sorted(expected)}")
            if not set(self.cross(side)) <= expected:
                raise ValueError(f"cross coupling of {side} names {sorted(self.cross(side))}")
        nodes = {(side, name) for side in SIDES for name in expected} | {GROUND}
        for pair in self.bottom:
            if len(pair) != 2 or not set(pair) <= nodes or pair[0] == pair[1]:
                raise ValueError(f"bottom-plate coupling between {pair} names no pair of nodes")
        if self.vcm_decisions and len(self.vcm_decisions) != self.bits:
            raise ValueError(f"{self.bits} VCM levels are needed, one a decision, "
                             f"got {len(self.vcm_decisions)}")

    @property
    def bits(self):
        return len(self.p)

    @property
    def vcm(self):
        return self.vref / 2 if self.vcm_level is None else self.vcm_level

    def vcm_at(self, bit):
        """VCM at the decision on bit."""
        if not self.vcm_decisions:
            return self.vcm
        return self.vcm_decisions[self.bits - 1 - bit]

    def groups(self, side):
        return self.p if side == "p" else self.n

    def cross(self, side):
        return self.cross_p if side == "p" else self.cross_n

    def parasitic(self, side):
        return self.parasitic_p if side == "p" else self.parasitic_n

    def total(self, side):
        return (sum(self.groups(side).values()) + sum(self.cross(side).values())
                + self.parasitic(side) + self.coupling)


def other(side):
    return "n" if side == "p" else "p"


def group_names(bits):
    return ["msb"] + [f"b{bit}" for bit in range(bits - 3, -1, -1)] + ["term"]


def group_units(bits):
    """Unit count of each group: half the side on the MSB, binary below it, one termination."""
    units = {"msb": 1 << (bits - 2), "term": 1}
    units.update({f"b{bit}": 1 << bit for bit in range(bits - 3, -1, -1)})
    return units


def from_units(units_p, units_n, bits=10, **loads):
    """Array from per-unit capacitances of each half, listed group by group in group_names order."""
    halves = []
    for units in (units_p, units_n):
        units = list(units)
        if len(units) != 1 << (bits - 1):
            raise ValueError(f"a half holds {1 << (bits - 1)} units, got {len(units)}")
        groups, start = {}, 0
        for name in group_names(bits):
            count = group_units(bits)[name]
            groups[name] = sum(units[start:start + count])
            start += count
        halves.append(groups)
    return Array(halves[0], halves[1], **loads)


def ideal_array(bits=10, unit=1.0, parasitic=0.0, coupling=0.0, vref=1.0):
    groups = {name: count * unit for name, count in group_units(bits).items()}
    return Array(dict(groups), dict(groups), parasitic, parasitic, coupling, vref)


class Comparator:
    """Ideal comparator: decides 1 when topp is above topn."""

    def difference(self, bit, topp, topn):
        return topp - topn

    def decide(self, bit, topp, topn):
        return self.difference(bit, topp, topn) > 0

    def fresh(self):
        """The comparator as a conversion starts; this one keeps no state between decisions."""
        return self


# The charge on each top plate is conserved from the moment the switches open,
#   Q = sum_g C_g (V_top - V_g) + sum_g X_g (V_top - V_g,other) + Cp V_top + Cx (V_top - V_other)
# where C_g are the groups of its own half and X_g the cross coupling to the other half.

def track_plates(array):
    plates = {}
    for side in SIDES:
        plates[side] = {name: array.vref for name in array.groups(side)}
        plates[side]["msb"] = 0.0
    return plates


def bottom_drive(array, side, plates, vcm=None):
    """sum_g C_g V_g + sum_g X_g V_g,other, the bottom plates' pull on one top plate; the plates
    on VCM sit at vcm where it is given."""
    level = array.vcm

    def at(voltage):
        return vcm if vcm is not None and voltage == level else voltage

    mine, theirs = plates[side], plates[other(side)]
    own = sum(c * at(mine[name]) for name, c in array.groups(side).items())
    cross = sum(c * at(theirs[name]) for name, c in array.cross(side).items())
    return own + cross


def charge(array, side, top, opposite, plates):
    return (array.total(side) * top - array.coupling * opposite
            - bottom_drive(array, side, plates))


def top_plates(array, charges, plates, vcm=None, totals=None):
    """Solve both charge equations for the top-plate voltages, given the bottom plates; the
    plates on VCM sit at vcm where it is given. totals can carry both sides' totals."""
    drive = {side: charges[side] + bottom_drive(array, side, plates, vcm) for side in SIDES}
    a, b = totals or (array.total("p"), array.total("n"))
    x = array.coupling
    det = a * b - x * x
    topp = (b * drive["p"] + x * drive["n"]) / det
    topn = (a * drive["n"] + x * drive["p"]) / det
    return topp, topn


@dataclass(frozen=True)
class Step:
    """One decision, with the top plates it saw and the bottom-plate levels it was taken on."""
    clock: int
    bit: int
    topp: float
    topn: float
    decision: bool
    plates: dict = field(default_factory=dict, compare=False)


@dataclass(frozen=True)
class Conversion:
    code: int
    steps: tuple

    @property
    def decisions(self):
        return [int(step.decision) for step in self.steps]


def sequence(array, vinp, vinn, decide):
    """Run the conversion clock by clock, asking decide(bit, topp, topn) for each decision."""
    plates = track_plates(array)
    charges = {"p": charge(array, "p", vinp, vinn, plates),
               "n": charge(array, "n", vinn, vinp, plates)}
    steps = []
    totals = (array.total("p"), array.total("n"))

    def decision(clock, bit):
        topp, topn = top_plates(array, charges, plates, array.vcm_at(bit), totals)
        result = bool(decide(bit, topp, topn))
        held = {side: dict(plates[side]) for side in SIDES}
        steps.append(Step(clock, bit, topp, topn, result, held))
        return result

    def higher_first(p_higher):
        return ("p", "n") if p_higher else ("n", "p")

    # decision on the sampled input (clock 3)
    higher, lower = higher_first(decision(3, array.bits - 1))

    # spread-second-capacitor step (clock 4)
    for name in group_names(array.bits)[1:]:
        plates[higher][name] = array.vcm
        plates[lower][name] = array.vcm
    plates[lower]["msb"] = array.vref
    previous = decision(4, array.bits - 2)

    # merged-capacitor steps, termination stays at VCM
    for clock, bit in enumerate(range(array.bits - 3, -1, -1), start=5):
        higher, lower = higher_first(previous)
        plates[higher][f"b{bit}"] = 0.0
        plates[lower][f"b{bit}"] = array.vref
        previous = decision(clock, bit)

    return tuple(steps)


def convert(array, vin, common_mode=None, comparator=None):
    """Convert a differential input; the code is offset binary, D(bits-1) first."""
    comparator = comparator or Comparator()
    common_mode = array.vcm if common_mode is None else common_mode
    steps = sequence(array, common_mode + vin / 2, common_mode - vin / 2, comparator.decide)
    code = 0
    for step in steps:
        code = (code << 1) | int(step.decision)
    return Conversion(code, steps)


def comparison(array, code, vin, common_mode, comparator):
    """Comparator input at the decision that separates code - 1 from code.

    The comparator sees every decision up to that one in order, so that one which keeps state
    between decisions (drift, the last move) reaches it as in a conversion.
    """
    bit = (code & -code).bit_length() - 1

    def forced(step_bit, topp, topn):
        return (code >> step_bit) & 1

    steps = sequence(array, common_mode + vin / 2, common_mode - vin / 2, forced)
    comparator = comparator.fresh()
    for step in steps:
        difference = comparator.difference(step.bit, step.topp, step.topn)
        if step.bit == bit:
            return difference
    raise ValueError(f"no decision on bit {bit}")


def transition_levels(array, common_mode=None, comparator=None):
    """Differential input of every transition k - 1 to k, k = 1 .. 2**bits - 1.

    The comparison is affine in the input, so each level is the zero of the line through the
    comparator input at two inputs, taken with every earlier decision forced to that of code k.
    """
    comparator = comparator or Comparator()
    common_mode = array.vcm if common_mode is None else common_mode
    low, high = -array.vref, array.vref
    levels = []
    for code in range(1, 1 << array.bits):
        at_low = comparison(array, code, low, common_mode, comparator)
        at_high = comparison(array, code, high, common_mode, comparator)
        levels.append(low - at_low * (high - low) / (at_high - at_low))
    return levels
