#!/usr/bin/env python3
"""Command benches that need several whole-circuit transients: codes and readout.

The calibration logic runs in Icarus through d_cosim, which cannot be started twice in one
ngspice session, so every pass is its own ngspice run. Each pass deck is the sign-off header and
netlist followed by a body deck from benches/ with this pass's parameters.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# codes: pairs (c, sign) across the range, one of each sign
PAIRS = [(3, 0), (15, 1), (27, 0)]
UNIT_FF = 9.3
CODES_STOP_US = 110

# readout: 240 fF of mismatch, first trimmed by code 26 of the typical unit
READOUT_MISMATCH_FF = 240
READOUT_FIRST_CODE = 26
NOMINAL_SCALE_MV_PER_FF = 12.0
SIGNAL_FF = 30
STEP_TARGET_V = 0.36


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


def pass_deck(body_path, params, stop_us, header, netlist, root=ROOT):
    body = Path(body_path).read_text().replace("$ROOT", str(root)).splitlines()
    title = body[0]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    lines += [".control", f"set stop = {stop_us}e-6", ".endc"]
    lines += body[1:]
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def start_pass(name, body, params, stop_us):
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (work / ".spiceinit").write_text(spiceinit())
    deck = work / f"{name}.sp"
    deck.write_text(pass_deck(ROOT / "benches" / body, params, stop_us, header, netlist))
    log = open(work / f"{name}.log", "w")
    return name, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=log, stderr=subprocess.STDOUT)


def finish_pass(started, expected):
    name, log, process = started
    returncode = process.wait()
    log.close()
    text = Path(log.name).read_text()
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {name}.log")
    return require(parse_figures(text), expected, name)


def run_pass(name, body, params, stop_us, expected):
    return finish_pass(start_pass(name, body, params, stop_us), expected)


def duty_errors(averages, scale_mv_per_ff):
    """Distance of duties 4, 8 and 12 from the line between codes c and c + 1, in fF."""
    if len(averages) != 5:
        raise BenchError("a pair needs five averages: duties 0, 4, 8, 12 and the next code")
    if not scale_mv_per_ff > 0:
        raise BenchError(f"scale factor {scale_mv_per_ff} is not positive")
    start, end = averages[0], averages[4]
    errors = []
    for index, duty in enumerate((4, 8, 12), start=1):
        expected = start + (end - start) * duty / 16
        errors.append(abs(averages[index] - expected) * 1000 / scale_mv_per_ff)
    return errors


def corrected_code(first_code, offset_v, scale_mv_per_ff=NOMINAL_SCALE_MV_PER_FF, unit_ff=UNIT_FF):
    """Code of sign 0 that leaves the smallest residual: a positive offset needs more units."""
    units = offset_v * 1000 / scale_mv_per_ff / unit_ff
    return min(31, max(0, first_code + math.floor(units + 0.5)))


def settling_error_pct(reset_v, at_400ns_v, settled_v):
    step = settled_v - reset_v
    if step == 0:
        raise BenchError("no output step to settle")
    return abs(at_400ns_v - settled_v) / abs(step) * 100


def codes():
    # the pairs are independent single-thread runs, so they run side by side
    names = [f"average{k}_v" for k in range(5)] + ["scale_factor_mv_per_ff", "unit_kit_ff"]
    started = []
    for index, (code, sign) in enumerate(PAIRS):
        mismatch = (1 - 2 * sign) * (code + 0.5) * UNIT_FF
        params = {"pair_code": code, "pair_sign": sign, "mismatch_ff": f"{mismatch:.4f}"}
        started.append(start_pass(f"pair{index}", "codes_pair.sp", params, CODES_STOP_US))
    results = [finish_pass(run, names) for run in started]

    worst = 0.0
    for index, (*averages, scale, unit) in enumerate(results):
        errors = duty_errors(averages, scale)
        for duty, error in zip((4, 8, 12), errors):
            print(f"pair{index}_duty{duty}_error_ff = {error:.5g}")
        print(f"pair{index}_step_ff = {abs(averages[4] - averages[0]) * 1000 / scale:.5g}")
        print(f"pair{index}_scale_factor_mv_per_ff = {scale:.5g}")
        print(f"unit_kit_ff = {unit:.5g}")
        worst = max(worst, *errors)
    print(f"duty_error_ff = {worst:.5g}")


def readout():
    base = {"mismatch_ff": READOUT_MISMATCH_FF}

    # offset at the first code, code corrected by whole units for the corner's unit
    (offset,) = run_pass("offset", "readout_pass.sp", {**base, "code_magnitude": READOUT_FIRST_CODE,
                                                        "signal_amplitude": 0}, 14, ["offset_v"])
    code = corrected_code(READOUT_FIRST_CODE, offset)
    print(f"trim_code = {code}")

    # 30 fF step at that code
    trimmed = {**base, "code_magnitude": code}
    before, after, current = run_pass("step", "readout_pass.sp", {**trimmed, "signal_amplitude": SIGNAL_FF}, 19,
                                      ["offset_v", "signal_v", "supply_current_ua"])
    scale = (after - before) / SIGNAL_FF * 1000
    if not scale > 0:
        raise BenchError(f"scale factor {scale} is not positive")

    # signal for a settled step of 360 mV, phase 2 stretched
    amplitude = (STEP_TARGET_V - before) * 1000 / scale
    reset, at_400ns, settled = run_pass("settling", "readout_pass.sp", {**trimmed, "signal_amplitude": f"{amplitude:.4f}"},
                                        23, ["reset_v", "at_400ns_v", "settled_v"])
    print(f"offset_at_trim_mv = {before * 1000:.5g}")
    print(f"scale_factor_mv_per_ff = {scale:.5g}")
    print(f"supply_current_ua = {current:.5g}")
    print(f"settling_signal_ff = {amplitude:.5g}")
    print(f"settling_step_mv = {(settled - reset) * 1000:.5g}")
    print(f"settling_error_pct = {settling_error_pct(reset, at_400ns, settled):.5g}")


BENCHES = {"codes": codes, "readout": readout}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: runner.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, KeyError, OSError) as error:
        print(f"{argv[0]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
