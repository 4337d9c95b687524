#!/usr/bin/env python3
"""Rewrites the README results table from the last whole sign-off run."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
VERDICTS = {"PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"}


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


def section(name, verdict, version, table, config, where=""):
    place = f" {where}" if where else ""
    return "\n".join(
        [
            BEGIN,
            f"From the last whole run, `signoff run {config}`{place} (signoff {version}), verdict "
            f"SIGNOFF {verdict} for `{name}`. Every figure comes from the schematic, because no block "
            "is drawn yet, and the noise row is an estimate from `.noise`. Rows that are not met "
            "are listed with their reasons in `signoff/pending`.",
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
    table = read_table(run / "spec" / "table.md")
    readme = Path(args.readme)
    readme.write_text(rewrite(readme.read_text(), section(name, verdict, version, table, args.config, args.where)))
    print(f"README results from {run}: SIGNOFF {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
