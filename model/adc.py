"""The converter with its measured error terms: load, reference, droop, comparator, kT/C, settling."""
import math
import random
from dataclasses import dataclass, field, replace

from model import converter, energy

BOLTZMANN = 1.380649e-23
BITS = 10
CLOCKS = 14

# clocks between the switch opening and each decision: D9 is taken in the low half of clock 3
DECISION_CLOCKS = [0.5 + step for step in range(BITS)]
# the second step comes at the rising edge of clock 4
SECOND_STEP_CLOCK = 1.0
CLOCK_HZ = {"fast": 28e6, "slow": 7e6}


@dataclass(frozen=True)
class Terms:
    """Error terms of one corner and mode, each from a block simulation.

    load_p and load_n are the top-plate loads beyond the array's own parasitics (switch and
    comparator, Cp + 2 Cx a side). droop maps a top-plate level to its drift over one clock in
    hold. settling is the share of each top-plate move still unsettled when the comparator
    decides. offset and noise are input-referred, noise as an rms per decision. offset is what
    the comparator adds to its input with the top plates' common mode at offset_common_mode,
    and it changes by offset_slope for every volt of common mode beyond that. vcm_decisions
    holds VCM at each decision, D9 first, where it moves through the conversion; vcm stands for
    it otherwise.
    """
    vref: float = 1.0
    vcm: float = 0.5
    load_p: float = 0.0
    load_n: float = 0.0
    coupling: float = 0.0
    offset: float = 0.0
    offset_slope: float = 0.0
    offset_common_mode: float = 0.5
    vcm_decisions: tuple = ()
    noise: float = 0.0
    droop: tuple = ()
    settling: float = 0.0
    temperature: float = 300.15
    ktc: bool = True

    def quiet(self):
        """The same part with its random terms off, as the agreement with the transistors needs."""
        return replace(self, noise=0.0, ktc=False)


def block_load(switch, comparator, strap):
    """Top-plate load a side beyond the array's own: the strap, the switch's output in hold and
    the comparator's input in reset, in farads to ground, and the coupling between the top
    plates. switch is its output capacitance, strap its estimate, comparator its Cp + 2 Cx a side
    and its Cx (fF)."""
    coupling = comparator["cx_ff"] * 1e-15
    to_ground = {side: (strap["c_strap_ff"] + switch["c_out_ff"] + comparator[f"load_{side}_ff"])
                 * 1e-15 - 2 * coupling for side in ("p", "n")}
    return to_ground, coupling


def array_load(array, side):
    """The array's own top-plate load a side, Cp + 2 Cx with its coupling to the other half's
    plates, in farads."""
    return array.parasitic(side) + sum(array.cross(side).values()) + 2 * array.coupling


def load_closure(array, rest, coupling, whole):
    """Largest gap, over both sides, between the load summed from the parts (array, strap, switch
    and comparator, from block_load) and the load of the assembled top plate, in fF."""
    gaps = [(array_load(array, side) + rest[side] + 2 * coupling) * 1e15
            - whole[f"load_{side}_ff"] for side in ("p", "n")]
    return max(gaps, key=abs)


def loaded(array, terms):
    """The array as the converter sees it: its own capacitances, the rest of the top-plate load,
    VREF at the pin and VCM as measured."""
    return replace(array,
                   parasitic_p=array.parasitic_p + terms.load_p,
                   parasitic_n=array.parasitic_n + terms.load_n,
                   coupling=array.coupling + terms.coupling,
                   vref=terms.vref, vcm_level=terms.vcm,
                   vcm_decisions=tuple(terms.vcm_decisions))


def offset_terms(threshold, change, step, common_mode):
    """offset, offset_slope and offset_common_mode from the offset bench, which gives the input
    at which the decision flips (threshold, at common_mode) and how far that moves over a
    common-mode step, all in volts. The comparator decides 1 above its threshold, so what it
    adds to its input is the threshold's negative."""
    return {"offset": -threshold, "offset_slope": -change / step,
            "offset_common_mode": common_mode}


def offset_at(terms, common_mode):
    return terms.offset + terms.offset_slope * (common_mode - terms.offset_common_mode)


# VCM through the conversion

def vcm_at_decisions(tap, resistance, capacitance, charge, clock_hz):
    """VCM at each decision, D9 first, in steady operation.

    The second step returns charge to VCM's decoupling at every conversion, and it relaxes
    through the divider's Thevenin resistance towards the tap. A time t after the step VCM stands
    (Q / C) e^(-t / tau) / (1 - e^(-T / tau)) above the tap, with T the conversion period. D9
    comes before the step, so its t runs from the last conversion's step.
    """
    tau = resistance * capacitance
    clock = 1 / clock_hz
    period = CLOCKS * clock
    lift = charge / capacitance / (1 - math.exp(-period / tau))
    levels = []
    for clocks in DECISION_CLOCKS:
        since = (clocks - SECOND_STEP_CLOCK) * clock
        if since < 0:
            since += period
        levels.append(tap + lift * math.exp(-since / tau))
    return tuple(levels)


def vcm_just_after_step(tap, resistance, capacitance, charge, clock_hz):
    period = CLOCKS / clock_hz
    return tap + charge / capacitance / (1 - math.exp(-period / (resistance * capacitance)))


def steady_vcm(array, tap, resistance, capacitance, clock_hz, rounds=4):
    """VCM at each decision and the charge the second step returns, found together: the charge
    falls as the level the plates go to rises, by about 10 % of the level's change a round."""
    level = array.vcm
    for _ in range(rounds):
        charge = energy.second_step_return(replace(array, vcm_level=level, vcm_decisions=()))
        level = vcm_just_after_step(tap, resistance, capacitance, charge, clock_hz)
    return vcm_at_decisions(tap, resistance, capacitance, charge, clock_hz), charge


def vcm_terms(terms, wired, divider, mode):
    """terms with the model's own VCM at each decision of mode, from the second step's charge on
    wired (the array as the converter sees it, bottom-plate wiring in) and a vcm_level run of the
    divider, and the charge itself."""
    levels, charge = steady_vcm(wired, divider["vcm_v"], divider["vcm_rth_kohm"] * 1e3,
                                divider["vcm_cap_pf"] * 1e-12, CLOCK_HZ[mode])
    return replace(terms, vcm=sum(levels[1:]) / len(levels[1:]), vcm_decisions=levels), charge


def with_offset(terms, offset, mode, reference):
    """terms with the comparator's offset of mode at VREF/2 and its change with the common mode,
    from a comparator_cm_offset run."""
    return replace(terms, **offset_terms(offset[f"offset_{mode}_mv"] * 1e-3,
                                         offset[f"offset_change_{mode}_uv"] * 1e-6,
                                         offset["cm_step_mv"] * 1e-3, reference / 2))


def droop_per_clock(terms, level):
    """Drift of a top plate at level over one clock, interpolated between the measured levels."""
    points = sorted(terms.droop)
    if not points:
        return 0.0
    if level <= points[0][0]:
        return points[0][1]
    for (low, low_drift), (high, high_drift) in zip(points, points[1:]):
        if level <= high:
            return low_drift + (level - low) / (high - low) * (high_drift - low_drift)
    return points[-1][1]


class Comparator(converter.Comparator):
    """The comparator as the converter's plates reach it, decision by decision.

    Each top plate has drifted by the droop of every clock since the switch opened, and still
    lags its last move by the settling share. The comparator adds its offset at the common mode
    of the plates it sees and, unless quiet, a noise sample.
    """

    def __init__(self, terms, rng=None):
        self.terms = terms
        self.rng = rng
        self.previous = None
        self.drift = {"p": 0.0, "n": 0.0}
        self.clock = 0.0
        self.shift = 0.0

    def fresh(self):
        return Comparator(self.terms, self.rng)

    def difference(self, bit, topp, topn):
        clocks = DECISION_CLOCKS[BITS - 1 - bit] - self.clock
        self.clock += clocks
        for side, level in (("p", topp), ("n", topn)):
            self.drift[side] += clocks * droop_per_clock(self.terms, level + self.drift[side])

        seen_p, seen_n = topp + self.drift["p"], topn + self.drift["n"]
        if self.previous is not None:
            seen_p -= self.terms.settling * (topp - self.previous[0])
            seen_n -= self.terms.settling * (topn - self.previous[1])
        self.previous = (topp, topn)

        difference = seen_p - seen_n + self.terms.offset
        # the part of the offset that the common mode adds, kept for transition_levels_pair
        self.shift = offset_at(self.terms, (seen_p + seen_n) / 2) - self.terms.offset
        difference += self.shift
        if self.rng is not None and self.terms.noise > 0:
            difference += self.rng.gauss(0.0, self.terms.noise)
        return difference


def ktc_sigma(array, terms, side):
    return math.sqrt(BOLTZMANN * terms.temperature / array.total(side))


def convert(array, terms, vin, common_mode=0.5, rng=None):
    """Code for a differential input vin, with the sampled kT/C noise and the comparator's terms.

    rng draws the noise; without it the conversion is quiet whatever the terms say.
    """
    array = loaded(array, terms)
    vinp, vinn = common_mode + vin / 2, common_mode - vin / 2
    if rng is not None and terms.ktc:
        vinp += rng.gauss(0.0, ktc_sigma(array, terms, "p"))
        vinn += rng.gauss(0.0, ktc_sigma(array, terms, "n"))
    comparator = Comparator(terms, rng)
    steps = converter.sequence(array, vinp, vinn, comparator.decide)
    code = 0
    for step in steps:
        code = (code << 1) | int(step.decision)
    return code


def sine_record(array, terms, points=4096, cycles=1531, level_dbfs=-0.5, seed=1,
                common_mode=0.5):
    """Codes of a coherently sampled sine, one conversion a point."""
    amplitude = array.vref * 10 ** (level_dbfs / 20)
    rng = random.Random(seed)
    return [convert(array, terms, amplitude * math.sin(2 * math.pi * cycles * index / points),
                    common_mode, rng)
            for index in range(points)]


def transition_levels(array, terms, common_mode=0.5):
    """Transition levels of the quiet part, for its DNL. Each is the zero of the comparator
    input on a line between two inputs, which holds but for the small pull of the droop."""
    return converter.transition_levels(loaded(array, terms), common_mode,
                                       Comparator(terms.quiet()))


def deciding(array, code, vin, common_mode, comparator):
    """Comparator input at the decision that separates code - 1 from code, as
    converter.comparison gives it, and the common-mode part of the offset in it."""
    bit = (code & -code).bit_length() - 1
    steps = converter.sequence(array, common_mode + vin / 2, common_mode - vin / 2,
                               lambda step_bit, topp, topn: (code >> step_bit) & 1)
    comparator = comparator.fresh()
    for step in steps:
        difference = comparator.difference(step.bit, step.topp, step.topn)
        if step.bit == bit:
            return difference, comparator.shift
    raise ValueError(f"no decision on bit {bit}")


def transition_levels_pair(array, terms, common_mode=0.5):
    """Transition levels of the quiet part with the offset at each decision's common mode, and
    with the offset of offset_common_mode throughout. Both come from the same comparisons: the
    second takes the common-mode part of the offset off each."""
    array = loaded(array, terms)
    comparator = Comparator(terms.quiet())
    low, high = -array.vref, array.vref
    with_term, without = [], []
    for code in range(1, 1 << array.bits):
        (at_low, shift_low), (at_high, shift_high) = (
            deciding(array, code, vin, common_mode, comparator) for vin in (low, high))
        with_term.append(low - at_low * (high - low) / (at_high - at_low))
        at_low, at_high = at_low - shift_low, at_high - shift_high
        without.append(low - at_low * (high - low) / (at_high - at_low))
    return with_term, without


def common_modes(array, terms, vin=0.0, common_mode=0.5):
    """The top plates' common mode at each decision, D9 first, in the quiet conversion of vin."""
    array = loaded(array, terms)
    comparator = Comparator(terms.quiet())
    steps = converter.sequence(array, common_mode + vin / 2, common_mode - vin / 2,
                               comparator.decide)
    return [(step.topp + step.topn) / 2 for step in steps]
