"""cocotb tests of trim_ctrl around the readout model."""

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model import parameters, readout, search

PERIOD_NS = 1000
LCLK_DELAY_NS = 25
STROBE_NS = 5
WINDOW_CYCLES = 18
INTEGRATING_CYCLES = 16
SEARCH_WINDOWS = 10
OUT_OF_RANGE_WINDOWS = 6
OUTPUTS = ("sel_p", "sel_n", "cal", "wrst", "hold", "done", "out_of_range", "code", "duty")


def level_of(word):
    """Array level of a select word, or None for a thermometer that is not one."""
    eights = word >> 3
    if eights not in (0b000, 0b001, 0b011, 0b111):
        return None
    return (word & 7) + 8 * bin(eights).count("1")


class Record:
    """Counts checks and keeps a line for each that failed."""

    def __init__(self, dut, test):
        self.dut = dut
        self.test = test
        self.checks = 0
        self.failures = []

    def check(self, ok, text):
        self.checks += 1
        if not ok:
            self.failures.append(f"{self.test}: {text}")
            self.dut._log.error(text)
        return ok

    def save(self):
        path = os.environ.get("LOGIC_RECORD")
        if not path:
            raise RuntimeError("LOGIC_RECORD is not set")
        with open(path, "a") as out:
            out.write(json.dumps({"test": self.test, "checks": self.checks, "failures": self.failures}) + "\n")


class Bench:
    """trim_ctrl on its logic clock, with the comparator and integrator of a model part.

    Each cycle starts with clk rising (phase 1). The phase generator has latched hold there,
    so a held cycle is a decision cycle whose strobe comes before lclk. lclk rises 25 ns into
    the cycle, and the select lines that it sets are integrated in phase 2 of the same cycle.
    """

    def __init__(self, dut, record):
        self.dut = dut
        self.record = record
        self.part = None
        self.residuals = None
        self.windows = []
        self.decisions = []
        self.cycles = 0

    def value(self, name):
        return int(getattr(self.dut, name).value)

    def outputs(self):
        return {name: self.value(name) for name in OUTPUTS}

    async def reset(self):
        dut = self.dut
        for name in ("clk", "start", "decision", "load", "code_in", "duty_in"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(PERIOD_NS, "ns")
        dut.rst_n.value = 1
        self.residuals = None

    async def step(self, start=0, load=0, code_in=0, duty_in=0):
        dut = self.dut
        dut.start.value = start
        dut.load.value = load
        dut.code_in.value = code_in
        dut.duty_in.value = duty_in
        held = self.value("hold")
        before = (self.value("sel_p"), self.value("sel_n"))

        # comparator strobe in the skipped phase 1
        await Timer(STROBE_NS, "ns")
        if held and self.residuals is not None:
            self.record.check(len(self.residuals) == INTEGRATING_CYCLES,
                              f"window {len(self.windows)} integrated {len(self.residuals)} cycles, not 16")
            decision = self.part.window_decision(self.residuals)
            dut.decision.value = decision
            self.decisions.append(decision)
            self.windows[-1]["decision"] = decision
            self.residuals = None

        await Timer(LCLK_DELAY_NS - STROBE_NS, "ns")
        dut.clk.value = 1
        await Timer(1, "ns")
        state = self.outputs()
        after = (state["sel_p"], state["sel_n"])
        self.cycles += 1

        if held:
            self.record.check(after == before, f"window {len(self.windows) - 1}: select lines moved from {before} "
                                               f"to {after} on the edge that starts a decision cycle")
        elif state["wrst"]:
            self.record.check(state["cal"] == 1, "wrst without cal")
            self.residuals = []
            self.windows.append({"code": state["code"], "duty": state["duty"], "levels": []})
        elif state["cal"]:
            if self.record.check(self.residuals is not None, "integrating cycle outside a window"):
                self.residuals.append(self.part.cycle_residual_ff(*after))
                self.windows[-1]["levels"].append(self.level(state))

        await Timer(PERIOD_NS // 2 - LCLK_DELAY_NS - 1, "ns")
        dut.clk.value = 0
        await Timer(PERIOD_NS // 2, "ns")
        return state

    def level(self, state):
        """Level on the array, checked for a legal word on the side of the sign bit only."""
        sign = state["code"] >> 5
        word, other = (state["sel_p"], state["sel_n"]) if sign else (state["sel_n"], state["sel_p"])
        level = level_of(word)
        self.record.check(other == 0, f"units on both sides: sel_p {state['sel_p']:06b} sel_n {state['sel_n']:06b}")
        self.record.check(level is not None, f"select word {word:06b} is not a legal thermometer")
        return level

    async def run_search(self, part):
        self.part = part
        self.windows = []
        self.decisions = []
        self.residuals = None
        state = await self.step(start=1)
        for _ in range(SEARCH_WINDOWS * WINDOW_CYCLES + 4):
            state = await self.step()
            if state["done"]:
                break
        self.record.check(state["done"] == 1 and state["cal"] == 0, "search did not end with done")
        return state

    async def readout_levels(self, cycles):
        levels = []
        for _ in range(cycles):
            state = await self.step()
            levels.append(self.level(state))
        return state, levels


def compare_search(record, bench, state, part_for_model, label):
    """RTL result against model.search.search on an equal part."""
    expected = search.search(part_for_model)
    sign, magnitude = state["code"] >> 5, state["code"] & 31
    record.check(sign == expected.code_sign, f"{label}: sign {sign}, model {expected.code_sign}")
    record.check(magnitude == expected.magnitude, f"{label}: code {magnitude}, model {expected.magnitude}")
    record.check(state["duty"] == expected.duty, f"{label}: duty {state['duty']}, model {expected.duty}")
    record.check(state["out_of_range"] == int(expected.out_of_range),
                 f"{label}: out_of_range {state['out_of_range']}, model {int(expected.out_of_range)}")
    record.check(bench.decisions == expected.decisions,
                 f"{label}: decisions {bench.decisions}, model {expected.decisions}")
    windows = OUT_OF_RANGE_WINDOWS if expected.out_of_range else SEARCH_WINDOWS
    record.check(len(bench.windows) == windows, f"{label}: {len(bench.windows)} windows, expected {windows}")

    # each window integrates its trial code, c + 1 while the count is below the trial duty
    for index, window in enumerate(bench.windows):
        trial = readout.dither_levels(window["code"] & 31, window["duty"])
        record.check(window["levels"] == trial,
                     f"{label}: window {index} levels {window['levels']}, trial {window['code'] & 31}/{window['duty']} gives {trial}")
    return expected


async def check_readout(record, bench, sign, magnitude, duty, label):
    """Two dither periods of readout: the levels of code and duty in every 16 cycles."""
    state, levels = await bench.readout_levels(2 * INTEGRATING_CYCLES)
    expected = sorted(readout.dither_levels(magnitude, duty))
    record.check(state["code"] >> 5 == sign, f"{label}: readout sign {state['code'] >> 5}, expected {sign}")
    for first in (0, INTEGRATING_CYCLES):
        period = levels[first:first + INTEGRATING_CYCLES]
        record.check(None not in period and sorted(period) == expected,
                     f"{label}: readout levels {period}, expected {magnitude} with {duty} cycles at {magnitude + 1}")
    record.check(all(level is not None and level <= readout.LAST_CODE for level in levels),
                 f"{label}: level above code 31 in readout: {levels}")
    return levels


# codes 0, 10, 21, 16, 25 and 30 of both signs; 287 and -283 fF end at code 30 with a duty search
MISMATCHES_FF = (4.0, -4.0, 100.0, -100.0, 200.0, -150.0, 240.0, -240.0, 287.0, -283.0, -0.5, 0.0, 60.0, -130.0)


async def start_bench(dut, test):
    record = Record(dut, test)
    bench = Bench(dut, record)
    await bench.reset()
    return record, bench


@cocotb.test()
async def search_nominal(dut):
    """Nominal parts across both signs: sign, coarse bits and duty as the model's search."""
    record, bench = await start_bench(dut, "search_nominal")
    nominal = parameters.nominal()
    magnitudes = []
    signs = set()
    for mismatch in MISMATCHES_FF:
        state = await bench.run_search(readout.Part(nominal, mismatch))
        expected = compare_search(record, bench, state, readout.Part(nominal, mismatch), f"{mismatch:+} fF")
        await check_readout(record, bench, expected.code_sign, expected.magnitude, expected.duty, f"{mismatch:+} fF")
        magnitudes.append(state["code"] & 31)
        signs.add(state["code"] >> 5)

    # every coarse bit ended set in one case and clear in another
    for bit in range(5):
        record.check(any(m >> bit & 1 for m in magnitudes), f"coarse bit {bit} never ended set: {magnitudes}")
        record.check(any(not m >> bit & 1 for m in magnitudes), f"coarse bit {bit} never ended clear: {magnitudes}")
    record.check(signs == {0, 1}, f"signs covered {sorted(signs)}")
    record.save()


@cocotb.test()
async def search_parts(dut):
    """Parts with drawn errors and noise, seeded; the model's part gets an equal generator."""
    record, bench = await start_bench(dut, "search_parts")
    nominal = parameters.nominal()
    mismatches = np.random.default_rng(11).uniform(-240.0, 240.0, 6)
    for seed, mismatch in enumerate(mismatches, start=100):
        part = readout.Part(nominal, mismatch, rng=np.random.default_rng(seed))
        state = await bench.run_search(part)
        twin = readout.Part(nominal, mismatch, rng=np.random.default_rng(seed))
        compare_search(record, bench, state, twin, f"seed {seed}, {mismatch:+.1f} fF")
    record.save()


@cocotb.test()
async def out_of_range(dut):
    """Mismatch beyond code 31: duty 0, the flag, and the array never wraps."""
    record, bench = await start_bench(dut, "out_of_range")
    nominal = parameters.nominal()
    for mismatch in (300.0, -300.0, 290.0):
        state = await bench.run_search(readout.Part(nominal, mismatch))
        label = f"{mismatch:+} fF"
        compare_search(record, bench, state, readout.Part(nominal, mismatch), label)
        record.check(state["code"] & 31 == 31, f"{label}: code {state['code'] & 31}, expected 31")
        record.check(state["duty"] == 0, f"{label}: duty {state['duty']}, expected 0")
        record.check(state["out_of_range"] == 1, f"{label}: out_of_range not set")
        levels = await check_readout(record, bench, int(mismatch < 0), 31, 0, label)
        record.check(all(level == 31 for level in levels), f"{label}: readout left code 31: {levels}")
    record.save()


@cocotb.test()
async def fixed_code(dut):
    """load sets code and duty; 16 cycles of readout hold c + 1 for exactly duty cycles."""
    record, bench = await start_bench(dut, "fixed_code")
    bench.part = readout.Part(parameters.nominal(), 0.0)
    for sign, magnitude, duty in ((0, 5, 3), (1, 12, 15), (0, 7, 1), (1, 23, 8), (0, 20, 0), (1, 0, 9), (0, 31, 9)):
        label = f"load {sign}/{magnitude}/{duty}"
        code_in = sign << 5 | magnitude
        await bench.step(load=1, code_in=code_in, duty_in=duty)
        state = bench.outputs()
        record.check(state["code"] == code_in and state["duty"] == duty,
                     f"{label}: code {state['code']} duty {state['duty']} after load")
        record.check(state["cal"] == 0 and state["done"] == 0 and state["out_of_range"] == 0,
                     f"{label}: cal {state['cal']} done {state['done']} out_of_range {state['out_of_range']} after load")
        levels = await check_readout(record, bench, sign, magnitude, duty, label)
        high = sum(level == magnitude + 1 for level in levels[:INTEGRATING_CYCLES])
        record.check(high == (duty if magnitude < 31 else 0), f"{label}: {high} cycles at c + 1 in 16")
    record.save()


@cocotb.test()
async def reset_mid_search(dut):
    """Reset in the fourth window: reset values at once, then a clean search."""
    record, bench = await start_bench(dut, "reset_mid_search")
    nominal = parameters.nominal()
    bench.part = readout.Part(nominal, 200.0)
    await bench.step(start=1)
    for _ in range(3 * WINDOW_CYCLES + 7):
        await bench.step()
    record.check(bench.value("cal") == 1, "search not running before the reset")

    await Timer(300, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    state = bench.outputs()
    record.check(all(value == 0 for value in state.values()), f"outputs {state} in reset")
    await Timer(PERIOD_NS - 301, "ns")
    bench.residuals = None
    for _ in range(2):
        state = await bench.step()
        record.check(all(value == 0 for value in state.values()), f"outputs {state} with reset held")
    dut.rst_n.value = 1
    state = await bench.step()
    record.check(all(value == 0 for value in state.values()), f"outputs {state} after reset without start")

    state = await bench.run_search(readout.Part(nominal, -150.0))
    compare_search(record, bench, state, readout.Part(nominal, -150.0), "search after reset")
    record.save()
