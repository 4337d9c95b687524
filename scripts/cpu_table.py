#!/usr/bin/env python3
"""Rewrites the README's CPU table from the runs of the last whole sign-off run."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import readme_results

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- cpu begin -->"
END = "<!-- cpu end -->"

# whole-circuit runs print benches/cost.py's sum, every other deck ngspice's own analysis time
COST = re.compile(r"^\s*cost_cpu_s\s*=\s*(\S+)\s*$", re.M)
ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.M)
# a command bench that failed prints no sum, but each of its ngspice passes printed its transients
TRANSIENT = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.M)


class TableError(ValueError):
    pass


def seconds(text, where):
    if not math.isfinite(value := float(text)) or value <= 0:
        raise TableError(f"{where}: CPU time {text}")
    return value


def run_cpu_s(folder):
    """CPU seconds of one run folder of a bench."""
    for name in ("post.log", "command.log"):
        log = folder / name
        if log.is_file():
            found = COST.findall(log.read_text(errors="replace"))
            if found:
                try:
                    return seconds(found[-1], log)
                except ValueError as error:
                    raise TableError(f"{log}: {error}") from error
    log = folder / "run.log"
    if not log.is_file() and (folder / "command.log").is_file():
        passes = [path for path in sorted(folder.glob("*.log")) if path.name not in ("command.log", "post.log")]
        times = [seconds(text, path) for path in passes for text in TRANSIENT.findall(path.read_text(errors="replace"))]
        if not times:
            raise TableError(f"{folder}: a failed command with no transient time in its passes")
        return sum(times)
    if not log.is_file():
        raise TableError(f"{folder}: no run.log")
    found = ANALYSIS.findall(log.read_text(errors="replace"))
    if not found:
        raise TableError(f"{log}: no CPU time")
    try:
        return seconds(found[-1], log)
    except ValueError as error:
        raise TableError(f"{log}: {error}") from error


def benches_without_ngspice(config_path):
    """The command benches that simulate no corner (the logic bench and the flow) run no ngspice."""
    data = tomllib.loads(Path(config_path).read_text())
    return tuple(bench["name"] for bench in data.get("bench", []) if "no_corners" in bench)


def collect(spec, without_ngspice=()):
    """{bench: [CPU seconds of each run]} from a sign-off run's spec folder.

    The benches named in without_ngspice run no ngspice (the logic bench, the flow), so they get
    None for each run; each must be there.
    """
    benches = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TableError(f"{bench}: no runs")
        if bench.name in without_ngspice:
            benches[bench.name] = [None] * len(runs)
        else:
            benches[bench.name] = [run_cpu_s(run) for run in runs]
    if not benches:
        raise TableError(f"{spec}: no benches")
    missing = sorted(set(without_ngspice) - set(benches))
    if missing:
        raise TableError(f"{spec}: no bench {', '.join(missing)}")
    return benches


def table(benches):
    lines = ["| bench | runs | CPU a run (min) | CPU in all (min) |", "|---|---|---|---|"]
    total = 0.0
    for name, runs in benches.items():
        if None in runs:
            lines.append(f"| `{name}` | {len(runs)} | no ngspice run | |")
            continue
        least, most, all_runs = min(runs) / 60, max(runs) / 60, sum(runs) / 60
        span = f"{least:.1f}" if f"{least:.1f}" == f"{most:.1f}" else f"{least:.1f} to {most:.1f}"
        lines.append(f"| `{name}` | {len(runs)} | {span} | {all_runs:.1f} |")
        total += all_runs
    counted = sum(len(runs) for runs in benches.values() if None not in runs)
    lines.append(f"| all ngspice runs | {counted} | | {total:.1f} |")
    return lines


def rewrite(readme_text, lines, note):
    try:
        return readme_results.rewrite(readme_text, "\n".join([BEGIN, note, "", *lines, END]), BEGIN, END)
    except ValueError as error:
        raise TableError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "semicap_trim"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--note", required=True, help="the sentence that names the run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "semicap_trim.toml"),
                        help="the configuration, whose benches without corners run no ngspice")
    args = parser.parse_args(argv)
    try:
        lines = table(collect(Path(args.run) / "spec", benches_without_ngspice(args.config)))
        readme = Path(args.readme)
        readme.write_text(rewrite(readme.read_text(), lines, args.note))
    except (TableError, OSError) as error:
        print(f"cpu table failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
