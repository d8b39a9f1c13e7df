"""cocotb bench of sar_ctrl against the bit-true model, which plays the DAC and comparator."""
import json
import math
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import converter  # noqa: E402

BITS = 10
CODES = 1 << BITS
ARRAY = converter.ideal_array(BITS, unit=10.6e-15)
LSB = 2 * ARRAY.vref / CODES
GROUPS = converter.group_names(BITS)
SEED = 1013

# 28 MHz and 7 MHz, rounded to an even number of picoseconds so both phases are whole
PERIOD_PS = {0: 35714, 1: 142858}
SETTLE_PS = 1000

# A NAND2 latch that flips raises its new output one gate before it drops the old one.
LATCH_PS = 50

# A quarter of the decisions resolve in the last 100 to 400 ps of the low phase.
LATE_SHARE = 0.25
LATE_PS = (100, 400)
EARLY_PS = (300, 3000)

SLOW_TOGGLE_EVERY = 16
SHOWN_FAILURES = 20

OUTPUTS = ("sample", "clkc_en", "slow_cmp", "p_msb", "p_up", "p_dn", "n_msb", "n_up", "n_dn",
           "dout", "valid")


def driver_index(name):
    """up/dn bit that drives a group: b7 on bit 8 down to b0 on bit 1, the termination on 0."""
    return 0 if name == "term" else int(name[1:]) + 1


def snapshot(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS}


def known(text):
    return all(bit in "01" for bit in text)


def decode_plates(levels):
    """Bottom-plate voltages from the DAC lines, and what was wrong with them."""
    plates, problems = {}, []
    for side in converter.SIDES:
        msb, up, dn = levels[f"{side}_msb"], levels[f"{side}_up"], levels[f"{side}_dn"]
        plates[side] = {}
        if not known(msb):
            problems.append(f"{side}_msb is {msb}")
        plates[side]["msb"] = ARRAY.vref if msb == "1" else 0.0
        for name in GROUPS[1:]:
            position = len(up) - 1 - driver_index(name)
            raise_line, lower_line = up[position], dn[position]
            if not (known(raise_line) and known(lower_line)):
                problems.append(f"{side} {name} lines up={raise_line} dn={lower_line}")
                plates[side][name] = math.nan
            elif raise_line == "1" and lower_line == "1":
                problems.append(f"{side} {name} has up and dn both high")
                plates[side][name] = math.nan
            elif raise_line == "1":
                plates[side][name] = ARRAY.vref
            elif lower_line == "1":
                plates[side][name] = 0.0
            else:
                plates[side][name] = ARRAY.vcm
    return plates, problems


def plate_differences(plates, expected):
    return [f"{side} {name} at {plates[side][name]:g} V, model {expected[side][name]:g} V"
            for side in converter.SIDES for name in GROUPS
            if not plates[side][name] == expected[side][name]]


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.draw = random.Random(SEED)
        self.mode = 0
        self.period = PERIOD_PS[0]
        self.latch = (0, 1)
        self.slow = 0
        self.slow_cmp = 0
        self.charges = None
        self.inputs = (ARRAY.vcm, ARRAY.vcm)
        self.previous = None
        self.compared = set()
        self.failures = 0
        self.code_mismatches = 0
        self.messages = []
        self.late_decisions = 0
        self.decisions = 0

    @property
    def half(self):
        return self.period // 2

    def fail(self, what, problems):
        self.failures += 1
        if len(self.messages) < SHOWN_FAILURES:
            self.messages.append(f"slow={self.mode} {what}: {'; '.join(problems[:4])}")
            self.dut._log.error(self.messages[-1])

    def drive_latch(self, state):
        self.dut.cmp_p.value, self.dut.cmp_n.value = state
        self.latch = state

    def drive_slow(self, level):
        self.dut.slow.value = level
        self.slow = level

    async def rise(self):
        self.dut.clk.value = 1
        await Timer(SETTLE_PS, unit="ps")
        return snapshot(self.dut)

    def top_plates(self, plates):
        if self.charges is None:
            return self.inputs
        return converter.top_plates(ARRAY, self.charges, plates)

    async def low_phase(self, decide, plates):
        """Falling edge, then the comparator and its latch while clk is low."""
        self.dut.clk.value = 0
        if not decide:
            await Timer(self.half, unit="ps")
            return
        topp, topn = self.top_plates(plates)
        decision = converter.Comparator().decide(None, topp, topn)
        self.decisions += 1
        if self.draw.random() < LATE_SHARE:
            self.late_decisions += 1
            delay = self.half - self.draw.randint(*LATE_PS) - LATCH_PS
        else:
            delay = self.draw.randint(*EARLY_PS)
        await Timer(delay, unit="ps")
        target = (1, 0) if decision else (0, 1)
        if target != self.latch:
            self.drive_latch((1, 1))
            await Timer(LATCH_PS, unit="ps")
            self.drive_latch(target)
            await Timer(self.half - delay - LATCH_PS, unit="ps")
        else:
            await Timer(self.half - delay, unit="ps")

    def reset_problems(self, levels):
        problems = [f"{name} is {value}" for name, value in levels.items() if not known(value)]
        for name, expected in (("sample", "0"), ("clkc_en", "0"), ("valid", "0"),
                               ("slow_cmp", "0")):
            if levels[name] != expected:
                problems.append(f"{name} is {levels[name]} in reset")
        plates, decode = decode_plates(levels)
        problems += decode + plate_differences(plates, converter.track_plates(ARRAY))
        return problems

    async def reset(self, clocks):
        """Assert reset in the high phase that has begun, hold it, release it in a low phase, and
        clock the synchroniser through."""
        dut = self.dut
        await Timer(self.half // 2 - SETTLE_PS, unit="ps")
        dut.rst_n.value = 0
        await Timer(SETTLE_PS, unit="ps")
        checks = [snapshot(dut)]
        await Timer(self.half - self.half // 2 - SETTLE_PS, unit="ps")
        dut.clk.value = 0
        await Timer(self.half, unit="ps")
        for clock in range(clocks):
            checks.append(await self.rise())
            await Timer(self.half - SETTLE_PS, unit="ps")
            dut.clk.value = 0
            await Timer(self.half // 2, unit="ps")
            checks.append(snapshot(dut))
            if clock == clocks - 1:
                dut.rst_n.value = 1
            await Timer(self.half - self.half // 2, unit="ps")

        # the synchroniser holds the controller in reset for two more clocks
        for clock in range(2):
            checks.append(await self.rise())
            await Timer(self.half - SETTLE_PS, unit="ps")
            dut.clk.value = 0
            await Timer(self.half, unit="ps")
        for number, levels in enumerate(checks):
            problems = self.reset_problems(levels)
            if problems:
                self.fail(f"reset check {number}", problems)
        self.slow_cmp = 0
        self.charges = None
        self.previous = checks[-1]

    async def conversion(self, code, expect_valid, abort_at=None, toggle_slow=False,
                         slow_from=None):
        """One conversion of the centre of code; returns early, in the high phase, at abort_at."""
        vin = (code - (CODES - 1) / 2) * LSB
        self.inputs = (ARRAY.vcm + vin / 2, ARRAY.vcm - vin / 2)
        reference = converter.convert(ARRAY, vin)
        problems = []
        if reference.code != code:
            problems.append(f"the model converts the centre of {code} to {reference.code}")

        for clock in range(14):
            if clock == 0:
                self.slow_cmp = self.slow
            after = await self.rise()
            problems += [f"clock {clock}: {name} is {value}"
                         for name, value in after.items() if not known(value)]

            # sequence of the architecture page
            expected = {"sample": int(clock <= 2), "clkc_en": int(3 <= clock <= 12),
                        "valid": int(clock == 13 and expect_valid), "slow_cmp": self.slow_cmp}
            for name, level in expected.items():
                if after[name] != str(level):
                    problems.append(f"clock {clock}: {name} is {after[name]}, expected {level}")

            # the switch opens: charge taken on the plates that stood before the edge
            if self.previous and self.previous["sample"] == "1" and after["sample"] == "0":
                held, decode = decode_plates(self.previous)
                problems += decode
                self.charges = {"p": converter.charge(ARRAY, "p", *self.inputs, held),
                                "n": converter.charge(ARRAY, "n", *self.inputs[::-1], held)}
            elif after["sample"] == "1":
                self.charges = None

            plates, decode = decode_plates(after)
            problems += [f"clock {clock}: {text}" for text in decode]
            # track plates before the first decision, the last step's plates after the last
            if clock <= 2:
                held = converter.track_plates(ARRAY)
            else:
                held = reference.steps[min(clock, 12) - 3].plates
            problems += [f"clock {clock}: {text}" for text in plate_differences(plates, held)]

            if clock == 13 and after["valid"] == "1" and expect_valid:
                if known(after["dout"]):
                    output = int(after["dout"], 2)
                    self.compared.add((self.mode, code))
                    if output != reference.code:
                        self.code_mismatches += 1
                        problems.insert(0, f"dout {output}, model {reference.code}")
                else:
                    problems.append(f"dout is {after['dout']}")

            if clock == abort_at:
                self.previous = after
                if problems:
                    self.fail(f"aborted conversion of {code}", problems)
                return

            if toggle_slow and clock == 5:
                self.drive_slow(1 - self.mode)
            if toggle_slow and clock == 11:
                self.drive_slow(self.mode)
            if slow_from is not None and clock == 6:
                self.drive_slow(slow_from)

            await Timer(self.half - SETTLE_PS, unit="ps")
            decide = after["clkc_en"] == "1"
            await self.low_phase(decide, plates)

            # every output holds from one rising edge to the next
            before = snapshot(self.dut)
            changed = [name for name in OUTPUTS if before[name] != after[name]]
            if changed:
                problems.append(f"clock {clock}: {', '.join(changed)} moved between edges")
            self.previous = before

        if problems:
            self.fail(f"conversion of {code}", problems)

    async def mode_run(self, mode):
        self.mode = mode
        self.period = PERIOD_PS[mode]
        self.drive_slow(mode)

        # reset from the running clock, then the first conversion raises no valid
        await self.rise()
        await self.reset(clocks=3)
        await self.conversion(self.draw.randrange(CODES), expect_valid=False)

        # reset in the middle of a conversion
        await self.conversion(self.draw.randrange(CODES), expect_valid=True, abort_at=7)
        await self.reset(clocks=2)
        await self.conversion(self.draw.randrange(CODES), expect_valid=False)

        codes = list(range(CODES))
        self.draw.shuffle(codes)
        for number, code in enumerate(codes):
            await self.conversion(code, expect_valid=True,
                                  toggle_slow=number % SLOW_TOGGLE_EVERY == 5)

        # a change of slow takes effect at the next clock 0 without a reset
        await self.conversion(self.draw.randrange(CODES), expect_valid=True, slow_from=1 - mode)
        await self.conversion(self.draw.randrange(CODES), expect_valid=True)
        self.drive_slow(mode)
        await self.conversion(self.draw.randrange(CODES), expect_valid=True)


@cocotb.test()
async def sar_ctrl_against_model(dut):
    bench = Bench(dut)
    dut.clk.value = 0
    dut.rst_n.value = 0
    bench.drive_slow(0)
    bench.drive_latch(bench.latch)
    await Timer(PERIOD_PS[0] // 2, unit="ps")

    for mode in (0, 1):
        await bench.mode_run(mode)

    missing = [(mode, code) for mode in (0, 1) for code in range(CODES)
               if (mode, code) not in bench.compared]
    if missing:
        bench.fail("coverage", [f"{len(missing)} codes never compared, first {missing[0]}"])

    results = {"compared_codes": len(bench.compared), "failures": bench.failures,
               "code_mismatches": bench.code_mismatches, "decisions": bench.decisions,
               "late_decisions": bench.late_decisions, "messages": bench.messages}
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1) + "\n")
    assert bench.failures == 0, f"{bench.failures} failures, first: {bench.messages[:1]}"
