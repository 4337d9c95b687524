#!/usr/bin/env python3
"""Command benches on the whole circuit that need more than one ngspice run.

codes: fixed code pairs and duties, one run per pair. trim: the search on transistors for the
row's mismatch. drift: the code and duty placed from two held codes at the corner's temperature,
then held in fixed-code mode at that temperature and at 85 C.

The calibration logic runs in Icarus through d_cosim, which cannot be started twice in one
ngspice session, so every pass is its own ngspice run. Each pass deck is the sign-off header and
netlist, the pass's parameters and stimulus, then a deck body from benches/.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import cost

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# pairs (c, sign, duties) across the range, both signs; c = 7 swaps 7 units for 8
PAIRS = [(3, 0, (4, 8, 12)), (15, 1, (4, 8, 12)), (27, 0, (4, 8, 12)), (7, 0, (1, 8))]
UNIT_FF = 9.3
SIGNAL_FF = 30

# Pair timing in clock cycles. A setting reaches the array at the start of its first cycle and is
# averaged over the cycles after that one: 16 where the duty dithers the code, 4 where it does not,
# because an undithered code puts the same charge in every cycle. The last setting is code c with
# the 30 fF step, read over its own 4 cycles.
FIRST_CYCLE = 8
DITHERED_CYCLES = 16
PLAIN_CYCLES = 4
STEP_CYCLES = 4
PARALLEL = 3


class BenchError(RuntimeError):
    pass


def parse_figures(text):
    """Every 'name = number' line of an ngspice log; a line with a non-number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError as error:
            raise BenchError(f"figure {name} is not a number: {field}") from error
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {field}")
        figures[name] = value
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def pair_settings(code, duties):
    """(magnitude, duty, signal) of each setting in order, the step setting last."""
    if not 0 <= code < 31:
        raise BenchError(f"code {code} has no code above it")
    if any(not 0 < duty < 16 for duty in duties):
        raise BenchError(f"duties {duties} are not all within 1 to 15")
    return [(code, 0, 0)] + [(code, duty, 0) for duty in duties] + [(code + 1, 0, 0), (code, 0, SIGNAL_FF)]


def average_cycles(settings):
    """Cycles averaged for each setting but the last, which carries the step."""
    return [DITHERED_CYCLES if duty else PLAIN_CYCLES for _, duty, _ in settings[:-1]]


def start_cycles(settings):
    """Cycle in which each setting reaches the array."""
    starts = [FIRST_CYCLE]
    for count in average_cycles(settings):
        starts.append(starts[-1] + 1 + count)
    return starts


def change_us(start_cycle):
    """Time of the input change that puts a setting on the array, in phase 1 of the cycle before."""
    return start_cycle - 1 + 0.1


def pwl(values, starts, delay_us=0):
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            t = change_us(starts[index]) + delay_us
            points.append(f"{t:g}u {values[index - 1]} {t + 0.01:g}u {values[index]}")
    return "pwl(" + " ".join(points) + ")"


def setting_stimulus(settings, sign):
    """Sources that put each (magnitude, duty, signal) setting on the array in turn, and the stop in us."""
    level = lambda bit: "{vdd}" if bit else "0"
    starts = start_cycles(settings)
    lines = []
    for bit in range(5):
        lines.append(f"Vcode{bit} code_in{bit} 0 " + pwl([level(m >> bit & 1) for m, _, _ in settings], starts))
    lines.append(f"Vcode5 code_in5 0 {level(sign)}")
    for bit in range(4):
        lines.append(f"Vduty{bit} duty_in{bit} 0 " + pwl([level(d >> bit & 1) for _, d, _ in settings], starts))
    # A code reaches the array one clock after its input changes, through the logic's register,
    # while the signal acts at once, so the signal moves one cycle later than the code.
    lines.append("Vsignal signal_ff 0 " + pwl([signal for _, _, signal in settings], starts, delay_us=1))
    stop_us = starts[-1] + 1 + STEP_CYCLES
    return lines, stop_us


def setting_variables(settings, stop_us):
    """Control variables of benches/codes_pair.sp for the settings."""
    counts = " ".join(str(count) for count in average_cycles(settings))
    return {"stop": f"{stop_us}e-6", "first_cycle": FIRST_CYCLE, "average_cycles": f"( {counts} )",
            "step_cycles": STEP_CYCLES, "signal_ff": SIGNAL_FF}


def pass_deck(body_path, params, variables, lines, header, netlist, root=ROOT, commands=()):
    body = Path(body_path).read_text().replace("$ROOT", str(root)).splitlines()
    title = body[0]
    deck = [title, f".include {header}", f".include {netlist}"]
    deck += [f".param {name} = {value}" for name, value in params.items()]
    deck += lines
    deck += [".control", *commands] + [f"set {name} = {value}" for name, value in variables.items()] + [".endc"]
    deck += body[1:]
    return "\n".join(deck) + "\n"


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


# ngspice lowercases the path in a d_cosim sim_args, so the decks name the compiled logic by a bare
# file name, and each pass finds a copy of it in its own run folder.
LOGIC = ROOT / "build" / "rtl" / "trim_ctrl.vvp"
LOGIC_NAME = "trim_ctrl.vvp"
NOT_LOADED = "Unable to open input file"
POLL_S = 0.5


def place_logic(work):
    """Copies the compiled logic into the run folder, unless an equal copy is there already."""
    logic = LOGIC
    if not logic.is_file():
        raise BenchError(f"no compiled logic at {logic}; make build compiles it")
    target = work / LOGIC_NAME
    data = logic.read_bytes()
    if target.is_file() and target.read_bytes() == data:
        return
    # passes run side by side in one folder, so the copy appears whole or not at all
    partial = work / (LOGIC_NAME + ".partial")
    partial.write_bytes(data)
    os.replace(partial, target)


def start_pass(name, deck_text):
    work = Path(os.environ["SIGNOFF_DIR"])
    if f'"{LOGIC_NAME}"' in deck_text:
        place_logic(work)
    (work / ".spiceinit").write_text(spiceinit())
    deck = work / f"{name}.sp"
    deck.write_text(deck_text)
    log = open(work / f"{name}.log", "w")
    # includes inside an include name the project by the variable ROOT, as in decks that signoff runs
    environment = dict(os.environ, ROOT=str(ROOT))
    return name, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                       env=environment)


def logic_failed(log_path):
    """True once Icarus has said in the log that it could not load the logic."""
    with open(log_path, errors="replace") as log:
        return NOT_LOADED in log.read(1 << 18)


def poll_pass(started):
    """(log text, return code) of a finished pass, or None while it runs.

    A pass whose logic did not load is stopped at once, because ngspice may otherwise simulate on
    without it or wait for ever on the dead co-simulation.
    """
    name, log, process = started
    returncode = process.poll()
    if returncode is None:
        if not logic_failed(log.name):
            return None
        process.kill()
        returncode = process.wait()
    log.close()
    return Path(log.name).read_text(errors="replace"), returncode


def run_all(decks, parallel=PARALLEL):
    """Runs (name, deck) pairs at most parallel at a time; (log, return code) of each, in order."""
    results, running, waiting = {}, [], list(decks)
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                name, text = waiting.pop(0)
                running.append(start_pass(name, text))
            for started in list(running):
                finished = poll_pass(started)
                if finished is not None:
                    results[started[0]] = finished
                    running.remove(started)
            if running:
                time.sleep(POLL_S)
    finally:
        for _, log, process in running:
            process.kill()
            process.wait()
            log.close()
    return [results[name] for name, _ in decks]


def pass_failure(name, text, returncode):
    """The error of a failed pass, naming a logic that did not load."""
    if NOT_LOADED in text:
        return BenchError(f"{name}: the logic did not load, see {name}.log")
    return BenchError(f"{name}: ngspice exited with {returncode}, see {name}.log")


def run_passes(decks, parallel=PARALLEL):
    """Logs of the passes in order; any pass that fails fails the bench."""
    logs = []
    for (name, _), (text, returncode) in zip(decks, run_all(decks, parallel)):
        if returncode != 0 or NOT_LOADED in text:
            raise pass_failure(name, text, returncode)
        logs.append(text)
    return logs


# A transient that stops with a timestep too small is run once more with Gear in place of the
# damped trapezoidal rule. Such stops come and go with small numerical changes (see the design
# notes), every try is a whole run, and Gear has taken every stopped pass through so far.
RETRY_COMMANDS = ("option method=gear",)
# A deck that integrates with Gear already gets a tighter charge tolerance on its second try: the
# model's readout block run at slow_cold stopped at 27.5046 us on Gear twice, and ran through so.
GEAR_RETRY_COMMANDS = ("option chgtol=5e-15",)
GEAR_DECK = re.compile(r"^\.options?\b.*\bmethod\s*=\s*gear\b", re.I | re.M)
STOPPED = re.compile(r"^transient stopped at (\S+)\s*$", re.M)


def stopped_at_us(name, text, returncode):
    """Stop time in us of a pass that stopped with a timestep too small; any other failure fails."""
    found = STOPPED.search(text)
    if not found or NOT_LOADED in text:
        raise pass_failure(name, text, returncode)
    return float(found.group(1)) * 1e6


def run_with_retry(decks, retry_decks, parallel=PARALLEL, run=None):
    """Logs of the passes in order, and the stop time in us of each pass that was run again.

    A pass that stopped is run once more from retry_decks (same order); its log is the logs of both
    tries in order. Any other failure, or a second stop, fails the bench.
    """
    run = run or run_all
    results = run(decks, parallel)
    stops, again = {}, []
    for index, ((name, _), (text, returncode)) in enumerate(zip(decks, results)):
        if returncode != 0:
            stops[name] = stopped_at_us(name, text, returncode)
            again.append(index)
    logs = [text for text, _ in results]
    if not again:
        return logs, stops

    for index, (text, returncode) in zip(again, run([retry_decks[index] for index in again], parallel)):
        name = retry_decks[index][0]
        if returncode != 0:
            raise pass_failure(name, text, returncode)
        logs[index] = logs[index] + "\n" + text
    return logs, stops


def duty_errors(averages, duties, scale_mv_per_ff):
    """Distance of each duty's average from the line between codes c and c + 1, in fF.

    averages holds duty 0, then one per duty, then code c + 1 at duty 0.
    """
    if len(averages) != len(duties) + 2:
        raise BenchError(f"{len(duties)} duties need {len(duties) + 2} averages, not {len(averages)}")
    if not scale_mv_per_ff > 0:
        raise BenchError(f"scale factor {scale_mv_per_ff} is not positive")
    start, end = averages[0], averages[-1]
    errors = []
    for average, duty in zip(averages[1:-1], duties):
        expected = start + (end - start) * duty / 16
        errors.append(abs(average - expected) * 1000 / scale_mv_per_ff)
    return errors


def with_retry(name, body, params, variables, lines, header, netlist):
    """A pass and its second try, with Gear or, where the deck has Gear, a tighter charge
    tolerance, as (name, deck) pairs."""
    first = pass_deck(body, params, variables, lines, header, netlist)
    commands = GEAR_RETRY_COMMANDS if GEAR_DECK.search(first) else RETRY_COMMANDS
    return ((name, first),
            (f"{name}_again", pass_deck(body, params, variables, lines, header, netlist, commands=commands)))


def print_stops(stops):
    print(f"passes_run_again = {len(stops)}")
    for name, stopped in stops.items():
        print(f"{name}_stop_us = {stopped:.6g}")


def codes():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    decks, retries = [], []
    for index, (code, sign, duties) in enumerate(PAIRS):
        # the mismatch that the pair's codes trim, so the output stays near zero
        mismatch = (1 - 2 * sign) * (code + 0.5) * UNIT_FF
        params = {"mismatch_ff": f"{mismatch:.4f}"}
        first, again = settings_with_retry(f"pair{index}", pair_settings(code, duties), sign, params, header,
                                           netlist)
        decks.append(first)
        retries.append(again)
    logs, stops = run_with_retry(decks, retries)

    worst = 0.0
    blocks = []
    for index, ((code, sign, duties), text) in enumerate(zip(PAIRS, logs)):
        names = [f"average{k}_v" for k in range(len(duties) + 2)] + ["scale_factor_mv_per_ff", "unit_kit_ff"]
        *averages, scale, unit = require(parse_figures(text), names, f"pair{index}")
        blocks += cost.parse(text)
        errors = duty_errors(averages, duties, scale)
        for duty, error in zip(duties, errors):
            print(f"pair{index}_duty{duty}_error_ff = {error:.5g}")
        print(f"pair{index}_step_ff = {abs(averages[-1] - averages[0]) * 1000 / scale:.5g}")
        print(f"pair{index}_scale_factor_mv_per_ff = {scale:.5g}")
        print(f"unit_kit_ff = {unit:.5g}")
        worst = max(worst, *errors)
    print(f"duty_error_ff = {worst:.5g}")
    print_stops(stops)
    print(cost.report(cost.totals(blocks)))


# The search of benches/trim.sp starts in cycle 6 and takes ten windows of 18 cycles, each ending
# in a decision cycle whose strobe rises 3 to 6 ns after the clock edge and falls with clk.
SEARCH_START_CYCLE = 6
WINDOW_CYCLES = 18
WINDOWS = 10
# spans in ns after the rising and the falling clock edge of a decision cycle, and the spacing of
# the breakpoints in ps
STROBE_SPANS_NS = ((2.5, 8.5), (500.0, 503.5))
GUIDE_SPACING_PS = 100


def decision_cycles():
    return [SEARCH_START_CYCLE + WINDOW_CYCLES * (window + 1) - 1 for window in range(WINDOWS)]


def strobe_guide(cycles, spans=STROBE_SPANS_NS, spacing_ps=GUIDE_SPACING_PS):
    """A source with a breakpoint every spacing_ps through each strobe edge of the cycles given.

    Its corners hold the integrator's step to a few tens of ps while the StrongARM regenerates and
    while it is cleared, so that the latch is resolved over many time points. Over one long step
    the solver can settle either of the latch's states (design notes, strobes).
    """
    times = []
    for cycle in cycles:
        for start, stop in spans:
            count = int(round((stop - start) * 1000 / spacing_ps))
            times += [cycle * 1000 + start + index * spacing_ps / 1000 for index in range(count + 1)]
    points = [f"{time:.4f}n 0" for time in times]
    lines = ["Vguide guide 0 pwl(" + " ".join(points[:8])]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(8, len(points), 8)]
    lines[-1] += ")"
    return lines + ["Rguide guide 0 1meg"]


def trim_pass(params, header, netlist):
    """Log of one whole trim, run again where it stopped, and the stops."""
    guide = strobe_guide(decision_cycles())
    first, again = with_retry("trim", ROOT / "benches" / "trim.sp", params, {}, guide, header, netlist)
    (text,), stops = run_with_retry([first], [again], parallel=1)
    return text, stops


def trim():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    text, stops = trim_pass({"mismatch_ff": os.environ["SIGNOFF_MISMATCH_FF"]}, header, netlist)
    for name, value in parse_figures(text).items():
        print(f"{name} = {value:.6g}")
    print_stops(stops)
    print(cost.report(cost.totals(cost.parse(text))))


DRIFT_MISMATCH_FF = 200
HOT_C = 85
TEMP = re.compile(r"^\.temp\s+\S+\s*$", re.M | re.I)


def header_at(header_text, celsius):
    """The sign-off header with its one .temp line set to celsius."""
    if len(TEMP.findall(header_text)) != 1:
        raise BenchError("the header has no single .temp line")
    return TEMP.sub(f".temp {celsius:g}", header_text)


def held_residual_ff(average_v, scale_mv_per_ff):
    """Signed residual of a held code in fF, from its 16-cycle output average."""
    if not scale_mv_per_ff > 0:
        raise BenchError(f"scale factor {scale_mv_per_ff} is not positive")
    return average_v * 1000 / scale_mv_per_ff


PAIR_DECK = ROOT / "benches" / "codes_pair.sp"


def settings_with_retry(name, settings, sign, params, header, netlist, body=PAIR_DECK):
    """A pass of benches/codes_pair.sp, or a deck on its measurement, that puts the settings on the
    array in turn, and its second try."""
    lines, stop_us = setting_stimulus(settings, sign)
    variables = setting_variables(settings, stop_us)
    return with_retry(name, body, params, variables, lines, header, netlist)


def held_with_retry(name, sign, magnitude, duty, params, header, netlist, body=PAIR_DECK):
    """A pass that holds a sign, code and duty in fixed-code mode, then steps the signal, and its second try."""
    settings = [(magnitude, duty, 0), (magnitude, duty, SIGNAL_FF)]
    return settings_with_retry(name, settings, sign, params, header, netlist, body)


def bracket(mismatch_ff, unit_ff=UNIT_FF):
    """Sign and two codes, two apart, on either side of the code that trims mismatch_ff with nominal units."""
    middle = abs(mismatch_ff) / unit_ff
    low = int(math.floor(middle)) - 1 if middle >= 1 else 0
    if low + 2 > 31:
        raise BenchError(f"{mismatch_ff} fF lies beyond the array")
    return (0 if mismatch_ff > 0 else 1), low, low + 2


def interpolated_code(low, high, average_low, average_high):
    """Code and duty where the readout crosses zero on the line through two held codes."""
    if not average_low > 0 > average_high:
        raise BenchError(f"held codes {low} and {high} read {average_low:.4g} and {average_high:.4g} V, "
                         "which do not bracket zero")
    position = low + (high - low) * average_low / (average_low - average_high)
    code = int(math.floor(position))
    duty = int(round((position - code) * 16))
    if duty == 16:
        code, duty = code + 1, 0
    return code, duty


def drift():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    params = {"mismatch_ff": DRIFT_MISMATCH_FF}

    # A part trimmed in production: two held codes read at the trim temperature place the code and
    # duty on the line between them, and these are loaded. The search itself is the trim bench's.
    sign, low, high = bracket(DRIFT_MISMATCH_FF)
    first, again = settings_with_retry("bracket", [(high, 0, 0), (low, 0, 0), (high, 0, SIGNAL_FF)], sign, params,
                                       header, netlist)
    (bracket_log,), stops = run_with_retry([first], [again], parallel=1)
    average_high, average_low = require(parse_figures(bracket_log), ["average0_v", "average1_v"], "bracket")
    magnitude, duty = interpolated_code(low, high, average_low, average_high)
    blocks = cost.parse(bracket_log)

    # the code and duty placed, held at the trim temperature and hot
    hot_header = work / "header_hot.spice"
    hot_header.write_text(header_at(Path(header).read_text(), HOT_C))
    held = held_with_retry("held", sign, magnitude, duty, params, header, netlist)
    held_hot = held_with_retry("held_hot", sign, magnitude, duty, params, str(hot_header), netlist)
    held_logs, held_stops = run_with_retry([held[0], held_hot[0]], [held[1], held_hot[1]])
    stops.update(held_stops)
    residuals = []
    for name, text in zip(("held", "held_hot"), held_logs):
        average, scale = require(parse_figures(text), ["average0_v", "scale_factor_mv_per_ff"], name)
        residuals.append(held_residual_ff(average, scale))
        print(f"{name}_scale_factor_mv_per_ff = {scale:.5g}")
        blocks += cost.parse(text)

    print(f"bracket_low_average_v = {average_low:.5g}")
    print(f"bracket_high_average_v = {average_high:.5g}")
    print(f"code_sign = {sign}")
    print(f"code_magnitude = {magnitude}")
    print(f"duty = {duty}")
    print(f"held_residual_ff = {residuals[0]:.5g}")
    print(f"hot_residual_ff = {residuals[1]:.5g}")
    print(f"offset_shift_ff = {abs(residuals[1] - residuals[0]):.5g}")
    print_stops(stops)
    print(cost.report(cost.totals(blocks)))


BENCHES = {"codes": codes, "drift": drift, "trim": trim}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: runner.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, cost.CostError, KeyError, OSError) as error:
        print(f"{argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
