#!/usr/bin/env python3
"""Rewrites the generated sections of the datasheet from a sign-off run's report folder."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import cpu_table  # noqa: E402
import readme_results  # noqa: E402
import runner  # noqa: E402

CORNERS = readme_results.CORNERS
LIMIT = re.compile(r"^(?:at least (?P<low>[-+0-9.eE]+))?(?:, )?(?:at most (?P<high>[-+0-9.eE]+))?$")
TRIM_RUN = re.compile(r"^(?P<corner>[a-z_]+?)_mismatch_ff_(?P<mismatch>-?[0-9.]+)_sample_(?P<sample>[0-9]+)$")
TRIM_FAILED = re.compile(r"^trim failed: (.*)$", re.M)
MODEL_FAILED = re.compile(r"^model failed: (.*)$", re.M)
TRIM_FIGURES = ["code_sign", "code_magnitude", "duty", "residual_signed_ff", "window_residual_ff",
                "scale_factor_mv_per_ff"]
EXTRACTED = "extracted/cal_array"

# views of the benches that simulate no SPICE cells
VIEWS = {"model": "model against schematic", "logic": "RTL in Icarus", "flow": "gate level, kit OpenROAD flow"}


class DatasheetError(ValueError):
    pass


# report folder

def load_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if report.get("verdict") not in readme_results.VERDICTS or "checks" not in report:
        raise DatasheetError(f"{path}: no verdict or checks")
    return report


def row_figures(config_path):
    """{row name: figure} from a configuration and the files it includes."""
    return {row["name"]: row["figure"] for row in readme_results.spec_rows(config_path)}


def parse_limit(text):
    """(least, most) of a limit as signoff writes it, None where there is no bound."""
    found = LIMIT.match(text.strip())
    if not found or not (found["low"] or found["high"]):
        raise DatasheetError(f"limit '{text}' is not understood")
    return tuple(float(found[key]) if found[key] else None for key in ("low", "high"))


def margin(values, limit):
    """Smallest distance of any value inside its limit; negative outside."""
    low, high = limit
    distances = []
    for value in values:
        if low is not None:
            distances.append(value - low)
        if high is not None:
            distances.append(high - value)
    return min(distances)


def bench_view(spec_folder, bench):
    if bench in VIEWS:
        return VIEWS[bench]
    netlists = sorted((Path(spec_folder) / bench).glob("*/cells.spice"))
    if not netlists:
        return ""
    if any(EXTRACTED in path.read_text(errors="replace") for path in netlists):
        return "schematic, extracted cal_array"
    return "schematic"


def item_notes(report):
    """{row name: short reason} of the spec items that failed or gave no figure."""
    notes = {}
    for item in report["checks"].get("spec", {}).get("items", []):
        if item.get("status") in ("fail", "error"):
            notes[item["name"]] = f"{item['status']}: " + item.get("text", "").split(": ")[0].split("; ")[0]
    return notes


def results_rows(folder, config):
    """(row name, list-table cells) per specification row of the run."""
    notes = item_notes(load_report(folder))
    spec = Path(folder) / "spec"
    for name in ("table.md", "values.csv"):
        if not (spec / name).is_file():
            raise DatasheetError(f"{spec / name}: missing")
    table = readme_results.read_table(spec / "table.md")
    names = readme_results.row_names(config)
    figures = row_figures(config)
    values = readme_results.read_values(spec / "values.csv")
    rows = []
    for line in table[2:]:
        about, limit_text, _, unit, _, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        if about not in names:
            raise DatasheetError(f"row '{about}' is in no configuration")
        name = names[about]
        found = values.get(name, {})
        cells = [readme_results.spread([value for value, _ in found[corner]]) if corner in found else ""
                 for corner in CORNERS]
        every = [value for entries in found.values() for value, _ in entries]
        room = f"{margin(every, parse_limit(limit_text)):+.4g}" if every else ""
        view = bench_view(spec, figures[name].split(".")[0]) if every else ""
        if name in notes:
            status = f"{status} ({notes[name]})"
        rows.append((name, [about, limit_text, unit, *cells, room, view, status]))
    return rows


def trim_runs(folder):
    """{(corner, mismatch): [(sample, figures or failure text)]} from the trim bench's logs."""
    trim = Path(folder) / "spec" / "trim"
    if not trim.is_dir():
        raise DatasheetError(f"{trim}: no trim runs")
    runs = {}
    for run in sorted(trim.iterdir()):
        if not run.is_dir():
            continue
        found = TRIM_RUN.match(run.name)
        if not found or found["corner"] not in CORNERS:
            raise DatasheetError(f"{run}: not a trim run of a known corner")
        log = run / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: missing")
        text = log.read_text(errors="replace")
        failed = TRIM_FAILED.search(text)
        if failed:
            outcome = failed.group(1)
        else:
            try:
                outcome = dict(zip(TRIM_FIGURES, runner.require(runner.parse_figures(text), TRIM_FIGURES, str(log))))
            except runner.BenchError as error:
                raise DatasheetError(str(error)) from error
        key = (found["corner"], float(found["mismatch"]))
        runs.setdefault(key, []).append((int(found["sample"]), outcome))
    if not runs:
        raise DatasheetError(f"{trim}: no trim runs")
    return runs


def model_name(mismatch):
    return f"model_residual_{'m' if mismatch < 0 else ''}{abs(mismatch):g}_ff"


def model_residuals(folder):
    """{corner: {figure name: value} or failure text} from the model bench's logs; no key where it did not run."""
    model = Path(folder) / "spec" / "model"
    found = {}
    if not model.is_dir():
        return found
    for corner in CORNERS:
        runs = [path for path in sorted(model.glob(f"{corner}*")) if path.is_dir()]
        if not runs:
            continue
        text = "\n".join((run / name).read_text(errors="replace") for run in runs
                         for name in ("command.log", "run.log", "post.log") if (run / name).is_file())
        failed = MODEL_FAILED.search(text)
        if failed:
            found[corner] = failed.group(1).split(", see ")[0]
            continue
        try:
            found[corner] = runner.parse_figures(text)
        except runner.BenchError as error:
            raise DatasheetError(f"{model}/{corner}: {error}") from error
    return found


def offset_rows(folder):
    runs = trim_runs(folder)
    models = model_residuals(folder)
    rows = []
    for corner in CORNERS:
        for mismatch in sorted({key[1] for key in runs if key[0] == corner}, reverse=True):
            if corner not in models:
                model = "not run"
            elif isinstance(models[corner], str):
                model = f"no figure ({models[corner]})"
            else:
                name = model_name(mismatch)
                if name not in models[corner]:
                    raise DatasheetError(f"model bench at {corner} printed no {name}")
                model = f"{models[corner][name]:+.3f}"
            for sample, outcome in sorted(runs[(corner, mismatch)]):
                if isinstance(outcome, str):
                    reason = outcome.split(", see ")[0]
                    rows.append([corner, f"{mismatch:+g}", str(sample), "", f"no figure ({reason})", "", "", model])
                    continue
                setting = (f"{int(outcome['code_sign'])}, {int(outcome['code_magnitude'])}, "
                           f"{int(outcome['duty'])}")
                rows.append([corner, f"{mismatch:+g}", str(sample), setting,
                             f"{outcome['residual_signed_ff']:+.3f}", f"{outcome['window_residual_ff']:+.3f}",
                             f"{outcome['scale_factor_mv_per_ff']:.4g}", model])
    return rows


def check_seconds(report):
    seconds = [check.get("seconds") for check in report["checks"].values()]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in seconds):
        raise DatasheetError("a check of the report has no time")
    return sum(seconds)


def array_rows(folder):
    report = load_report(folder)
    area = report.get("figures", {}).get("cal_array.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{folder}: no cal_array.area_um2")
    rows = [["Area", f"{area:.0f} um2", "drawn layout"]]
    for name in ("drc", "lvs"):
        check = report["checks"].get(name)
        if not check or not check.get("items"):
            raise DatasheetError(f"{folder}: no {name} check")
        rows.append([name.upper(), f"{check['status']}: " + "; ".join(item["text"] for item in check["items"]),
                     "drawn layout"])
    spec = Path(folder) / "spec"
    table = readme_results.read_table(spec / "table.md")
    for line in table[2:]:
        about, limit_text, _, unit, _, least, greatest, status = [cell.strip() for cell in line.strip("|").split("|")]
        if not least:
            raise DatasheetError(f"{folder}: row '{about}' has no value")
        span = least if least == greatest else f"{least} to {greatest}"
        rows.append([about, f"{span} {unit} ({limit_text}, {status})", "extracted layout"])
    return report, rows


def histogram_cell(log):
    """Count of model residuals beyond the limit, from the saved output of make histogram."""
    if log is None:
        return "not run"
    path = Path(log)
    if not path.is_file():
        raise DatasheetError(f"{path}: no histogram output")
    try:
        beyond, parts = runner.require(runner.parse_figures(path.read_text(errors="replace")),
                                       ["beyond_limit", "parts"], str(path))
    except runner.BenchError as error:
        raise DatasheetError(str(error)) from error
    if not (0 <= beyond <= parts and beyond == int(beyond) and parts == int(parts)):
        raise DatasheetError(f"{path}: {beyond} beyond the limit of {parts} parts is not a count")
    return f"{int(beyond)} of {int(parts)}"


# text

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return lines


def block(name, lines):
    return "\n".join([f".. {name} begin", "", *lines, "", f".. {name} end"])


def sections(report_folder, array_folder, run_note, config, histogram=None):
    report = load_report(report_folder)
    results = results_rows(report_folder, config)
    supply = [row for name, row in results if name == "supply_current"]
    if not supply or not any(supply[0][3:6]):
        raise DatasheetError("the run has no supply current")
    array_report, array = array_rows(array_folder)
    offsets = offset_rows(report_folder)
    try:
        cpu = cpu_table.table(cpu_table.collect(Path(report_folder) / "spec", cpu_table.benches_without_ngspice(config)))
    except cpu_table.TableError as error:
        raise DatasheetError(str(error)) from error
    generated = ".. Generated by scripts/datasheet.py from the report folder; edit the script, not this section."

    text = {}
    text["results"] = block("results", [
        generated, "",
        f"{run_note} Verdict SIGNOFF {report['verdict']} for ``{report['name']}`` (signoff "
        f"{report.get('version', 'unknown')}). A corner's cell gives its value, or the spread over mismatch "
        "samples and signals. The margin is the smallest distance of any value inside its limit, in the row's "
        "unit, and is negative outside it.", "",
        *list_table(["Row", "Limit", "Unit", *CORNERS, "Margin", "View", "Status"], [row for _, row in results],
                    [30, 12, 6, 9, 9, 9, 7, 12, 10]),
    ])
    about, limit_text, unit, *cells, room, view, status = supply[0]
    text["supply"] = block("supply", [
        generated, "",
        *list_table(["Corner", f"Supply current ({unit})", "Limit", "View"],
                    [[corner, cell, limit_text, view] for corner, cell in zip(CORNERS, cells) if cell]),
    ])
    text["offsets"] = block("offsets", [
        generated, "",
        f"{run_note} The residual is the 16-cycle average of the readout after the search, signed, and "
        "the last window is the residual that the final calibration window integrated. The model column "
        "gives the model's residual for the same mismatch at that corner.", "",
        *list_table(["Corner", "Mismatch trimmed (fF)", "Sample", "Sign, code, duty", "Residual after trim (fF)",
                     "Last window (fF)", "Trimmed scale factor (mV/fF)", "Model residual (fF)"], offsets),
    ])
    text["array"] = block("array", [
        generated, "",
        f"From the run of ``signoff run signoff/cal_array.toml`` beside it, verdict SIGNOFF "
        f"{array_report['verdict']}.", "",
        *list_table(["Item", "Result", "View"], array, [40, 45, 15]),
    ])
    text["histogram"] = block("histogram", [
        generated, "",
        *list_table(["Model residuals beyond 1.5 fF"], [[histogram_cell(histogram)]]),
    ])
    wall = check_seconds(report) + check_seconds(array_report)
    text["cpu"] = block("cpu", [
        generated, "",
        f"{run_note} The checks of both configurations took {wall / 60:.0f} minutes by signoff's own "
        "count.", "",
        *list_table(["Bench", "Runs", "CPU a run (min)", "CPU in all (min)"],
                    [[cell.strip().strip("`") for cell in line.strip("|").split("|")] for line in cpu[2:]]),
    ])
    return text


def rewrite(datasheet_text, text):
    for name, section in text.items():
        try:
            datasheet_text = readme_results.rewrite(datasheet_text, section, f".. {name} begin", f".. {name} end")
        except ValueError as error:
            raise DatasheetError(f"datasheet: {error}") from error
    return datasheet_text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", required=True, help="report folder of semicap_trim")
    parser.add_argument("--array", required=True, help="report folder of cal_array")
    parser.add_argument("--run-note", required=True, help="the sentence that names the run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "semicap_trim.toml"))
    parser.add_argument("--histogram", help="saved output of make histogram")
    args = parser.parse_args(argv)
    try:
        out = Path(args.out)
        if not out.is_file():
            raise DatasheetError(f"{out}: no datasheet")
        text = sections(args.report, args.array, args.run_note.strip(), args.config, args.histogram)
        out.write_text(rewrite(out.read_text(), text))
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    print(f"datasheet sections {', '.join(text)} from {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
