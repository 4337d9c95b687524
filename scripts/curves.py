#!/usr/bin/env python3
"""Datasheet curves: output step, transfer, coarse steps and duty transfer."""

import argparse
import math
import os
import subprocess
import sys
from time import sleep
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import readme_results  # noqa: E402
import runner  # noqa: E402

CONFIG = "signoff/semicap_trim.toml"
BEGIN = ".. curves begin"
END = ".. curves end"
CORNERS = ["typical", "slow_cold", "fast_hot"]
PARALLEL = 2

# readout settings (label, mismatch in fF, sign, code): the trim codes found at typical
SETTINGS = [("no mismatch, code 0", 0, 0, 0), ("+240 fF, sign 0, code 25", 240, 0, 25),
            ("-150 fF, sign 1, code 16", -150, 1, 16)]
STEP_SETTING = SETTINGS[1]
SIGNAL_FF = 30
LEVELS_FF = list(range(-60, 61, 5))
FIRST_CYCLE = 8
SETTLING_NS = 400
STEPS = 31


class CurveError(RuntimeError):
    pass


# parsers

def read_header(run_deck):
    """Corner header of a deck written by signoff sim: every line ahead of its cells include."""
    lines = Path(run_deck).read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise CurveError(f"{run_deck}: no cells include")
    header = lines[:lines.index(".include cells.spice")]
    if not any(line.startswith(".lib ") for line in header) or not any(line.startswith(".temp ") for line in header):
        raise CurveError(f"{run_deck}: no corner models or temperature ahead of the cells")
    return "\n".join(header) + "\n"


def figures(text, names, where):
    try:
        return runner.require(runner.parse_figures(text), names, where)
    except runner.BenchError as error:
        raise CurveError(str(error)) from error


def read_waveform(path):
    """(time, output, phi2) columns of a wrdata file with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no waveform")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["time"] or len(lines[0].split()) != 3:
        raise CurveError(f"{path}: not a waveform of time, output and phi2")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: garbled waveform")
    if np.any(np.diff(data[:, 0]) < 0):
        raise CurveError(f"{path}: time runs backwards")
    return data[:, 0], data[:, 1], data[:, 2]


def settling(time, output, phase2_start):
    """Settling error in % of the step against time after the phase-2 edge, up to 1.5 us.

    The step runs from the output 20 ns before the edge to its value 2 us after, as in the
    readout bench.
    """
    if not (time[0] < phase2_start - 20e-9 and phase2_start + 2e-6 <= time[-1]):
        raise CurveError("the stretched phase 2 is not inside the waveform")
    start = np.interp(phase2_start - 20e-9, time, output)
    settled = np.interp(phase2_start + 2e-6, time, output)
    step = settled - start
    if abs(step) < 0.1:
        raise CurveError(f"step of {step * 1000:.1f} mV is too small to judge")
    after = np.linspace(10e-9, 1.5e-6, 300)
    error = np.abs(np.interp(phase2_start + after, time, output) - settled) / abs(step) * 100
    at_400 = abs(np.interp(phase2_start + SETTLING_NS * 1e-9, time, output) - settled) / abs(step) * 100
    return after * 1e9, error, float(at_400), float(step)


def levels(text, count, where):
    return figures(text, [f"level{index}_v" for index in range(count)], where)


def coarse_steps(text, where):
    """Steps of both signs in fF, code k to k + 1, checked against the deck's own extremes."""
    names = [f"step_n{k}_ff" for k in range(STEPS)] + [f"step_p{k}_ff" for k in range(STEPS)]
    values = figures(text, names + ["step_min_ff", "step_max_ff"], where)
    negative, positive = values[:STEPS], values[STEPS:2 * STEPS]
    least, most = values[-2:]
    everything = negative + positive
    if not (math.isclose(min(everything), least, abs_tol=1e-4) and math.isclose(max(everything), most, abs_tol=1e-4)):
        raise CurveError(f"{where}: steps {min(everything):.5g} to {max(everything):.5g} fF disagree with the "
                         f"deck's {least:.5g} to {most:.5g} fF")
    return negative, positive


def codes_pairs(folder):
    """Per pair of the codes bench: code, sign, duties with 0 and 16 added, and the fF above code c.

    A pass that stopped was run once more, and its log is the first run's followed by the second's.
    """
    folder = Path(folder)
    pairs = []
    for index, (code, sign, duties) in enumerate(runner.PAIRS):
        first = folder / f"pair{index}.log"
        if not first.is_file():
            raise CurveError(f"{folder}: no pair{index}.log")
        text = first.read_text(errors="replace")
        again = folder / f"pair{index}_again.log"
        if again.is_file():
            text += "\n" + again.read_text(errors="replace")
        names = [f"average{k}_v" for k in range(len(duties) + 2)] + ["scale_factor_mv_per_ff"]
        *averages, scale = figures(text, names, f"pair{index}")
        if not scale > 0:
            raise CurveError(f"pair{index}: scale factor {scale} is not positive")
        above = [(average - averages[0]) * 1000 / scale for average in averages]
        pairs.append((code, sign, [0, *duties, 16], above))
    return pairs


def duty_deviation(pair):
    """Each duty's distance in fF from the line between codes c and c + 1, signed."""
    _, _, duties, above = pair
    return [value - above[-1] * duty / 16 for duty, value in zip(duties, above)]


# runs

def git_note():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        raise CurveError("no git commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit.stdout.strip() + (" with uncommitted changes" if dirty else "")


def signoff_sims(jobs):
    """Runs (bench, corner, folder) through signoff sim, at most two at once."""
    pending, running = list(jobs), []
    try:
        while pending or running:
            while pending and len(running) < PARALLEL:
                bench, corner, folder = pending.pop(0)
                log = open(folder.with_suffix(".txt"), "w")
                command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
                running.append((bench, corner, log, subprocess.Popen(command, cwd=ROOT, stdout=log,
                                                                     stderr=subprocess.STDOUT)))
            finished = [job for job in running if job[3].poll() is not None]
            if not finished:
                sleep(1)
                continue
            for job in finished:
                running.remove(job)
                bench, corner, log, process = job
                log.close()
                if process.returncode != 0:
                    raise CurveError(f"signoff sim {bench} at {corner} failed, see {log.name}")
    finally:
        for *_, log, process in running:
            process.kill()
            process.wait()
            log.close()


def bench_run(folder, bench, corner):
    run = Path(folder) / "spec" / bench / corner
    if not (run / "run.sp").is_file() or not (run / "cells.spice").is_file():
        raise CurveError(f"{run}: no deck written by signoff sim")
    return run


def steps_deck(run):
    """The steps deck that signoff ran, with every step printed."""
    text = (run / "run.sp").read_text()
    if text.count("\nrusage time\n") != 1 or text.count("\n.include cells.spice\n") != 1:
        raise CurveError(f"{run}/run.sp is not the steps deck")
    loop = "\n".join([
        "let k = 0",
        "while k < 31",
        "  let step = steps_n[k]",
        "  echo \"step_n{$&k}_ff = $&step\"",
        "  let step = steps_p[k]",
        "  echo \"step_p{$&k}_ff = $&step\"",
        "  let k = k + 1",
        "end",
    ])
    text = text.replace("\nrusage time\n", "\n" + loop + "\nrusage time\n")
    return text.replace("\n.include cells.spice\n", f"\n.include {run / 'cells.spice'}\n")


def readout_deck(body, header_path, netlist, params, variables, lines=()):
    try:
        return runner.pass_deck(ROOT / "benches" / body, params, variables, list(lines), header_path, netlist)
    except OSError as error:
        raise CurveError(str(error)) from error


def staircase():
    points = ["0 0"]
    for index, level in enumerate(LEVELS_FF):
        change = FIRST_CYCLE + index + 0.1
        previous = LEVELS_FF[index - 1] if index else 0
        points.append(f"{change:g}u {previous} {change + 0.01:g}u {level}")
    return "Vsignal signal_ff 0 pwl(" + " ".join(points) + ")"


def deck_names():
    return ["step", *[f"transfer{index}" for index in range(len(SETTINGS))], *[f"steps_{corner}" for corner in CORNERS]]


def simulate(out):
    """Runs the short decks into out/work, two at a time."""
    out.mkdir(parents=True, exist_ok=True)
    # The startup bench holds the same cells as the readout and is the shorter run. Its deck gives
    # the typical header for our own decks.
    jobs = [("startup", "typical", out / "startup")] + [("steps", corner, out / f"steps_{corner}") for corner in CORNERS]
    signoff_sims(jobs)

    startup = bench_run(out / "startup", "startup", "typical")
    header = out / "header_typical.spice"
    header.write_text(read_header(startup / "run.sp"))
    netlist = startup / "cells.spice"

    decks = []
    _, mismatch, sign, code = STEP_SETTING
    decks.append(("step", readout_deck("curve_step.sp", header, netlist,
                                       {"mismatch_ff": mismatch, "trim_sign": sign, "trim_code": code,
                                        "signal_amplitude": SIGNAL_FF},
                                       {"stop": "23e-6", "waveform": "step.txt"})))
    for index, (_, mismatch, sign, code) in enumerate(SETTINGS):
        stop = FIRST_CYCLE + len(LEVELS_FF) + 1
        decks.append((f"transfer{index}", readout_deck(
            "curve_transfer.sp", header, netlist, {"mismatch_ff": mismatch, "trim_sign": sign, "trim_code": code},
            {"stop": f"{stop}e-6", "first_cycle": FIRST_CYCLE, "levels": len(LEVELS_FF)}, [staircase()])))
    for corner in CORNERS:
        decks.append((f"steps_{corner}", steps_deck(bench_run(out / f"steps_{corner}", "steps", f"{corner}"))))

    work = out / "work"
    work.mkdir(exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(work)
    for (name, _), (_, returncode) in zip(decks, runner.run_all(decks, PARALLEL)):
        if returncode != 0:
            raise CurveError(f"{name}: ngspice exited with {returncode}, see {work / name}.log")


def read_logs(out):
    """Logs of the short decks by name, and the folder of the waveform."""
    work = out / "work"
    logs = {}
    for name in deck_names():
        log = work / f"{name}.log"
        if not log.is_file():
            raise CurveError(f"{log}: missing")
        logs[name] = log.read_text(errors="replace")
    return logs, work


# plots

def plot_step(time, output, error_ns, error_pct, at_400, path, note):
    import matplotlib.pyplot as plt

    figure, (wave, tail) = plt.subplots(2, 1, figsize=(6, 4), dpi=100)
    window = (time > 12e-6) & (time < 23e-6)
    wave.plot(time[window] * 1e6, output[window] * 1000, lw=0.8, color="tab:blue")
    wave.set_xlabel("time (us)", fontsize=8)
    wave.set_ylabel("out_p - out_n (mV)", fontsize=8)
    wave.set_title(f"{SIGNAL_FF} fF step in cycle 14, phase 2 of cycle 20 stretched", fontsize=9)
    tail.semilogy(error_ns, error_pct, lw=0.9, color="tab:blue")
    tail.axhline(0.5, color="tab:red", lw=0.8, ls="--")
    tail.axvline(SETTLING_NS, color="gray", lw=0.8, ls=":")
    tail.plot([SETTLING_NS], [at_400], "o", color="tab:red", ms=4)
    tail.annotate(f"{at_400:.3g} % at {SETTLING_NS} ns", (SETTLING_NS, at_400), xytext=(8, 8),
                  textcoords="offset points", fontsize=8)
    tail.set_xlabel("time after the phase-2 edge (ns)", fontsize=8)
    tail.set_ylabel("settling error (%)", fontsize=8)
    finish(figure, [wave, tail], path, note)


def plot_transfer(transfers, path, note):
    import matplotlib.pyplot as plt

    figure, (transfer, slope) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for label, outputs in transfers:
        volts = np.array(outputs)
        transfer.plot(LEVELS_FF, volts * 1000, ".-", lw=0.8, ms=3, label=label)
        middle = np.array(LEVELS_FF[:-1]) + np.diff(LEVELS_FF) / 2
        slope.plot(middle, np.diff(volts) * 1000 / np.diff(LEVELS_FF), ".-", lw=0.8, ms=3)
    for limit in (10.2, 13.8):
        slope.axhline(limit, color="tab:red", lw=0.8, ls="--")
    transfer.set_ylabel("out_p - out_n (mV)", fontsize=8)
    transfer.legend(fontsize=7, loc="upper left")
    slope.set_ylabel("scale factor (mV/fF)", fontsize=8)
    slope.set_ylim(0, 16)
    slope.set_xlabel("signal, C_P - C_N beyond the trimmed mismatch (fF)", fontsize=8)
    finish(figure, [transfer, slope], path, note)


def plot_steps(steps, path, note):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    codes = np.arange(STEPS) + 0.5
    for (corner, (negative, positive)), color in zip(steps.items(), ["tab:blue", "tab:green", "tab:orange"]):
        axis.plot(codes, positive, ".-", lw=0.8, ms=3, color=color, label=f"{corner}, sign 1")
        axis.plot(codes, negative, "x--", lw=0.8, ms=3, color=color, label=f"{corner}, sign 0")
    for limit in (7.8, 11):
        axis.axhline(limit, color="tab:red", lw=0.8, ls="--")
    axis.set_xlabel("step from code k to k + 1 (drawn at k + 0.5)", fontsize=8)
    axis.set_ylabel("equivalent capacitance of the step (fF)", fontsize=8)
    axis.legend(fontsize=6, ncol=3, loc="upper center")
    axis.set_ylim(7, 12)
    finish(figure, [axis], path, note)


def plot_duty(pairs, path, note):
    import matplotlib.pyplot as plt

    figure, (transfer, deviation) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for pair in pairs:
        code, sign, duties, above = pair
        # sign 0 moves the output down, so each pair is drawn in the direction of code c + 1
        direction = math.copysign(1, above[-1])
        label = f"c = {code}, sign {sign}"
        line = transfer.plot(duties, np.array(above) * direction, "o", ms=3, label=label)[0]
        transfer.plot([0, 16], [0, abs(above[-1])], lw=0.6, color=line.get_color())
        deviation.plot(duties, np.array(duty_deviation(pair)) * direction * 1000, "o-", ms=3, lw=0.6,
                       color=line.get_color())
    transfer.set_ylabel("toward code c + 1 (fF)", fontsize=8)
    transfer.legend(fontsize=7, loc="upper left")
    deviation.set_ylabel("off the line (aF)", fontsize=8)
    deviation.set_xlabel("duty d of code c + 1 (cycles of 16)", fontsize=8)
    deviation.set_xticks([0, 1, 4, 8, 12, 16])
    finish(figure, [transfer, deviation], path, note)


def finish(figure, axes, path, note):
    import matplotlib.pyplot as plt

    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
    figure.text(0.01, 0.005, note, fontsize=6, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# datasheet section

def span(values):
    low, high = f"{min(values):.3f}", f"{max(values):.3f}"
    return low if low == high else f"{low} to {high}"


def section(captions):
    lines = [BEGIN, "", ".. Generated by scripts/curves.py (make curves); edit the script, not this section.", ""]
    for name, alt, caption in captions:
        lines += [f".. figure:: figures/{name}", f"   :alt: {alt}", "", f"   {caption}", ""]
    return "\n".join(lines + [END])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "curves"), help="run folder")
    parser.add_argument("--codes", required=True, help="run folder of the codes bench at typical")
    parser.add_argument("--codes-note", required=True, help="the words that name the codes run")
    parser.add_argument("--figures", default=str(ROOT / "doc" / "figures"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--plot-only", action="store_true", help="plot the runs already in --out")
    args = parser.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")

    try:
        pairs = codes_pairs(args.codes)
        datasheet = Path(args.datasheet)
        text = datasheet.read_text()
        out = Path(args.out).resolve()
        if not args.plot_only:
            out.mkdir(parents=True, exist_ok=True)
            (out / "commit.txt").write_text(git_note() + "\n")
            simulate(out)
        if not (out / "commit.txt").is_file():
            raise CurveError(f"{out}: no record of the commit that ran")
        commit = (out / "commit.txt").read_text().strip()
        logs, work = read_logs(out)
        figures_dir = Path(args.figures)
        made = f"scripts/curves.py at commit {commit}"
        view = "schematic cells with the extracted cal_array"

        phase2_us, deck_settling = figures(logs["step"], ["phase2_start_us", "settling_error_pct"], "step")
        time, output, _ = read_waveform(work / "step.txt")
        error_ns, error_pct, at_400, step = settling(time, output, phase2_us * 1e-6)
        if not math.isclose(at_400, deck_settling, rel_tol=0.02, abs_tol=0.002):
            raise CurveError(f"settling from the waveform {at_400:.4g} % disagrees with the deck's {deck_settling:.4g} %")
        plot_step(time, output, error_ns, error_pct, at_400, figures_dir / "curve_step.png",
                  f"{made}: typical, {view}")

        transfers = [(label, levels(logs[f"transfer{index}"], len(LEVELS_FF), f"transfer{index}"))
                     for index, (label, *_) in enumerate(SETTINGS)]
        plot_transfer(transfers, figures_dir / "curve_transfer.png", f"{made}: typical, {view}")
        central = []
        for label, outputs in transfers:
            inside = [(level, value) for level, value in zip(LEVELS_FF, outputs) if abs(level) <= 30]
            central.append(np.polyfit(*zip(*inside), 1)[0] * 1000)

        steps = {corner: coarse_steps(logs[f"steps_{corner}"], f"steps_{corner}") for corner in CORNERS}
        plot_steps(steps, figures_dir / "curve_steps.png", f"{made}: steps deck, no mismatch, schematic switches with the extracted cal_array")

        plot_duty(pairs, figures_dir / "curve_duty.png", f"{args.codes_note}: typical, {view}")
        worst_duty = max(abs(value) for pair in pairs for value in duty_deviation(pair))

        step_label = STEP_SETTING[0]
        captions = [
            ("curve_step.png", "output step and settling",
             f"Output step and settling at typical ({step_label}, a {SIGNAL_FF} fF step of {step * 1000:.0f} mV "
             f"into the 0.5 pF ADC load), {at_400:.3g} % left at {SETTLING_NS} ns. The specification sets the "
             f"settling row at slow_cold, and the own row settling_every_corner holds typical and fast_hot to the "
             f"same 0.5 %. From {made}, {view}."),
            ("curve_transfer.png", "transfer and scale factor against signal",
             "Differential output at the end of phase 2 against the signal, one level a cycle, and the slope "
             "between levels, at typical for the three settings of mismatch and code in the legend. The fit within "
             "+/-30 fF gives "
             + ", ".join(f"{value:.4g}" for value in central) + f" mV/fF. From {made}, {view}."),
            ("curve_steps.png", "coarse steps against code",
             "Equivalent capacitance of every coarse step of both signs at typical, slow_cold and fast_hot "
             "without mismatch, " + ", ".join(f"{corner} {span(n + p)} fF" for corner, (n, p) in steps.items())
             + f". From {made}, the sign-off steps deck with every step printed, schematic switches and "
             "excitation with the extracted cal_array."),
            ("curve_duty.png", "duty transfer between codes c and c + 1",
             "16-cycle averages of the output, in fF from code c toward c + 1, against the duty of code c + 1, and their "
             f"distance from the line between the two codes (at most {worst_duty * 1000:.2g} aF). From "
             f"{args.codes_note}, {view}."),
        ]
        datasheet.write_text(readme_results.rewrite(text, section(captions), BEGIN, END))
    except (CurveError, OSError, ValueError) as error:
        print(f"curves failed: {error}", file=sys.stderr)
        return 1
    for _, _, caption in captions:
        print(caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
