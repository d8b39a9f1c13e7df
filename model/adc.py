"""The converter with its measured error terms: load, reference, droop, comparator, kT/C, settling."""
import math
import random
from dataclasses import dataclass, field, replace

from model import converter

BOLTZMANN = 1.380649e-23
BITS = 10
CLOCKS = 14

# clocks between the switch opening and each decision: D9 is taken in the low half of clock 3
DECISION_CLOCKS = [0.5 + step for step in range(BITS)]


@dataclass(frozen=True)
class Terms:
    """Error terms of one corner and mode, each from a block simulation.

    load_p and load_n are the top-plate loads beyond the array's own parasitics (switch and
    comparator, Cp + 2 Cx a side). droop maps a top-plate level to its drift over one clock in
    hold. settling is the share of each top-plate move still unsettled when the comparator
    decides. offset and noise are input-referred, noise as an rms per decision.
    """
    vref: float = 1.0
    vcm: float = 0.5
    load_p: float = 0.0
    load_n: float = 0.0
    coupling: float = 0.0
    offset: float = 0.0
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
                   vref=terms.vref, vcm_level=terms.vcm)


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
    lags its last move by the settling share. The comparator adds its offset and, unless quiet,
    a noise sample.
    """

    def __init__(self, terms, rng=None):
        self.terms = terms
        self.rng = rng
        self.previous = None
        self.drift = {"p": 0.0, "n": 0.0}
        self.clock = 0.0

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
