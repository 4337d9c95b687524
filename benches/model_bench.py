#!/usr/bin/env python3
"""Command bench model: block runs give the model its parameters at the corner, then the model's
trims at +200 and -150 fF are held on the whole circuit and the two residuals compared."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import cost
import runner
from runner import BenchError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import parameters as model_parameters  # noqa: E402
from model import readout, search  # noqa: E402

MISMATCHES_FF = (200, -150)
CODE8_SIGNAL_FF = 75
CODE7_SIGNAL_FF = 65
PARAMETER_FILE = "model_parameters.toml"
CODES = 32
PARALLEL = 2

# Design values that no block run here reads: the feedback ratio of the 200 and 50 fF capacitors,
# which track over the cap corners, the integrating phase of the leakage and the noise terms.
FEEDBACK_RATIO = 5.0
LEAKAGE_TIME_NS = 500.0
OTA_NOISE_FACTOR = 1.5
FLICKER_NOISE_FF = 0.02

# Spreads of a part for the histogram, from the plan's targets and the kit's cap_cmim matching
# (1% over the square root of the area in um2, unit 2.39 um square).
UNIT_AREA_UM2 = 2.39 ** 2
SU_INJECTION_SIGMA_FF = 0.3
SO_INJECTION_SIGMA_FF = 0.03
LEAKAGE_SIGMA_PA = 20.0
OTA_OFFSET_SIGMA_MV = 1.5
COMPARATOR_OFFSET_SIGMA_MV = 3.0


def label(mismatch_ff):
    """Figure suffix of a mismatch: 200, m150."""
    value = f"{abs(mismatch_ff):g}".replace(".", "p")
    return value if mismatch_ff >= 0 else f"m{value}"


def group_steps(ceq_ff):
    """Least-squares group values (1, 2, 4, 8, 8, 8 units) of the 32 codes' equivalent capacitance,
    and the largest distance of a code from the fit."""
    ceq = np.asarray(ceq_ff, dtype=float)
    if ceq.shape != (CODES,):
        raise BenchError(f"{ceq.size} codes read, not {CODES}")
    design = np.array([[readout.select_word(code) >> bit & 1 for bit in range(6)] for code in range(CODES)], float)
    steps, *_ = np.linalg.lstsq(design, ceq, rcond=None)
    misfit = float(np.max(np.abs(design @ steps - ceq)))
    return [float(step) for step in steps], misfit


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def spice_number(text):
    """A SPICE value in farads or volts: 9.58e-15, 12f, 0.5p."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    suffix = match.group(2)
    if suffix and suffix[0] not in SUFFIX:
        raise BenchError(f"unknown scale in {text}")
    try:
        return float(match.group(1)) * (SUFFIX[suffix[0]] if suffix else 1.0)
    except ValueError as error:
        raise BenchError(f"not a SPICE number: {text}") from error


INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)


def expanded(path, depth=0):
    """A netlist's text with its .include files in place."""
    if depth > 4:
        raise BenchError(f"{path}: includes nested too deep")
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            lines.append(expanded(path.parent / match.group(1), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def array_parasitics(netlist_text):
    """Capacitance to vss of each bottom-plate net, and of sense_p less sense_n, in the array's subcircuit.

    A schematic array has none; an array without its subcircuit fails.
    """
    found = re.search(r"^\.subckt\s+cal_array\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not found:
        raise BenchError("the netlist has no cal_array subcircuit")
    to_ground = {}
    for line in found.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        ends = {fields[1].lower(), fields[2].lower()}
        if "vss" not in ends or len(ends) != 2:
            continue
        (net,) = ends - {"vss"}
        to_ground[net] = to_ground.get(net, 0.0) + spice_number(fields[3]) * 1e15
    bottom_p = [to_ground.get(f"bp_p{group}", 0.0) for group in range(6)]
    bottom_n = [to_ground.get(f"bp_n{group}", 0.0) for group in range(6)]
    return bottom_p, bottom_n, to_ground.get("sense_p", 0.0) - to_ground.get("sense_n", 0.0)


def agreement_error(pairs):
    """Largest distance between model and transistor residuals, over (model, transistor) pairs."""
    if not pairs:
        raise BenchError("no residuals to compare")
    return max(abs(model - transistor) for model, transistor in pairs)


def parameters_from_runs(steps_figures, readout_figures, comparator_figures, parasitics, vref_v, temperature_c):
    """Model parameters from the three block runs' figures and the array's extracted parasitics."""
    ceq_p = runner.require(steps_figures, [f"ceq_p{code}_ff" for code in range(CODES)], "steps")
    ceq_n = runner.require(steps_figures, [f"ceq_n{code}_ff" for code in range(CODES)], "steps")
    steps_p, misfit_p = group_steps(ceq_p)
    steps_n, misfit_n = group_steps(ceq_n)
    bottom_p, bottom_n, sense_asymmetry = parasitics

    names = ["ota_offset_mv", "readout_charge_mv", "scale_factor_mv_per_ff", "ota_gain", "movement_readout_mv",
             "movement_window_mv", "window_output_mv", "held_drift_mv_per_us", "code8_output_mv",
             "movement_code8_mv", "code7_output_mv"]
    vos, charge_mv, scale, gain, move_readout, move_window, window_mv, drift, code8_mv, move_code8, code7_mv = \
        runner.require(readout_figures, names, "readout")
    (comparator_offset,) = runner.require(comparator_figures, ["comparator_offset_mv"], "comparator")
    if not scale > 0:
        raise BenchError(f"scale factor {scale} is not positive")
    if not gain > 100:
        raise BenchError(f"OTA gain {gain} is not a plausible reading")

    # The summing nodes' common mode rises by vref over their capacitance for every fF of array
    # that joins the mass on each side, so code 8 against code 0 gives both.
    movement_per_ff = 2 * (move_code8 - move_readout) / steps_n[3]
    if not movement_per_ff > 0:
        raise BenchError(f"the common mode moved by {move_code8 - move_readout} mV from code 0 to code 8")
    unit_ff = (sum(steps_p[:3]) + sum(steps_n[:3])) / 14
    values = {
        "vref_v": vref_v,
        "temperature_c": temperature_c,
        "scale_mv_per_ff": scale,
        "feedback_ratio": FEEDBACK_RATIO,
        "summing_node_ff": vref_v * 1000 / movement_per_ff,
        "ota_gain": gain,
        "steps_p_ff": steps_p,
        "steps_n_ff": steps_n,
        "bottom_p_ff": bottom_p,
        "bottom_n_ff": bottom_n,
        "sense_asymmetry_ff": sense_asymmetry,
        "unit_sigma_ff": 0.01 / math.sqrt(UNIT_AREA_UM2) * unit_ff,
        "su_injection_ff": 0.0,
        "su_injection_sigma_ff": SU_INJECTION_SIGMA_FF,
        "so_injection_ff": 0.0,
        "so_injection_sigma_ff": SO_INJECTION_SIGMA_FF,
        "leakage_pa": 0.0,
        "leakage_sigma_pa": LEAKAGE_SIGMA_PA,
        "leakage_time_ns": LEAKAGE_TIME_NS,
        "movement_readout_mv": move_readout,
        "movement_window_mv": move_window,
        "movement_per_ff_mv": movement_per_ff,
        "ota_offset_mv": vos,
        "ota_offset_sigma_mv": OTA_OFFSET_SIGMA_MV,
        "comparator_offset_mv": comparator_offset,
        "comparator_offset_sigma_mv": COMPARATOR_OFFSET_SIGMA_MV,
        "ota_noise_factor": OTA_NOISE_FACTOR,
        "flicker_noise_ff": FLICKER_NOISE_FF,
    }
    values = model_parameters.from_mapping(values, "block runs")

    # The held output drifts only by leakage in the decision cycle. What the readout at code 0
    # carries beyond leakage and the summing nodes' move is S_u's injection; what the window
    # carries beyond that is S_o's charge on fb.
    values = values.replace(leakage_pa=values.window_feedback_ff * drift)
    code0 = readout.Part(values, 0).cycle_residual_ff(0, 0, mode="readout")
    values = values.replace(su_injection_ff=charge_mv / scale - code0)
    part = readout.Part(values, 0)
    cycles = readout.WINDOW_CYCLES
    per_cycle_mv = part.window_output_mv([1.0] * cycles) - part.window_output_mv([0.0] * cycles)
    so_injection = (window_mv - part.window_output_mv([part.cycle_residual_ff(0, 0)] * cycles)) / per_cycle_mv
    values = values.replace(so_injection_ff=so_injection)

    # Codes 8 and 7 read in the circuit against the held-node steps. The group steps take what the
    # two codes read, code 8 for each group of 8 and a third of code 7 for each small group, on
    # both sides alike since only side n is read.
    def error(code, output_mv, signal_ff, values):
        part = readout.Part(values, 0)
        return (output_mv - vos) / scale - part.cycle_residual_ff(0, readout.select_word(code), mode="readout") \
            - signal_ff

    code8_error = error(8, code8_mv, CODE8_SIGNAL_FF, values)
    code7_error = error(7, code7_mv, CODE7_SIGNAL_FF, values)
    extra = [-code7_error / 3] * 3 + [-code8_error] * 3
    values = values.replace(steps_p_ff=[step + more for step, more in zip(values.steps_p_ff, extra)],
                            steps_n_ff=[step + more for step, more in zip(values.steps_n_ff, extra)])
    checks = {"steps_misfit_p_ff": misfit_p, "steps_misfit_n_ff": misfit_n, "code8_error_ff": code8_error,
              "code7_error_ff": code7_error,
              "code8_error_after_ff": error(8, code8_mv, CODE8_SIGNAL_FF, values),
              "code7_error_after_ff": error(7, code7_mv, CODE7_SIGNAL_FF, values)}
    return values, checks


def header_comment(corner):
    return (f"# Generated by benches/model_bench.py from block runs at {corner}; the sigmas, feedback ratio,\n"
            "# leakage time and noise factors are design values\n")


def block_decks(header, netlist, work):
    steps_circuit = (ROOT / "benches" / "steps.sp").read_text().split("\n.control")[0].splitlines()[1:]
    control = (ROOT / "benches" / "model_steps.sp").read_text().splitlines()
    body = work / "model_steps_body.sp"
    body.write_text("\n".join([control[0], *steps_circuit, *control[1:]]) + "\n")
    # the short comparator run first, so that the two longer ones share the remaining time
    decks = [runner.with_retry("block_comparator", ROOT / "benches" / "model_comparator.sp", {}, {}, [], header,
                               netlist),
             runner.with_retry("block_steps", body, {}, {}, [], header, netlist),
             runner.with_retry("block_readout", ROOT / "benches" / "model_readout.sp", {}, {}, [], header, netlist)]
    return [first for first, _ in decks], [again for _, again in decks]


def held_decks(results, header, netlist):
    decks, retries = [], []
    for mismatch, result in zip(MISMATCHES_FF, results):
        first, again = runner.held_with_retry(f"held_{label(mismatch)}", result.code_sign, result.magnitude,
                                              result.duty, {"mismatch_ff": mismatch}, header, netlist)
        decks.append(first)
        retries.append(again)
    return decks, retries


def bench():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vref_v = float(os.environ["SIGNOFF_VREF"])
    temperature_c = float(os.environ["SIGNOFF_TEMP"])

    # block runs
    decks, retries = block_decks(header, netlist, work)
    logs, stops = runner.run_with_retry(decks, retries, parallel=PARALLEL)
    blocks = []
    for text in logs:
        blocks += cost.parse(text)
    comparator_figures, steps_figures, readout_figures = (runner.parse_figures(text) for text in logs)
    parasitics = array_parasitics(expanded(netlist))
    parameters, checks = parameters_from_runs(steps_figures, readout_figures, comparator_figures, parasitics,
                                              vref_v, temperature_c)
    path = work / PARAMETER_FILE
    path.write_text(header_comment(corner) + model_parameters.dump(parameters))
    parameters = model_parameters.load(path)

    # the model's search
    results = [search.search(readout.Part(parameters, mismatch)) for mismatch in MISMATCHES_FF]

    # the codes found, held on transistors
    decks, retries = held_decks(results, header, netlist)
    held_logs, held_stops = runner.run_with_retry(decks, retries, parallel=PARALLEL)
    stops.update(held_stops)
    pairs = []
    for mismatch, result, text in zip(MISMATCHES_FF, results, held_logs):
        # The held run's own scale factor compares a 16-cycle average with 4 cycles after the step,
        # which the dither upsets at any duty but 0, so the block run's scale factor converts.
        average, scale = runner.require(runner.parse_figures(text), ["average0_v", "scale_factor_mv_per_ff"],
                                        f"held_{label(mismatch)}")
        transistor = runner.held_residual_ff(average, parameters.scale_mv_per_ff)
        pairs.append((result.residual_ff, transistor))
        blocks += cost.parse(text)
        name = label(mismatch)
        print(f"code_sign_{name} = {result.code_sign}")
        print(f"code_magnitude_{name} = {result.magnitude}")
        print(f"duty_{name} = {result.duty}")
        print(f"out_of_range_{name} = {int(result.out_of_range)}")
        print(f"model_residual_{name}_ff = {result.residual_ff:.5g}")
        print(f"transistor_residual_{name}_ff = {transistor:.5g}")
        print(f"held_scale_factor_{name}_mv_per_ff = {scale:.5g}")

    for name in ("scale_mv_per_ff", "ota_gain", "ota_offset_mv", "comparator_offset_mv", "su_injection_ff",
                 "so_injection_ff", "leakage_pa", "movement_readout_mv", "movement_window_mv", "movement_per_ff_mv",
                 "sense_asymmetry_ff"):
        print(f"parameter_{name} = {getattr(parameters, name):.5g}")
    for side in ("p", "n"):
        for group, step in enumerate(getattr(parameters, f"steps_{side}_ff")):
            print(f"parameter_step_{side}{group}_ff = {step:.5g}")
        for group, bottom in enumerate(getattr(parameters, f"bottom_{side}_ff")):
            print(f"parameter_bottom_{side}{group}_ff = {bottom:.5g}")
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    print(f"residual_error_ff = {agreement_error(pairs):.5g}")
    runner.print_stops(stops)
    print(cost.report(cost.totals(blocks)))


def main():
    try:
        bench()
    except (BenchError, cost.CostError, model_parameters.ParameterError, KeyError, OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
