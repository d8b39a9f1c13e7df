"""Switching energy and reference charge of the capacitor DAC over a conversion."""
import math
from dataclasses import dataclass
from numbers import Real

from model import converter
from model.converter import GROUND, SIDES, other

# The switching energy is VREF times the net charge that the VREF source delivers, with the top
# plates floating, into the plates that sit at VREF after each move. It leaves out what VCM's
# source and ground deliver and the plates' reset at the next track, made with the top plates on
# the input; conversion_supplies counts both over a whole period.

# Only differences of the top plates matter, so their conserved charges are taken as zero.
FLOATING = {"p": 0.0, "n": 0.0}


@dataclass(frozen=True)
class Switching:
    """Charge drawn from VREF at each move of one conversion, in coulombs for an array in farads."""
    charges: tuple
    vref: float

    @property
    def charge(self):
        return sum(self.charges)

    @property
    def energy(self):
        return self.vref * self.charge


@dataclass(frozen=True)
class Supplies:
    """Charge drawn from VREF and from VCM over a whole conversion, in coulombs; negative where
    the source takes charge back."""
    vref: float
    vcm: float


@dataclass(frozen=True)
class CodeEnergies:
    """Switching energy of every code 0 .. 2**bits - 1, in C·VREF² of the unit capacitor C."""
    per_code: tuple

    @property
    def average(self):
        return sum(self.per_code) / len(self.per_code)


# input checks

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TypeError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return float(value)


def capacitance(value, what):
    value = number(value, what)
    if value < 0:
        raise ValueError(f"{what} is negative: {value}")
    return value


def checked_array(array):
    if not isinstance(array, converter.Array):
        raise TypeError(f"expected a converter.Array, got {type(array).__name__}")

    # the groups can have been changed since the array was made, so they are checked again
    expected = set(converter.group_names(array.bits))
    for side in SIDES:
        names = set(array.groups(side))
        if names != expected:
            raise ValueError(f"half {side} has groups {sorted(names)}, expected {sorted(expected)}")
        if not set(array.cross(side)) <= expected:
            raise ValueError(f"cross coupling to top{side} names {sorted(array.cross(side))}")
        for name, value in array.groups(side).items():
            capacitance(value, f"capacitance of {side} {name}")
        for name, value in array.cross(side).items():
            capacitance(value, f"cross capacitance of {other(side)} {name} to top{side}")
        capacitance(array.parasitic(side), f"parasitic of top{side}")
    capacitance(array.coupling, "coupling between the top plates")
    for pair, value in array.bottom.items():
        capacitance(value, f"bottom-plate coupling {pair}")

    if number(array.vref, "vref") <= 0:
        raise ValueError(f"vref must be positive, got {array.vref}")
    if not 0 < number(array.vcm, "vcm") < array.vref:
        raise ValueError(f"vcm must lie between ground and vref, got {array.vcm}")
    for side in SIDES:
        if array.total(side) <= 0:
            raise ValueError(f"half {side} holds no capacitance")
    return array


def checked_plates(array, plates, what="plates"):
    """Bottom-plate levels of every group, each snapped to exactly ground, VCM or VREF."""
    if not hasattr(plates, "keys") or set(plates.keys()) != set(SIDES):
        raise ValueError(f"{what} must give the levels of both halves, p and n")
    drive = (0.0, array.vcm, array.vref)
    tolerance = 1e-9 * array.vref
    checked = {}
    for side in SIDES:
        levels = plates[side]
        expected = set(array.groups(side))
        if not hasattr(levels, "keys") or set(levels.keys()) != expected:
            names = sorted(levels.keys()) if hasattr(levels, "keys") else levels
            raise ValueError(f"{what} of half {side} name {names}, expected {sorted(expected)}")
        checked[side] = {}
        for name in expected:
            level = number(levels[name], f"{what} level of {side} {name}")
            match = [exact for exact in drive if abs(level - exact) <= tolerance]
            if not match:
                raise ValueError(f"{what} level of {side} {name} is {level} V, "
                                 f"not ground, VCM or VREF")
            checked[side][name] = match[0]
    return checked


# charge of one move

def top_moves(array, before, after):
    """Move of each floating top plate over one move of the bottom plates."""
    start = converter.top_plates(array, FLOATING, before)
    end = converter.top_plates(array, FLOATING, after)
    return {side: end[index] - start[index] for index, side in enumerate(SIDES)}


def node_charges(array, before, after, top=None):
    """Charge into every bottom-plate node, keyed (side, group), over one move. The top plates
    float unless top gives their moves."""
    top = top_moves(array, before, after) if top is None else top
    step = {(side, name): after[side][name] - before[side][name]
            for side in SIDES for name in array.groups(side)}
    step[GROUND] = 0.0

    charges = {}
    for side in SIDES:
        for name, own in array.groups(side).items():
            cross = array.cross(other(side)).get(name, 0.0)
            charges[side, name] = (own * (step[side, name] - top[side])
                                   + cross * (step[side, name] - top[other(side)]))
    for (a, b), value in array.bottom.items():
        for node, far in ((a, b), (b, a)):
            if node != GROUND:
                charges[node] += value * (step[node] - step[far])
    return charges


def reference_charge(array, before, after):
    charges = node_charges(array, before, after)
    return sum(charge for (side, name), charge in charges.items()
               if after[side][name] == array.vref)


def switching(array, levels):
    """Charge from VREF at each move through a list of bottom-plate levels, track levels first."""
    array = checked_array(array)
    levels = [checked_plates(array, plates, f"levels {index}")
              for index, plates in enumerate(levels)]
    if len(levels) < 2:
        raise ValueError("a conversion needs its track levels and at least one decision")
    charges = tuple(reference_charge(array, before, after)
                    for before, after in zip(levels, levels[1:]))
    return Switching(charges, float(array.vref))


# project sequence from the converter

def conversion_levels(array, conversion, final=None):
    """Track levels, the levels of every decision and the move after the last one, if any."""
    steps = conversion.steps if isinstance(conversion, converter.Conversion) else tuple(conversion)
    if len(steps) != array.bits:
        raise ValueError(f"a {array.bits}-bit conversion has {array.bits} steps, got {len(steps)}")
    levels = [converter.track_plates(array)]
    for step in steps:
        if not step.plates:
            raise ValueError(f"the step at clock {step.clock} carries no plate levels")
        levels.append(step.plates)
    if final is not None:
        levels.append(final)
    return levels


def conversion_switching(array, conversion, final=None):
    """Switching of one conversion of the converter, from its steps' plate levels."""
    return switching(array, conversion_levels(checked_array(array), conversion, final))


def forced(code):
    return lambda bit, topp, topn: (code >> bit) & 1


def ssc_levels(array, code):
    # The energy depends on the decisions alone, so each code runs with its own decisions forced.
    # On an array with ideal levels that is the conversion of an input at the centre of the code.
    steps = converter.sequence(array, array.vcm, array.vcm, forced(code))
    return conversion_levels(array, steps)


def conversion_supplies(array, code, vcm_levels=None):
    """VREF's and VCM's charge over one period of a DC input that converts to code: the track
    reset from the last levels of the same code at clock 0, then every move.

    vcm_levels gives VCM during the track and each decision, eleven values, where VCM moves
    through the conversion; the array's own VCM stands in for all of them by default. In the
    reset the top plates return to the input, so each moves back by what it moved over the
    conversion, and the state of the period's start is restored.
    """
    array = checked_array(array)
    if not 0 <= code < 1 << array.bits:
        raise ValueError(f"code {code} is outside 0 .. {(1 << array.bits) - 1}")
    levels = [checked_plates(array, plates, f"levels {index}")
              for index, plates in enumerate(ssc_levels(array, code))]
    if vcm_levels is None:
        vcm_levels = [array.vcm] * len(levels)
    vcm_levels = [number(level, "VCM level") for level in vcm_levels]
    if len(vcm_levels) != len(levels):
        raise ValueError(f"{len(levels)} VCM levels are needed, got {len(vcm_levels)}")
    if not all(0 < level < array.vref for level in vcm_levels):
        raise ValueError(f"VCM levels must lie between ground and vref, got {vcm_levels}")

    # each plate's voltage, with VCM where the run had it; levels keeps its source
    volts = [{side: {name: vcm if level == array.vcm else level
                     for name, level in plates[side].items()} for side in SIDES}
             for plates, vcm in zip(levels, vcm_levels)]

    moves = []
    shift = {side: 0.0 for side in SIDES}
    for index in range(1, len(levels)):
        top = top_moves(array, volts[index - 1], volts[index])
        moves.append((index - 1, index, top))
        for side in SIDES:
            shift[side] += top[side]
    moves.insert(0, (len(levels) - 1, 0, {side: -shift[side] for side in SIDES}))

    drawn = {array.vref: 0.0, array.vcm: 0.0, 0.0: 0.0}
    for before, after, top in moves:
        for (side, name), charge in node_charges(array, volts[before], volts[after], top).items():
            drawn[levels[after][side][name]] += charge
    return Supplies(drawn[array.vref], drawn[array.vcm])


def second_step_return(array):
    """Charge that the second step returns to VCM, in coulombs, with the top plates floating and
    the bottom-plate wiring in. It is the mean over both outcomes of D9, which a symmetric array
    makes equal."""
    array = checked_array(array)
    half = 1 << (array.bits - 1)
    returned = []
    for code in (half, half - 1):
        before, after = [checked_plates(array, plates, "levels")
                         for plates in ssc_levels(array, code)[1:3]]
        charges = node_charges(array, before, after)
        returned.append(-sum(charge for (side, name), charge in charges.items()
                             if after[side][name] == array.vcm))
    return sum(returned) / 2


# textbook sequences

def conventional_array(bits=10):
    """Binary array of 2**bits units a half: MSB 2**(bits-1) down to one unit, and a dummy."""
    return converter.ideal_array(bits + 1)


def conventional_levels(array, code):
    # Set and test: each bit goes to VREF on P and to ground on N, and a 0 puts it back
    # together with the next bit's move. Nothing moves after the last decision.
    bits = array.bits - 1
    plates = {"p": {name: 0.0 for name in array.p}, "n": {name: array.vref for name in array.n}}
    levels = [{side: dict(plates[side]) for side in SIDES}]
    for index, name in enumerate(converter.group_names(array.bits)[:-1]):
        plates["p"][name], plates["n"][name] = array.vref, 0.0
        levels.append({side: dict(plates[side]) for side in SIDES})
        if not (code >> (bits - 1 - index)) & 1:
            plates["p"][name], plates["n"][name] = 0.0, array.vref
    return levels


def merged_array(bits=10):
    """Binary array of 2**(bits-1) units a half: MSB 2**(bits-2) down to one unit, and a dummy."""
    return converter.ideal_array(bits)


def merged_levels(array, code):
    # Every plate samples at VCM and the first decision is free. Each later bit goes to ground on
    # the higher side and to VREF on the lower one, the dummy stays at VCM.
    plates = {side: {name: array.vcm for name in array.groups(side)} for side in SIDES}
    levels = [{side: dict(plates[side]) for side in SIDES} for _ in range(2)]
    for index, name in enumerate(converter.group_names(array.bits)[:-1]):
        p_higher = (code >> (array.bits - 1 - index)) & 1
        higher, lower = ("p", "n") if p_higher else ("n", "p")
        plates[higher][name], plates[lower][name] = 0.0, array.vref
        levels.append({side: dict(plates[side]) for side in SIDES})
    return levels


# per code and average

def unit_capacitance(array):
    """Mean unit of the two halves, each holding 2**(bits-1) units."""
    total = sum(sum(array.groups(side).values()) for side in SIDES)
    return total / (1 << array.bits)


def code_energies(array, levels_of_code, codes, unit=None):
    array = checked_array(array)
    unit = unit_capacitance(array) if unit is None else capacitance(unit, "unit capacitance")
    if unit <= 0:
        raise ValueError("the unit capacitance must be positive")
    scale = unit * array.vref ** 2
    return CodeEnergies(tuple(switching(array, levels_of_code(array, code)).energy / scale
                              for code in range(codes)))


def ssc_energies(array, unit=None):
    """Energy of every code of the project's SSC and MCS sequence on the given array."""
    return code_energies(array, ssc_levels, 1 << checked_array(array).bits, unit)


def conventional_energies(bits=10):
    return code_energies(conventional_array(bits), conventional_levels, 1 << bits)


def merged_energies(bits=10):
    return code_energies(merged_array(bits), merged_levels, 1 << bits)
