#!/usr/bin/env python3
"""Command bench model: block runs give the model its parameters at the corner, window runs measure
the summing nodes' move at the codes of a first search, then the model's trims at +200 and -150 fF
are held on the whole circuit and run through one calibration window on transistors, and the
larger distance of the readout residuals or the window outputs is the row's figure."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import cost
import noise_estimate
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
CODES = readout.CODES
PARALLEL = 2

# Design values that no block run here reads: the feedback ratio of the 200 and 50 fF capacitors,
# which track over the cap corners, and the integrating phase of the leakage.
FEEDBACK_RATIO = 5.0
LEAKAGE_TIME_NS = 500.0

# window block run timeline in cycles: code c + 1 up to cycle 9, code c up to the reset cycle 15,
# transfers 16 to 31 and the decision cycle 32; a select line moves 30 ns into phase 1
WINDOW_CODE_CYCLE = 9
WINDOW_RESET_CYCLE = 15
WINDOW_DECISION_CYCLE = 32
SELECT_DELAY_US = 0.03
# duty of the window run that measures the move at the model's first code, so that both codes
# of the pair carry transfers
MOVE_DUTY = 8
# mismatches of the two window runs at code 0 that swing the held output far, for the window's loss
SWING_FF = (8, -8)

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


def window_decay(curves_mv):
    """How the window keeps its held output from one cycle to the next, from the output after each
    transfer of one or more windows: (share kept, part in the cube of the output per mV squared).

    Each output is fitted on the one before it, a share of it and of its cube, plus a charge of its
    own window. The first transfer after the reset cycle is left out, since it starts from the reset.
    """
    rows, targets = [], []
    curves = [np.asarray(curve, dtype=float) for curve in curves_mv]
    for index, curve in enumerate(curves):
        if curve.shape != (readout.WINDOW_CYCLES,):
            raise BenchError(f"{curve.size} window outputs read, not {readout.WINDOW_CYCLES}")
        if np.ptp(curve[1:-1]) <= 0:
            raise BenchError("a window output did not move, so its decay cannot be read")
        for before, after in zip(curve[1:-1], curve[2:]):
            charge = [0.0] * len(curves)
            charge[index] = 1.0
            rows.append([before, before ** 3] + charge)
            targets.append(after)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    kept, cubic = float(solution[0]), float(solution[1])
    if not 0.5 < kept < 1.05:
        raise BenchError(f"the window keeps {kept:.4g} of its output a cycle, not a plausible reading")
    return kept, cubic


def parameters_from_runs(steps_figures, readout_figures, swing_figures, comparator_figures, noise, parasitics,
                         vref_v, temperature_c):
    """Model parameters from the block runs' figures, the noise bench's estimate and the array's extracted
    parasitics. swing_figures holds the figures of the window runs at code 0 with the SWING_FF mismatches."""
    ceq_p = runner.require(steps_figures, [f"ceq_p{code}_ff" for code in range(CODES)], "steps")
    ceq_n = runner.require(steps_figures, [f"ceq_n{code}_ff" for code in range(CODES)], "steps")
    (mass_step,) = runner.require(steps_figures, ["mass_step_mv"], "steps")
    steps_p, misfit_p = group_steps(ceq_p)
    steps_n, misfit_n = group_steps(ceq_n)
    bottom_p, bottom_n, sense_asymmetry = parasitics

    names = ["ota_offset_mv", "readout_charge_mv", "scale_factor_mv_per_ff", "ota_gain", "movement_readout_mv",
             "movement_window_mv", "window_output_mv", "held_drift_mv_per_us", "code8_output_mv",
             "movement_code8_mv", "code7_output_mv", "code8_p_output_mv", "code7_p_output_mv"]
    vos, charge_mv, scale, gain, move_readout, move_window, window_mv, drift, code8_mv, move_code8, code7_mv, \
        code8_p_mv, code7_p_mv = runner.require(readout_figures, names, "readout")
    window_names = [f"window_step{cycle}_mv" for cycle in range(readout.WINDOW_CYCLES)]
    window_curves = [runner.require(readout_figures, window_names, "readout")]
    window_curves += [runner.require(figures, window_names, f"swing_{label(mismatch)}")
                      for mismatch, figures in zip(SWING_FF, swing_figures)]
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
    summing_node_ff = vref_v * 1000 / movement_per_ff
    noise_factor, flicker_ff = noise_parameters(noise, summing_node_ff, temperature_c, vref_v)
    values = {
        "vref_v": vref_v,
        "temperature_c": temperature_c,
        "scale_mv_per_ff": scale,
        "feedback_ratio": FEEDBACK_RATIO,
        "summing_node_ff": summing_node_ff,
        "ota_gain": gain,
        "window_loss": 0.0,
        "window_loss_cubic": 0.0,
        "window_loss_span_mv": max(abs(value) for curve in window_curves for value in curve),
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
        **{name: [0.0] * CODES for name in model_parameters.CODE_LISTS},
        "ota_offset_mv": vos,
        "ota_offset_sigma_mv": OTA_OFFSET_SIGMA_MV,
        "comparator_offset_mv": comparator_offset,
        "comparator_offset_sigma_mv": COMPARATOR_OFFSET_SIGMA_MV,
        "ota_noise_factor": noise_factor,
        "flicker_noise_ff": flicker_ff,
    }
    values = model_parameters.from_mapping(values, "block runs")

    # The window's output after each transfer falls short of a straight line by much more than
    # finite gain explains (2.8% a cycle at typical against 0.25%), so the rest is the window's own
    # loss, read from the curves of three windows at code 0, without mismatch and with +/-8 fF.
    kept, cubic = window_decay(window_curves)
    droop = readout.Part(values, 0).window_droop()
    values = values.replace(window_loss=1 - kept * droop, window_loss_cubic=-cubic * droop)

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

    # Codes 8 and 7 read in the circuit against the held-node steps. The group steps take what side
    # n's two codes read, code 8 for each group of 8 and a third of code 7 for each small group, on
    # both sides alike. Side p's own two codes are read as a check only: a charge that follows the
    # summing nodes' move grows with the code much as a step error does, and would vanish into each
    # side's own correction, as the planted replica fault would.
    def error(sign, code, output_mv, signal_ff, values):
        part = readout.Part(values, 0)
        model = part.cycle_residual_ff(*readout.selects(sign, code), mode="readout")
        return (output_mv - vos) / scale - model - signal_ff

    readings = {"n": (0, code8_mv, code7_mv, CODE8_SIGNAL_FF, CODE7_SIGNAL_FF),
                "p": (1, code8_p_mv, code7_p_mv, -CODE8_SIGNAL_FF, -CODE7_SIGNAL_FF)}
    first = {side: (error(sign, 8, eight, signal8, values), error(sign, 7, seven, signal7, values))
             for side, (sign, eight, seven, signal8, signal7) in readings.items()}
    code8_error, code7_error = first["n"]
    extra = [-code7_error / 3] * 3 + [-code8_error] * 3
    values = values.replace(steps_p_ff=[step + more for step, more in zip(values.steps_p_ff, extra)],
                            steps_n_ff=[step + more for step, more in zip(values.steps_n_ff, extra)])
    checks = {"steps_misfit_p_ff": misfit_p, "steps_misfit_n_ff": misfit_n, "mass_step_mv": mass_step,
              "window_kept": kept, "window_kept_cubic_per_mv2": cubic}
    for side, (sign, eight, seven, signal8, signal7) in readings.items():
        suffix = "" if side == "n" else "_p"
        checks[f"code8{suffix}_error_ff"], checks[f"code7{suffix}_error_ff"] = first[side]
        checks[f"code8{suffix}_error_after_ff"] = error(sign, 8, eight, signal8, values)
        checks[f"code7{suffix}_error_after_ff"] = error(sign, 7, seven, signal7, values)
    return values, checks


def noise_parameters(estimate, summing_node_ff, temperature_c, vref_v):
    """(OTA noise factor, flicker noise in fF) from the noise bench's estimate.

    The band figure after correlated double sampling is the slow noise of one reading. The two
    folded samples are a FOLD_SHARE of the wideband noise of one cycle, which the model draws as a
    multiple of the summing nodes' kT/C.
    """
    band, phase1, phase2 = (estimate[name] for name in ("cds_band_ff", "phase1_sampled_ff", "phase2_sampled_ff"))
    if min(band, phase1, phase2) < 0 or not phase1 + phase2 > 0:
        raise BenchError(f"noise estimate without a wideband part: {estimate}")
    per_cycle_ff = math.sqrt((phase1 ** 2 + phase2 ** 2) / noise_estimate.FOLD_SHARE)
    kelvin = temperature_c + 273.15
    kt_c_ff = math.sqrt(2 * readout.BOLTZMANN * kelvin * summing_node_ff * 1e-15) / vref_v * 1e15
    return per_cycle_ff / kt_c_ff, band


def header_comment(corner):
    return (f"# Generated by benches/model_bench.py from block runs at {corner}; the sigmas, feedback ratio\n"
            "# and leakage time are design values\n")


def block_decks(header, netlist, work):
    steps_circuit = (ROOT / "benches" / "steps.sp").read_text().split("\n.control")[0].splitlines()[1:]
    control = (ROOT / "benches" / "model_steps.sp").read_text().splitlines()
    body = work / "model_steps_body.sp"
    body.write_text("\n".join([control[0], *steps_circuit, *control[1:]]) + "\n")
    # the short runs first, so that the two longer ones share the remaining time
    decks = [runner.with_retry("block_comparator", ROOT / "benches" / "model_comparator.sp", {}, {}, [], header,
                               netlist),
             runner.with_retry("block_noise", ROOT / "benches" / "noise.sp", {"mismatch_ff": 0}, {}, [], header,
                               netlist),
             runner.with_retry("block_steps", body, {}, {}, [], header, netlist),
             runner.with_retry("block_readout", ROOT / "benches" / "model_readout.sp", {}, {}, [], header, netlist)]
    decks += [window_with_retry(f"swing_{label(mismatch)}", 0, 0, 0, mismatch, header, netlist)
              for mismatch in SWING_FF]
    return [first for first, _ in decks], [again for _, again in decks]


def window_levels(magnitude, duty):
    """Code of each cycle 0 to 32 of benches/model_window.sp."""
    upper = min(magnitude + 1, readout.LAST_CODE)
    dither = readout.dither_levels(magnitude, duty)
    before = [upper] * WINDOW_CODE_CYCLE + [magnitude] * (WINDOW_RESET_CYCLE + 1 - WINDOW_CODE_CYCLE)
    return before + dither + [dither[-1]] * (WINDOW_DECISION_CYCLE + 1 - WINDOW_RESET_CYCLE - 1 - len(dither))


def select_sources(sign, magnitude, duty):
    """Sources select_p0 to select_n5 of benches/model_window.sp for a sign, code and duty."""
    levels = window_levels(magnitude, duty)
    lines = []
    for side_index, side in enumerate("pn"):
        for bit in range(6):
            values = [readout.selects(sign, level)[side_index] >> bit & 1 for level in levels]
            if not any(values):
                lines.append(f"Vselect_{side}{bit} select_{side}{bit} 0 0")
                continue
            # a line that starts high follows the supply's ramp, since one held at vdd from the start
            # stopped a transient at typical in the first microsecond
            points = ["0 0 1u {vdd}" if values[0] else "0 0"]
            for cycle in range(1, len(values)):
                if values[cycle] != values[cycle - 1]:
                    t = cycle + SELECT_DELAY_US
                    old, new = ("{vdd}" if value else "0" for value in (values[cycle - 1], values[cycle]))
                    points.append(f"{t:g}u {old} {t + 0.002:g}u {new}")
            lines.append(f"Vselect_{side}{bit} select_{side}{bit} 0 pwl(" + " ".join(points) + ")")
    return lines


def window_with_retry(name, sign, magnitude, duty, mismatch_ff, header, netlist):
    return runner.with_retry(name, ROOT / "benches" / "model_window.sp", {"mismatch_ff": mismatch_ff},
                             {"duty": duty}, select_sources(sign, magnitude, duty), header, netlist)


WINDOW_FIGURES = ("readout_next_mv", "readout_code_mv", "movement_next_mv", "movement_code_mv",
                  "movement_window_next_mv", "movement_window_code_mv", "mass_step_mv", "window_output_mv",
                  "output_common_mv")


def window_figures(text, name):
    return dict(zip(WINDOW_FIGURES, runner.require(runner.parse_figures(text), WINDOW_FIGURES, name)))


def line_mv(values, sign, level, mode):
    """The straight-line move of a code, without its side's departure."""
    part = readout.Part(values.replace(**{name: (0.0,) * CODES for name in model_parameters.CODE_LISTS}), 0)
    return part.movement_mv(*readout.selects(sign, level), mode)


def departures(driven_ff, points):
    """Departure of each code from the line, linear in the selected capacitance through (code, departure)
    points and code 0, and on past the outermost points along the nearest segment."""
    known = sorted({0: 0.0, **dict(points)}.items())
    if len(known) < 2:
        raise BenchError("no move measured beyond code 0")
    x = np.array([driven_ff[code] for code, _ in known])
    y = np.array([value for _, value in known])
    if np.any(np.diff(x) <= 0):
        raise BenchError(f"codes {[code for code, _ in known]} do not select more capacitance in turn")
    table = []
    for code in range(CODES):
        at = driven_ff[code]
        index = int(np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2))
        share = (at - x[index]) / (x[index + 1] - x[index])
        table.append(float(y[index] + share * (y[index + 1] - y[index])))
    table[0] = 0.0
    return table


def with_moves(values, measured):
    """Parameters with each side's departure from the line, from moves measured at (sign, level, mode).

    measured maps (sign, level, mode) to the move in mV; side n's code 8 in readout comes from the
    readout block run and lies on the line by its making.
    """
    changes = {}
    for sign, side in ((1, "p"), (0, "n")):
        steps = values.steps_p_ff if sign else values.steps_n_ff
        driven = [readout.selected(readout.select_word(code), steps) for code in range(CODES)]
        for mode in ("readout", "window"):
            points = [(level, move - line_mv(values, sign, level, mode))
                      for (side_sign, level, side_mode), move in measured.items()
                      if side_sign == sign and side_mode == mode and level != 0]
            name = f"{mode}_move_{side}_mv"
            changes[name] = departures(driven, points) if points else [0.0] * CODES
    return values.replace(**changes)


def measured_moves(sign, magnitude, duty, figures):
    """Moves of a window block run by (sign, level, mode)."""
    moves = {(sign, magnitude, "readout"): figures["movement_code_mv"],
             (sign, magnitude, "window"): figures["movement_window_code_mv"]}
    if magnitude < readout.LAST_CODE:
        moves[(sign, magnitude + 1, "readout")] = figures["movement_next_mv"]
        if duty:
            moves[(sign, magnitude + 1, "window")] = figures["movement_window_next_mv"]
    return moves


def model_window_mv(part, sign, magnitude, duty):
    levels = readout.dither_levels(magnitude, duty)
    return part.window_output_mv([part.cycle_residual_ff(*readout.selects(sign, level)) for level in levels])


def window_difference_ff(values, transistor_mv, model_mv):
    """Window outputs' distance as charge per cycle of the window, in fF."""
    return (transistor_mv - model_mv) * values.window_feedback_ff / (readout.WINDOW_CYCLES * values.vref_v * 1000)


def model_held_move_mv(part, sign, magnitude, duty):
    levels = readout.dither_levels(magnitude, duty)
    return float(np.mean([part.movement_mv(*readout.selects(sign, level), "readout") for level in levels]))


def searched(values):
    return [search.search(readout.Part(values, mismatch)) for mismatch in MISMATCHES_FF]


def bench():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vref_v = float(os.environ["SIGNOFF_VREF"])
    temperature_c = float(os.environ["SIGNOFF_TEMP"])

    # block runs
    decks, retries = block_decks(header, netlist, work)
    logs, stops = runner.run_with_retry(decks, retries, parallel=PARALLEL)
    # The noise deck's .noise runs print no rusage block of a transient, so its cost is not counted.
    blocks = []
    for (name, _), text in zip(decks, logs):
        if name != "block_noise":
            blocks += cost.parse(text)
    comparator_figures, _, steps_figures, readout_figures, *swing_figures = \
        (runner.parse_figures(text) for text in logs)
    noise = noise_estimate.estimate(noise_estimate.read_spectra(work / "noise_phase1.txt"),
                                    noise_estimate.read_spectra(work / "noise_phase2.txt"),
                                    noise_estimate.read_scale(work / "noise_scale.txt"))
    parasitics = array_parasitics(expanded(netlist))
    first, checks = parameters_from_runs(steps_figures, readout_figures, swing_figures, comparator_figures, noise,
                                         parasitics, vref_v, temperature_c)

    # The line through codes 0 and 8 misses the move at the codes that trim, so a window run at
    # each code of the first search measures it there on its own side.
    first_results = searched(first)
    decks, retries = [], []
    for mismatch, result in zip(MISMATCHES_FF, first_results):
        deck, again = window_with_retry(f"moves_{label(mismatch)}", result.code_sign, result.magnitude, MOVE_DUTY,
                                        mismatch, header, netlist)
        decks.append(deck)
        retries.append(again)
    move_logs, move_stops = runner.run_with_retry(decks, retries, parallel=PARALLEL)
    stops.update(move_stops)
    measured = {(1, 8, "readout"): runner.require(readout_figures, ["movement_code8_p_mv"], "readout")[0]}
    move_windows = {}
    move_readouts = []
    for mismatch, result, text in zip(MISMATCHES_FF, first_results, move_logs):
        figures = window_figures(text, f"moves_{label(mismatch)}")
        measured.update(measured_moves(result.code_sign, result.magnitude, MOVE_DUTY, figures))
        move_windows[(result.code_sign, result.magnitude, MOVE_DUTY)] = figures
        move_readouts.append((mismatch, result, figures))
        blocks += cost.parse(text)
    parameters = with_moves(first, measured)
    path = work / PARAMETER_FILE
    path.write_text(header_comment(corner) + model_parameters.dump(parameters))
    parameters = model_parameters.load(path)

    # the model's search
    results = searched(parameters)

    # the codes found, held on transistors, and a window at each on transistors where the move
    # run did not already hold that code and duty
    decks, retries, names = [], [], []
    for mismatch, result in zip(MISMATCHES_FF, results):
        setting = (result.code_sign, result.magnitude, result.duty)
        if setting not in move_windows:
            deck, again = window_with_retry(f"window_{label(mismatch)}", *setting, mismatch, header, netlist)
            decks.append(deck)
            retries.append(again)
    for mismatch, result in zip(MISMATCHES_FF, results):
        deck, again = runner.held_with_retry(f"held_{label(mismatch)}", result.code_sign, result.magnitude,
                                             result.duty, {"mismatch_ff": mismatch}, header, netlist,
                                             body=ROOT / "benches" / "model_held.sp")
        decks.append(deck)
        retries.append(again)
    final_logs, final_stops = runner.run_with_retry(decks, retries, parallel=PARALLEL)
    stops.update(final_stops)
    logs_by_name = {name: text for (name, _), text in zip(decks, final_logs)}
    for text in final_logs:
        blocks += cost.parse(text)

    readout_pairs, window_pairs = [], []
    for mismatch, result in zip(MISMATCHES_FF, results):
        name = label(mismatch)
        setting = (result.code_sign, result.magnitude, result.duty)
        part = readout.Part(parameters, mismatch)

        # readout held on the whole circuit
        # The held run's own scale factor compares a 16-cycle average with 4 cycles after the step,
        # which the dither upsets at any duty but 0, so the block run's scale factor converts.
        held = logs_by_name[f"held_{name}"]
        average, scale, held_move = runner.require(runner.parse_figures(held),
                                                   ["average0_v", "scale_factor_mv_per_ff", "movement0_mv"],
                                                   f"held_{name}")
        transistor = runner.held_residual_ff(average, parameters.scale_mv_per_ff)
        readout_pairs.append((result.residual_ff, transistor))

        # window at the final code and duty
        if setting in move_windows:
            window = move_windows[setting]
        else:
            window = window_figures(logs_by_name[f"window_{name}"], f"window_{name}")
        model_mv = model_window_mv(part, *setting)
        window_pairs.append((0.0, window_difference_ff(parameters, window["window_output_mv"], model_mv)))

        print(f"code_sign_{name} = {result.code_sign}")
        print(f"code_magnitude_{name} = {result.magnitude}")
        print(f"duty_{name} = {result.duty}")
        print(f"out_of_range_{name} = {int(result.out_of_range)}")
        print(f"model_residual_{name}_ff = {result.residual_ff:.5g}")
        print(f"transistor_residual_{name}_ff = {transistor:.5g}")
        print(f"held_scale_factor_{name}_mv_per_ff = {scale:.5g}")
        print(f"held_movement_{name}_mv = {held_move:.5g}")
        print(f"model_movement_{name}_mv = {model_held_move_mv(part, *setting):.5g}")
        print(f"window_output_{name}_mv = {window['window_output_mv']:.5g}")
        print(f"model_window_output_{name}_mv = {model_mv:.5g}")
        print(f"window_difference_{name}_ff = {window_pairs[-1][1]:.5g}")
        print(f"model_window_decision_{name} = {search.window(part, *setting)}")
        print(f"window_mass_step_{name}_mv = {window['mass_step_mv']:.6g}")
        print(f"window_output_common_{name}_mv = {window['output_common_mv']:.5g}")

    for name in ("scale_mv_per_ff", "ota_gain", "window_loss", "window_loss_cubic", "ota_offset_mv",
                 "comparator_offset_mv", "su_injection_ff", "so_injection_ff", "leakage_pa", "movement_readout_mv",
                 "movement_window_mv", "movement_per_ff_mv", "sense_asymmetry_ff", "ota_noise_factor",
                 "flicker_noise_ff"):
        print(f"parameter_{name} = {getattr(parameters, name):.5g}")
    for side in ("p", "n"):
        for group, step in enumerate(getattr(parameters, f"steps_{side}_ff")):
            print(f"parameter_step_{side}{group}_ff = {step:.5g}")
        for group, bottom in enumerate(getattr(parameters, f"bottom_{side}_ff")):
            print(f"parameter_bottom_{side}{group}_ff = {bottom:.5g}")
    for (sign, level, mode), move in sorted(measured.items()):
        side = "p" if sign else "n"
        print(f"{mode}_move_{side}{level}_mv = {move:.5g}")
        print(f"line_{mode}_move_{side}{level}_mv = {line_mv(first, sign, level, mode):.5g}")
    # readouts of the move runs at their two codes against the model, for the record
    for mismatch, result, figures in move_readouts:
        part = readout.Part(parameters, mismatch)
        upper = min(result.magnitude + 1, readout.LAST_CODE)
        for level, name in ((result.magnitude, "readout_code_mv"), (upper, "readout_next_mv")):
            model = part.readout_residual_ff(result.code_sign, level, 0)
            print(f"moves_{label(mismatch)}_code{level}_readout_error_ff = "
                  f"{figures[name] / parameters.scale_mv_per_ff - model:.4g}")
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    readout_error = agreement_error(readout_pairs)
    window_error = agreement_error(window_pairs)
    print(f"readout_error_ff = {readout_error:.5g}")
    print(f"window_error_ff = {window_error:.5g}")
    print(f"residual_error_ff = {max(readout_error, window_error):.5g}")
    runner.print_stops(stops)
    print(cost.report(cost.totals(blocks)))


def main():
    try:
        bench()
    except (BenchError, cost.CostError, noise_estimate.EstimateError, model_parameters.ParameterError, KeyError,
            OSError, ValueError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
