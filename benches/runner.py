#!/usr/bin/env python3
"""Command benches on the whole circuit that need more than one ngspice run.

codes: fixed code pairs and duties, one run per pair. trim: the search on transistors for the
row's mismatch. drift: a trim at the corner's temperature, then the code and duty found held in
fixed-code mode at that temperature and at 85 C.

The calibration logic runs in Icarus through d_cosim, which cannot be started twice in one
ngspice session, so every pass is its own ngspice run. Each pass deck is the sign-off header and
netlist, the pass's parameters and stimulus, then a deck body from benches/.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import cost

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# pairs (c, sign, duties) across the range, both signs; c = 7 swaps 7 units for 8
PAIRS = [(3, 0, (4, 8, 12)), (15, 1, (4, 8, 12)), (27, 0, (4, 8, 12)), (7, 0, (1, 8))]
UNIT_FF = 9.3
SIGNAL_FF = 30

# pair timing in clock cycles: a setting reaches the array at the start of its first cycle and is
# averaged over the 16 cycles after that one; the last setting is code c with the 30 fF step
FIRST_CYCLE = 8
SETTING_CYCLES = 17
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


def change_us(index):
    """Time of the input change that puts setting index on the array, in phase 1 of the cycle before."""
    return FIRST_CYCLE + SETTING_CYCLES * index - 1 + 0.1


def pwl(values, delay_us=0):
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            t = change_us(index) + delay_us
            points.append(f"{t:g}u {values[index - 1]} {t + 0.01:g}u {values[index]}")
    return "pwl(" + " ".join(points) + ")"


def stimulus(code, sign, duties):
    """Code, duty and signal sources of one pair, and its stop time in us."""
    return setting_stimulus(pair_settings(code, duties), sign)


def setting_stimulus(settings, sign):
    """Sources that put each (magnitude, duty, signal) setting on the array in turn, and the stop in us."""
    level = lambda bit: "{vdd}" if bit else "0"
    lines = []
    for bit in range(5):
        lines.append(f"Vcode{bit} code_in{bit} 0 " + pwl([level(m >> bit & 1) for m, _, _ in settings]))
    lines.append(f"Vcode5 code_in5 0 {level(sign)}")
    for bit in range(4):
        lines.append(f"Vduty{bit} duty_in{bit} 0 " + pwl([level(d >> bit & 1) for _, d, _ in settings]))
    # A code reaches the array one clock after its input changes, through the logic's register,
    # while the signal acts at once, so the signal moves one cycle later than the code.
    lines.append("Vsignal signal_ff 0 " + pwl([signal for _, _, signal in settings], delay_us=1))
    last = len(settings) - 1
    stop_us = FIRST_CYCLE + SETTING_CYCLES * last + 1 + STEP_CYCLES
    return lines, stop_us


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


def start_pass(name, deck_text):
    work = Path(os.environ["SIGNOFF_DIR"])
    (work / ".spiceinit").write_text(spiceinit())
    deck = work / f"{name}.sp"
    deck.write_text(deck_text)
    log = open(work / f"{name}.log", "w")
    return name, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish_pass(started):
    """Log text and return code of a started pass."""
    name, log, process = started
    returncode = process.wait()
    log.close()
    return Path(log.name).read_text(errors="replace"), returncode


def run_all(decks, parallel=PARALLEL):
    """Runs (name, deck) pairs at most parallel at a time; (log, return code) of each, in order."""
    results, running = {}, []
    try:
        for name, text in decks:
            if len(running) == parallel:
                started = running.pop(0)
                results[started[0]] = finish_pass(started)
            running.append(start_pass(name, text))
        while running:
            started = running.pop(0)
            results[started[0]] = finish_pass(started)
    finally:
        for _, log, process in running:
            process.kill()
            process.wait()
            log.close()
    return [results[name] for name, _ in decks]


def run_passes(decks, parallel=PARALLEL):
    """Logs of the passes in order; any pass that fails fails the bench."""
    logs = []
    for (name, _), (text, returncode) in zip(decks, run_all(decks, parallel)):
        if returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {returncode}, see {name}.log")
        logs.append(text)
    return logs


# A transient that stops with a timestep too small is run once more with a little more backward
# Euler in the trapezoidal rule, and a pass that stops again a last time with Gear. Such stops come
# and go with small numerical changes (see the design notes), and every try is a whole run.
RETRY_COMMANDS = ("option xmu=0.3",)
LAST_COMMANDS = ("option method=gear",)
STOPPED = re.compile(r"^transient stopped at (\S+)\s*$", re.M)


def last_try(deck):
    """The third try of a pass, made from its second: Gear in place of the damped rule."""
    name, text = deck
    second = ".control\n" + "\n".join(RETRY_COMMANDS) + "\n"
    if second not in text:
        raise BenchError(f"{name}: no second-try commands to replace")
    last = ".control\n" + "\n".join(LAST_COMMANDS) + "\n"
    return name.removesuffix("_again") + "_last", text.replace(second, last, 1)


def stopped_at_us(name, text, returncode):
    """Stop time in us of a pass that stopped with a timestep too small; any other failure fails."""
    found = STOPPED.search(text)
    if not found:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {name}.log")
    return float(found.group(1)) * 1e6


def run_with_retry(decks, retry_decks, parallel=PARALLEL, run=None):
    """Logs of the passes in order, and the stop times in us of each pass that was run again.

    A pass that stopped is run once more from retry_decks (same order), and one that stops again a
    third time with Gear; its log is the logs of its tries in order. stops holds the first stop of
    each pass run again under its name, and the second under NAME_again. Any other failure, or a
    third stop, fails the bench.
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

    second = run([retry_decks[index] for index in again], parallel)
    last = []
    for index, (text, returncode) in zip(again, second):
        retry_name = retry_decks[index][0]
        logs[index] = logs[index] + "\n" + text
        if returncode != 0:
            stops[retry_name] = stopped_at_us(retry_name, text, returncode)
            last.append(index)
    if not last:
        return logs, stops

    third_decks = [last_try(retry_decks[index]) for index in last]
    for index, (name, _), (text, returncode) in zip(last, third_decks, run(third_decks, parallel)):
        if returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {returncode}, see {name}.log")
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
    """A pass and its second try, as (name, deck) pairs."""
    return ((name, pass_deck(body, params, variables, lines, header, netlist)),
            (f"{name}_again", pass_deck(body, params, variables, lines, header, netlist, commands=RETRY_COMMANDS)))


def print_stops(stops):
    seconds = {name for name in stops if name.endswith("_again")}
    print(f"passes_run_again = {len(stops) - len(seconds)}")
    print(f"passes_run_with_gear = {len(seconds)}")
    for name, stopped in stops.items():
        if name in seconds:
            print(f"{name.removesuffix('_again')}_second_stop_us = {stopped:.6g}")
        else:
            print(f"{name}_first_stop_us = {stopped:.6g}")


def codes():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    decks, retries = [], []
    for index, (code, sign, duties) in enumerate(PAIRS):
        # the mismatch that the pair's codes trim, so the output stays near zero
        mismatch = (1 - 2 * sign) * (code + 0.5) * UNIT_FF
        lines, stop_us = stimulus(code, sign, duties)
        params = {"mismatch_ff": f"{mismatch:.4f}"}
        variables = {"stop": f"{stop_us}e-6", "first_cycle": FIRST_CYCLE, "setting_cycles": SETTING_CYCLES,
                     "settings": len(duties) + 2, "step_cycles": STEP_CYCLES, "signal_ff": SIGNAL_FF}
        first, again = with_retry(f"pair{index}", ROOT / "benches" / "codes_pair.sp", params, variables, lines,
                                  header, netlist)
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


def trim_pass(params, header, netlist):
    """Log of one whole trim, run again where it stopped, and the stops."""
    first, again = with_retry("trim", ROOT / "benches" / "trim.sp", params, {}, [], header, netlist)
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


def held_with_retry(name, sign, magnitude, duty, params, header, netlist):
    """A pass that holds a sign, code and duty in fixed-code mode, then steps the signal, and its second try."""
    lines, stop_us = setting_stimulus([(magnitude, duty, 0), (magnitude, duty, SIGNAL_FF)], sign)
    variables = {"stop": f"{stop_us}e-6", "first_cycle": FIRST_CYCLE, "setting_cycles": SETTING_CYCLES,
                 "settings": 1, "step_cycles": STEP_CYCLES, "signal_ff": SIGNAL_FF}
    return with_retry(name, ROOT / "benches" / "codes_pair.sp", params, variables, lines, header, netlist)


def drift():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    params = {"mismatch_ff": DRIFT_MISMATCH_FF}

    # trim at the corner's own temperature
    trim_log, stops = trim_pass(params, header, netlist)
    trim_figures = parse_figures(trim_log)
    sign, magnitude, duty, trim_residual = require(
        trim_figures, ["code_sign", "code_magnitude", "duty", "residual_signed_ff"], "trim")
    sign, magnitude, duty = int(round(sign)), int(round(magnitude)), int(round(duty))
    blocks = cost.parse(trim_log)

    # the code and duty found, held at the trim temperature and hot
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

    print(f"code_sign = {sign}")
    print(f"code_magnitude = {magnitude}")
    print(f"duty = {duty}")
    print(f"trim_residual_ff = {trim_residual:.5g}")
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
