#!/usr/bin/env python3
"""Residual offset of 200 model parts across +/-240 fF of mismatch, before and after the search.

The PNG it writes (doc/figures/residual_histogram.png) is generated; run `make histogram` to remake it.
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import parameters as model_parameters  # noqa: E402
from model import readout, search  # noqa: E402

PARTS = 200
SPAN_FF = 240.0
SEED = 2026
LIMIT_FF = 1.5


def run(values, parts=PARTS, seed=SEED):
    """One row per part: mismatch, offset before trim, code, duty, flag and residual after trim."""
    rng = np.random.default_rng(seed)
    rows = []
    for mismatch in np.linspace(-SPAN_FF, SPAN_FF, parts):
        part = readout.Part(values, mismatch, rng)
        before = part.readout_residual_ff(0, 0, 0)
        result = search.search(part)
        rows.append({"mismatch_ff": float(mismatch), "before_ff": before, "code_sign": result.code_sign,
                     "magnitude": result.magnitude, "duty": result.duty, "out_of_range": int(result.out_of_range),
                     "after_ff": result.residual_ff})
    return rows


def summary(rows):
    after = np.array([row["after_ff"] for row in rows])
    return {"parts": len(rows),
            "beyond_limit": int(np.sum(np.abs(after) > LIMIT_FF)),
            "out_of_range": sum(row["out_of_range"] for row in rows),
            "after_max_ff": float(np.max(np.abs(after))),
            "after_sigma_ff": float(np.std(after))}


def plot(rows, figures, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    before = [row["before_ff"] for row in rows]
    after = [row["after_ff"] for row in rows]
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.hist(before, bins=24, color="0.6")
    left.set_xlabel("offset before trim (fF)")
    left.set_ylabel("parts")
    right.hist(after, bins=np.linspace(-LIMIT_FF, LIMIT_FF, 31), color="C0")
    for edge in (-LIMIT_FF, LIMIT_FF):
        right.axvline(edge, color="C3", linestyle="--", linewidth=1)
    right.set_xlabel("residual after trim (fF)")
    right.text(0.02, 0.97, f"beyond {LIMIT_FF} fF: {figures['beyond_limit']}\nout of range: {figures['out_of_range']}",
               transform=right.transAxes, va="top", fontsize=8)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", required=True, help="parameter file of a model bench run")
    parser.add_argument("--out", required=True, help="folder for the data")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--corner", default="", help="corner of the parameter file, for the title")
    args = parser.parse_args(argv)

    try:
        values = model_parameters.load(args.parameters)
    except model_parameters.ParameterError as error:
        print(f"histogram failed: {error}", file=sys.stderr)
        return 1
    rows = run(values)
    figures = summary(rows)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "residuals.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    if args.plot:
        corner = f"{args.corner}, " if args.corner else ""
        title = (f"Model, {PARTS} parts across +/-{SPAN_FF:g} fF, seed {SEED}, {corner}"
                 f"{values.temperature_c:g} C, steps and offsets drawn per part")
        plot(rows, figures, title, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
