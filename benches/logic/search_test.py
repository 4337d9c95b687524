"""cocotb tests of trim_ctrl around the readout model."""

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import Timer
from cocotb.types import Logic

from model import parameters, readout, search

PERIOD_NS = 1000
LCLK_DELAY_NS = 25
STROBE_NS = 5
WINDOW_CYCLES = 18
INTEGRATING_CYCLES = 16
SEARCH_WINDOWS = 10
OUT_OF_RANGE_WINDOWS = 6
OUTPUTS = ("sel_p", "sel_n", "cal", "wrst", "hold", "done", "out_of_range", "code", "duty")
SWITCH_LINES = {"sel_p": 6, "sel_n": 6, "cal": 1, "wrst": 1}
DECISION_CYCLE = 17


def level_of(word):
    """Array level of a select word, or None for a thermometer that is not one."""
    try:
        return readout.level_of(word)
    except ValueError:
        return None


def moved_lines(before, after):
    """Each line that reaches a switch and differs between two readings, as 'name old to new'."""
    return [f"{name} {before[name]:0{width}b} to {after[name]:0{width}b}"
            for name, width in SWITCH_LINES.items() if after[name] != before[name]]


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


class UnknownOutput(RuntimeError):
    pass


class Bench:
    """trim_ctrl on its logic clock, with the comparator and integrator of a model part.

    Each cycle starts with clk rising (phase 1). The phase generator has latched hold there,
    so a held cycle is a decision cycle whose strobe comes before lclk. lclk rises 25 ns into
    the cycle, and the select lines that it sets are integrated in phase 2 of the same cycle.
    The comparator's output latch gives each decision from its strobe on and keeps it until the
    next strobe. It is unknown until its first strobe, so logic that reads it too early goes
    unknown.
    """

    def __init__(self, dut, record):
        self.dut = dut
        self.record = record
        self.part = None
        self.window = None
        self.windows = []
        self.cycles = 0

    @property
    def decisions(self):
        return [window["decision"] for window in self.windows if "decision" in window]

    def value(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.record.check(False, f"{name} reads {value} after {self.cycles} cycles")
            raise UnknownOutput(f"{name} reads {value} after {self.cycles} cycles")
        return int(value)

    def outputs(self):
        return {name: self.value(name) for name in OUTPUTS}

    async def reset(self):
        dut = self.dut
        for name in ("clk", "start", "load", "code_in", "duty_in"):
            getattr(dut, name).value = 0
        dut.decision.value = Logic("X")
        dut.rst_n.value = 0
        await Timer(PERIOD_NS, "ns")
        dut.rst_n.value = 1
        self.window = None

    def strobe(self):
        """Comparator decision on the window just integrated, latched on the decision input."""
        window = self.window
        if not self.record.check(window is not None, f"decision cycle outside a window after {self.cycles} cycles"):
            return
        self.record.check(len(window["residuals"]) == INTEGRATING_CYCLES,
                          f"window {window['index']} integrated {len(window['residuals'])} cycles, not 16")
        window["decision"] = window["part"].window_decision(window["residuals"])
        self.dut.decision.value = window["decision"]
        self.window = None

    async def step(self, start=0, load=0, code_in=0, duty_in=0):
        dut = self.dut
        dut.start.value = start
        dut.load.value = load
        dut.code_in.value = code_in
        dut.duty_in.value = duty_in
        held = self.value("hold")
        before = {name: self.value(name) for name in SWITCH_LINES}
        where = f"window {self.window['index']}" if self.window is not None else f"cycle {self.cycles + 1}"

        # comparator strobe in the skipped phase 1
        await Timer(STROBE_NS, "ns")
        if held:
            self.strobe()

        await Timer(LCLK_DELAY_NS - STROBE_NS, "ns")
        dut.clk.value = 1
        await Timer(1, "ns")
        state = self.outputs()
        after = (state["sel_p"], state["sel_n"])
        self.cycles += 1

        self.record.check(not state["hold"] or state["cal"], f"hold without cal after {self.cycles} cycles")
        if held:
            moved = moved_lines(before, state)
            self.record.check(not moved, f"{where}: {', '.join(moved)} "
                                         f"on the edge that starts a decision cycle")
        elif state["wrst"]:
            self.record.check(state["cal"] == 1, "wrst without cal")
            self.window = {"index": len(self.windows), "code": state["code"], "duty": state["duty"],
                           "levels": [], "residuals": [], "part": self.part}
            self.windows.append(self.window)
        elif state["cal"]:
            if self.record.check(self.window is not None, "integrating cycle outside a window"):
                self.window["residuals"].append(self.window["part"].cycle_residual_ff(*after))
                self.window["levels"].append(self.level(state))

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

    async def begin_search(self, part):
        """The edge with start high; a window still open keeps the part it integrates."""
        self.part = part
        self.windows = []
        return await self.step(start=1)

    async def finish_search(self, start=0):
        state = None
        for _ in range(SEARCH_WINDOWS * WINDOW_CYCLES + 4):
            state = await self.step(start=start)
            if state["done"]:
                break
        self.record.check(state["done"] == 1 and state["cal"] == 0, "search did not end with done")
        return state

    async def run_search(self, part):
        await self.begin_search(part)
        return await self.finish_search()

    async def search_until(self, part, window, cycle):
        """Start a search and stop before its edge at a window and cycle (cycle 0 is the reset cycle)."""
        await self.begin_search(part)
        for _ in range(window * WINDOW_CYCLES + cycle - 1):
            await self.step()
        position = f"window {window} cycle {cycle}"
        self.record.check(self.value("cal") == 1, f"search not running before {position}")
        self.record.check(self.value("hold") == (cycle == DECISION_CYCLE),
                          f"hold {self.value('hold')} before {position}")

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
    """Mismatch beyond code 31: duty 0, the flag, and the array never wraps; a load or start clears the flag."""
    record, bench = await start_bench(dut, "out_of_range")
    nominal = parameters.nominal()
    for mismatch, clear in ((300.0, "start"), (-300.0, "load"), (290.0, "start")):
        state = await bench.run_search(readout.Part(nominal, mismatch))
        label = f"{mismatch:+} fF"
        compare_search(record, bench, state, readout.Part(nominal, mismatch), label)
        record.check(state["code"] & 31 == 31, f"{label}: code {state['code'] & 31}, expected 31")
        record.check(state["duty"] == 0, f"{label}: duty {state['duty']}, expected 0")
        record.check(state["out_of_range"] == 1, f"{label}: out_of_range not set")
        levels = await check_readout(record, bench, int(mismatch < 0), 31, 0, label)
        record.check(all(level == 31 for level in levels), f"{label}: readout left code 31: {levels}")

        if clear == "load":
            await bench.step(load=1, code_in=3, duty_in=2)
            state = bench.outputs()
            record.check(state["out_of_range"] == 0 and state["done"] == 0,
                         f"{label}: out_of_range {state['out_of_range']} done {state['done']} after a load")
        else:
            inside = mismatch / 3
            state = await bench.run_search(readout.Part(nominal, inside))
            compare_search(record, bench, state, readout.Part(nominal, inside), f"{inside:+.1f} fF after {label}")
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
    bench.window = None
    for _ in range(2):
        state = await bench.step()
        record.check(all(value == 0 for value in state.values()), f"outputs {state} with reset held")
    dut.rst_n.value = 1
    state = await bench.step()
    record.check(all(value == 0 for value in state.values()), f"outputs {state} after reset without start")

    state = await bench.run_search(readout.Part(nominal, -150.0))
    compare_search(record, bench, state, readout.Part(nominal, -150.0), "search after reset")
    record.save()


# (window, cycle, sign, code, duty); cycle 17 is the decision cycle, so its load waits one edge
LOADS = ((1, 17, 0, 5, 3), (3, 7, 1, 12, 15), (0, 1, 0, 20, 9), (4, 16, 1, 7, 1), (9, 17, 1, 30, 6), (6, 17, 0, 0, 0))


@cocotb.test()
async def load_mid_search(dut):
    """load in a search, on ordinary edges and on the edge that starts a decision cycle."""
    record, bench = await start_bench(dut, "load_mid_search")
    part = readout.Part(parameters.nominal(), 100.0)
    for window, cycle, sign, magnitude, duty in LOADS:
        label = f"load {sign}/{magnitude}/{duty} at window {window} cycle {cycle}"
        code_in = sign << 5 | magnitude
        await bench.search_until(part, window, cycle)
        before = bench.outputs()
        state = await bench.step(load=1, code_in=code_in, duty_in=duty)
        if cycle == DECISION_CYCLE:
            record.check(state["cal"] == 1 and state["code"] == before["code"],
                         f"{label}: cal {state['cal']}, code {before['code']} to {state['code']} "
                         f"on the edge that starts a decision cycle")
            # code_in goes back to 0 here, so a load that reads it one edge late loads code 0
            state = await bench.step()
        record.check(state["cal"] == 0 and state["wrst"] == 0 and state["hold"] == 0,
                     f"{label}: cal {state['cal']} wrst {state['wrst']} hold {state['hold']} after the load")
        record.check(state["done"] == 0 and state["out_of_range"] == 0,
                     f"{label}: done {state['done']} out_of_range {state['out_of_range']} after the load")
        record.check(state["code"] == code_in and state["duty"] == duty,
                     f"{label}: code {state['code']} duty {state['duty']} after the load")
        await check_readout(record, bench, sign, magnitude, duty, label)
        record.check(bench.value("cal") == 0, f"{label}: the search came back after the load")
    record.save()


# (window, cycle) of the start; the first search is at +200 fF and the one it starts at -150 fF
STARTS = ((2, 9), (1, 17), (4, 16), (9, 17), (0, 5), (5, 17))


@cocotb.test()
async def start_mid_search(dut):
    """A rising start in a search begins a new one, on the next edge where it starts a decision cycle."""
    record, bench = await start_bench(dut, "start_mid_search")
    nominal = parameters.nominal()
    for window, cycle in STARTS:
        label = f"start at window {window} cycle {cycle}"
        await bench.search_until(readout.Part(nominal, 200.0), window, cycle)
        before = bench.outputs()
        state = await bench.begin_search(readout.Part(nominal, -150.0))
        if cycle == DECISION_CYCLE:
            record.check(state["cal"] == 1 and state["code"] == before["code"] and state["wrst"] == 0,
                         f"{label}: code {before['code']} to {state['code']}, wrst {state['wrst']} "
                         f"on the edge that starts a decision cycle")
            state = await bench.step()
        record.check(state["wrst"] == 1 and state["cal"] == 1 and state["hold"] == 0 and state["done"] == 0,
                     f"{label}: wrst {state['wrst']} cal {state['cal']} hold {state['hold']} done {state['done']} "
                     f"on the edge after the start")
        record.check(state["code"] == 0 and state["duty"] == 0 and state["sel_p"] == 0 and state["sel_n"] == 0,
                     f"{label}: code {state['code']} duty {state['duty']} sel_p {state['sel_p']:06b} "
                     f"sel_n {state['sel_n']:06b} on the edge after the start")
        state = await bench.finish_search()
        compare_search(record, bench, state, readout.Part(nominal, -150.0), label)

    # a start held high runs one search and no more
    label = "start held high"
    await bench.begin_search(readout.Part(nominal, 60.0))
    state = await bench.finish_search(start=1)
    compare_search(record, bench, state, readout.Part(nominal, 60.0), label)
    for _ in range(WINDOW_CYCLES):
        state = await bench.step(start=1)
        record.check(state["done"] == 1 and state["cal"] == 0,
                     f"{label}: done {state['done']} cal {state['cal']} after the search")
    record.save()
