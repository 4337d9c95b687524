#!/usr/bin/env python3
"""Simulator cost of the whole-circuit transients in an ngspice log."""

import math
import os
import re
import sys
from pathlib import Path

# ngspice's rusage lines and the echo of benches/transient.inc
FIELDS = {
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient analysis time": "cpu_s",
}
RUSAGE = re.compile(r"^\s*(Accepted timepoints|Rejected timepoints|Transient iterations|Transient analysis time)\s*=\s*(.*?)\s*$")
SPAN = re.compile(r"^\s*transient_us\s*=\s*(.*?)\s*$")


class CostError(ValueError):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise CostError(f"not a number: {line.strip()!r}") from error
    if not math.isfinite(value) or value < 0:
        raise CostError(f"not a finite count: {line.strip()!r}")
    return value


def parse(text):
    """One dict per transient, each with the four rusage counts and its simulated span in us.

    The counts of one circuit accumulate over its transients, so a deck that runs several must
    reset the circuit between them for the sums to hold.
    """
    blocks, spans = [], []
    current = {}
    for line in text.splitlines():
        match = RUSAGE.match(line)
        if match:
            key = FIELDS[match.group(1)]
            if key in current:
                raise CostError(f"rusage block without {', '.join(sorted(set(FIELDS.values()) - set(current)))}")
            current[key] = number(match.group(2), line)
            if len(current) == len(FIELDS):
                blocks.append(current)
                current = {}
            continue
        match = SPAN.match(line)
        if match:
            if current:
                raise CostError("transient_us inside an rusage block")
            spans.append(number(match.group(1), line))
    if current:
        raise CostError(f"rusage block without {', '.join(sorted(set(FIELDS.values()) - set(current)))}")
    if not blocks:
        raise CostError("no rusage block")
    if len(blocks) != len(spans):
        raise CostError(f"{len(blocks)} rusage blocks against {len(spans)} transient_us lines")
    for block, span in zip(blocks, spans):
        if span <= 0:
            raise CostError(f"transient of {span} us")
        block["span_us"] = span
    return blocks


def totals(blocks):
    accepted = sum(block["accepted"] for block in blocks)
    rejected = sum(block["rejected"] for block in blocks)
    cpu = sum(block["cpu_s"] for block in blocks)
    span = sum(block["span_us"] for block in blocks)
    return {
        "cost_timepoints": accepted,
        "cost_rejected": rejected,
        "cost_cpu_s": cpu,
        "cost_cpu_s_per_us": cpu / span,
        "cost_timepoints_per_us": accepted / span,
    }


def report(figures):
    lines = []
    for name, value in figures.items():
        if name in ("cost_timepoints", "cost_rejected"):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {value:.5g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: cost.py [LOG]", file=sys.stderr)
        return 2
    try:
        if argv:
            log = Path(argv[0])
        else:
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        figures = totals(parse(log.read_text(errors="replace")))
    except (CostError, KeyError, OSError) as error:
        print(f"cost failed: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
