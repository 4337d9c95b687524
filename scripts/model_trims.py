#!/usr/bin/env python3
"""Record of the model's own search beside a nominal trim on transistors, per corner and mismatch."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runner  # noqa: E402

MISMATCHES_FF = (200, -150)
TRIM_CASE = re.compile(r"^(?P<corner>.+)_mismatch_ff_(?P<mismatch>[-+0-9.eE]+)$")
# the trim prints its residual signed and as a magnitude; the record compares signed residuals
TRIM_FIGURES = ("code_sign", "code_magnitude", "duty", "residual_signed_ff")
DUTY_STEPS = 16


class RecordError(ValueError):
    pass


def label(mismatch_ff):
    """Figure suffix of the model bench: 200, m150."""
    value = f"{abs(mismatch_ff):g}".replace(".", "p")
    return value if mismatch_ff >= 0 else f"m{value}"


def log_text(folder):
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not logs:
        raise RecordError(f"no command.log or run.log in {folder}")
    return logs[0].read_text(errors="replace")


def figures(text, where):
    try:
        return runner.parse_figures(text)
    except runner.BenchError as error:
        raise RecordError(f"{where}: {error}") from error


def setting(found, names):
    """(sign, code, duty, residual) from the figures named, or the names that are missing."""
    missing = [name for name in names if name not in found]
    if missing:
        return None, missing
    sign, code, duty, residual = (found[name] for name in names)
    return (int(sign), int(code), int(duty), residual), []


def case_folders(run, bench):
    """The case folders of one bench in a signoff sim --out folder; none is an error."""
    spec = Path(run) / "spec" / bench
    folders = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not folders:
        raise RecordError(f"{run} holds no {bench} run")
    return folders


def model_cases(run):
    """{(corner, mismatch): (setting or None, failure)} of one model bench run folder."""
    cases = {}
    for folder in case_folders(run, "model"):
        found = figures(log_text(folder), folder)
        for mismatch in MISMATCHES_FF:
            name = label(mismatch)
            names = (f"code_sign_{name}", f"code_magnitude_{name}", f"duty_{name}", f"model_residual_{name}_ff")
            value, missing = setting(found, names)
            cases[(folder.name, mismatch)] = (value, "no figure " + ", ".join(missing) if missing else "")
    return cases


def trim_cases(run):
    """{(corner, mismatch): (setting or None, failure)} of one trim run folder."""
    cases = {}
    for folder in case_folders(run, "trim"):
        match = TRIM_CASE.match(folder.name)
        if not match:
            raise RecordError(f"trim case {folder.name} names no corner and mismatch")
        found = figures(log_text(folder), folder)
        value, missing = setting(found, TRIM_FIGURES)
        cases[(match.group("corner"), float(match.group("mismatch")))] = \
            (value, "no figure " + ", ".join(missing) if missing else "")
    return cases


def distance(model, transistor):
    """Duty steps from the transistor trim to the model's, and the residuals' difference in fF."""
    if model[0] != transistor[0]:
        raise RecordError(f"the model trims with sign {model[0]} and the transistors with sign {transistor[0]}")
    steps = (model[1] * DUTY_STEPS + model[2]) - (transistor[1] * DUTY_STEPS + transistor[2])
    return steps, model[3] - transistor[3]


def rows(models, trims, corners):
    table = []
    for corner in corners:
        for mismatch in MISMATCHES_FF:
            key = (corner, mismatch)
            model, model_failure = models.get(key, (None, NOT_RUN))
            transistor, trim_failure = trims.get((corner, float(mismatch)), (None, NOT_RUN))
            table.append((corner, mismatch, model, model_failure, transistor, trim_failure,
                          distance(model, transistor) if model and transistor else None))
    return table


NOT_RUN = "not run"


def cell(value, failure):
    if value is None:
        return NOT_RUN if failure == NOT_RUN else f"FAILED: {failure}"
    sign, code, duty, residual = value
    return f"sign {sign}, code {code}, duty {duty}, {residual:+.3f} fF"


def table(lines_in):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - mismatch (fF)",
             "     - model's search", "     - trim on transistors", "     - model less transistors"]
    for corner, mismatch, model, model_failure, transistor, trim_failure, apart in lines_in:
        gap = "" if apart is None else f"{apart[0]:+d} duty steps, {apart[1]:+.3f} fF"
        lines += [f"   * - {corner}", f"     - {mismatch:+g}", f"     - {cell(model, model_failure)}",
                  f"     - {cell(transistor, trim_failure)}", f"     - {gap}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="append", required=True, help="an --out folder of signoff sim model")
    parser.add_argument("--trim", action="append", default=[], help="an --out folder of signoff sim trim")
    parser.add_argument("--corner", action="append", required=True, help="corner to list, in order")
    parser.add_argument("--title", required=True)
    parser.add_argument("--note", required=True, help="the run's own words: command, commit, date")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        models, trims = {}, {}
        for run in args.model:
            models.update(model_cases(run))
        for run in args.trim:
            trims.update(trim_cases(run))
        text = table(rows(models, trims, args.corner))
    except (RecordError, OSError) as error:
        print(f"model_trims: {error}", file=sys.stderr)
        return 1
    heading = f"{args.title}\n{'=' * len(args.title)}\n\n{args.note}\n\n"
    footer = "\nGenerated by scripts/model_trims.py from the run folders of that run.\n"
    Path(args.out).write_text(heading + text + footer)
    return 0


if __name__ == "__main__":
    sys.exit(main())
