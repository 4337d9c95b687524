#!/usr/bin/env python3
"""Rewrites the README results table from the last whole sign-off run."""

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VERDICTS = {"PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"}
CORNERS = ["typical", "slow_cold", "fast_hot"]
CORNER_HEADER = "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | View | Status |"


def read_verdict(report_path):
    report = json.loads(Path(report_path).read_text())
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise ValueError(f"{report_path}: no verdict")
    return report["name"], verdict, report.get("version", "unknown")


def read_table(table_path):
    lines = [line.rstrip() for line in Path(table_path).read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != HEADER or not lines[1].startswith("|---"):
        raise ValueError(f"{table_path}: not a sign-off specification table")
    for number, line in enumerate(lines[2:], start=3):
        if not (line.startswith("|") and line.endswith("|")) or line.count("|") != HEADER.count("|"):
            raise ValueError(f"{table_path}: line {number} is not a table row")
    return lines


def spec_rows(config_path):
    """Every [[spec]] table of a configuration and the files it includes, includes first."""
    config_path = Path(config_path)
    data = tomllib.loads(config_path.read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        rows += spec_rows(ROOT / include)
    return rows + data.get("spec", [])


def row_names(config_path):
    """Row text (about) to row name, from a configuration and the files it includes."""
    return {row["about"]: row["name"] for row in spec_rows(config_path)}


def read_values(values_path):
    """{row name: {corner: [(value, view)]}} from a run's values.csv."""
    values = {}
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{values_path}: not a sign-off values table")
        for line in reader:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"{values_path}: {line['row']} at {line['where']} is not finite")
            corner = line["where"].split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append((value, line["netlist"]))
    return values


def spread(numbers):
    low, high = min(numbers), max(numbers)
    return f"{low:.4g}" if f"{low:.4g}" == f"{high:.4g}" else f"{low:.4g} to {high:.4g}"


def corner_table(table, names, values):
    """The run's table with one column per corner: the value there, or its spread over samples."""
    lines = [CORNER_HEADER, "|" + "---|" * CORNER_HEADER.count(" | ") + "---|"]
    for line in table[2:]:
        about, limit, _, unit, _, _, _, status = [cell.strip() for cell in line.strip("|").split("|")]
        if about not in names:
            raise ValueError(f"row '{about}' is in no configuration")
        found = values.get(names[about], {})
        cells = [spread([value for value, _ in found[corner]]) if corner in found else "" for corner in CORNERS]
        views = sorted({view for entries in found.values() for _, view in entries})
        lines.append("| " + " | ".join([about, limit, unit, *cells, ", ".join(views), status]) + " |")
    return lines


def section(name, verdict, version, table, config, where=""):
    place = f" {where}" if where else ""
    return "\n".join(
        [
            BEGIN,
            f"From the last whole run, `signoff run {config}`{place} (signoff {version}), verdict "
            f"SIGNOFF {verdict} for `{name}`. Each corner's column gives the value there, or its "
            "spread over mismatch samples and signals. Every bench simulates the extracted "
            "`cal_array` (`build/extracted/cal_array.spice`, from `make layout`) with the "
            "schematics of the other cells. The view column gives signoff's own label for that "
            "configuration, which is schematic. The noise row is an estimate from `.noise`. "
            "Rows that are not met are listed with their reasons in `signoff/pending`.",
            "",
            *table,
            END,
        ]
    )


def rewrite(readme_text, new_section, begin=BEGIN, end=END):
    """The README with the section between the begin and end markers replaced."""
    if readme_text.count(begin) != 1 or readme_text.count(end) != 1:
        raise ValueError(f"README must hold exactly one {begin} ... {end} section")
    head, rest = readme_text.split(begin)
    _, tail = rest.split(end)
    return head + new_section + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "semicap_trim"))
    parser.add_argument("--config", default="signoff/semicap_trim.toml")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    parser.add_argument("--where", default="", help="where the run was made, for example the commit")
    args = parser.parse_args(argv)
    run = Path(args.run)
    name, verdict, version = read_verdict(run / "report.json")
    table = corner_table(read_table(run / "spec" / "table.md"), row_names(ROOT / args.config),
                         read_values(run / "spec" / "values.csv"))
    readme = Path(args.readme)
    readme.write_text(rewrite(readme.read_text(), section(name, verdict, version, table, args.config, args.where)))
    print(f"README results from {run}: SIGNOFF {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
