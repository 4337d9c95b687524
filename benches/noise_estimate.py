#!/usr/bin/env python3
"""Input-referred noise estimate from the two frozen-phase spectra that benches/noise.sp writes.

Each output sample is v2 + a (v2 - v1), with v1 the summing-node voltage at the end of phase 1,
v2 the output at the end of phase 2 and a = C_s/C_f. In band, the OTA's input-referred noise
reaches the output through abs(1 + a (1 - exp(-j 2 pi f T)))^2, so its low-frequency part sees a
gain near 1. Noise above half the sampling rate folds into the band with the share band/(fs/2):
the phase-1 sample at gain a, the phase-2 sample as it is. Current noise into a summing node is
never integrated from the band's low edge on the feedback capacitor, because the real node is
reset every cycle; it enters only through the folded samples.
"""

import cmath
import math
import os
import re
import sys
from pathlib import Path

BAND_LOW = 1.0
BAND_HIGH = 10e3
SAMPLE_RATE = 1e6
FOLD_LOW = SAMPLE_RATE/2
FOLD_SHARE = BAND_HIGH/FOLD_LOW
# The two samples of a cycle lie half a period apart. The full period over-states the flicker
# that CDS leaves near the band edge, so the estimate errs high.
DELAY = 1/SAMPLE_RATE
# the phase-2 noise gain 1 + a is read where it is flat
GAIN_FREQUENCY = 1e3

COLUMNS = ("frequency", "inoise_spectrum", "onoise_spectrum")
SCALE = re.compile(r"^\s*scale_factor_mv_per_ff\s*=\s*(\S+)\s*$")


class EstimateError(ValueError):
    pass


def read_spectra(path):
    """frequency, input-referred and output densities (V/sqrt(Hz)) from an ngspice wrdata file."""
    lines = [line for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise EstimateError(f"{path}: empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise EstimateError(f"{path}: columns {' '.join(header)}, expected {' '.join(COLUMNS)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise EstimateError(f"{path}: row {line.strip()!r}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError as error:
            raise EstimateError(f"{path}: row {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row) or row[0] <= 0 or min(row[1:]) < 0:
            raise EstimateError(f"{path}: row {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise EstimateError(f"{path}: fewer than two frequencies")
    frequency = [row[0] for row in rows]
    if any(high <= low for low, high in zip(frequency, frequency[1:])):
        raise EstimateError(f"{path}: frequencies not rising")
    return frequency, [row[1] for row in rows], [row[2] for row in rows]


def read_scale(path):
    for line in Path(path).read_text(errors="replace").splitlines():
        match = SCALE.match(line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError as error:
                raise EstimateError(f"{path}: scale factor {match.group(1)!r}") from error
            if not math.isfinite(value) or value <= 0:
                raise EstimateError(f"{path}: scale factor {value}")
            return value
    raise EstimateError(f"{path}: no scale factor")


def density_at(frequency, density, f):
    """Log-log interpolation of a density between its samples."""
    if not frequency[0] <= f <= frequency[-1]:
        raise EstimateError(f"{f:g} Hz outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    for index in range(1, len(frequency)):
        if frequency[index] >= f:
            f0, f1 = frequency[index - 1], frequency[index]
            d0, d1 = density[index - 1], density[index]
            if d0 <= 0 or d1 <= 0:
                return d0 + (d1 - d0)*(f - f0)/(f1 - f0)
            share = math.log(f/f0)/math.log(f1/f0)
            return math.exp(math.log(d0) + share*math.log(d1/d0))
    return density[-1]


def integrate(frequency, density, low, high, weight=None):
    """Integral of density^2 * weight(f) from low to high, in V^2.

    The trapezoid rule runs over log(f) on f * density^2, which is exact for 1/f noise.
    """
    if high is None:
        high = frequency[-1]
    points = [low] + [f for f in frequency if low < f < high] + [high]
    values = []
    for f in points:
        power = density_at(frequency, density, f)**2
        values.append(f*power*(weight(f) if weight else 1.0))
    total = 0.0
    for index in range(1, len(points)):
        step = math.log(points[index]/points[index - 1])
        total += step*(values[index] + values[index - 1])/2
    return total


def cds_transfer(ratio, delay=DELAY):
    def weight(f):
        return abs(1 + ratio*(1 - cmath.exp(-2j*math.pi*f*delay)))**2
    return weight


def estimate(phase1, phase2, scale_mv_per_ff):
    """Parts of the estimate in fF, from (frequency, inoise, onoise) of each phase.

    phase1: OTA in unity gain through S_u, output at the summing nodes, input at the OTA input.
    phase2: integrating, output at the OTA outputs, same input.
    """
    frequency2, inoise2, onoise2 = phase2
    gain = density_at(frequency2, onoise2, GAIN_FREQUENCY)/density_at(frequency2, inoise2, GAIN_FREQUENCY)
    ratio = gain - 1
    if ratio <= 0:
        raise EstimateError(f"phase-2 noise gain {gain:g} gives no summing-node capacitance")

    frequency1, inoise1, onoise1 = phase1
    band = integrate(frequency1, inoise1, BAND_LOW, BAND_HIGH, cds_transfer(ratio))
    sampled1 = ratio**2*integrate(frequency1, onoise1, FOLD_LOW, None)*FOLD_SHARE
    sampled2 = integrate(frequency2, onoise2, FOLD_LOW, None)*FOLD_SHARE

    scale = scale_mv_per_ff*1e-3
    return {
        "cs_over_cf": ratio,
        "cds_band_ff": math.sqrt(band)/scale,
        "phase1_sampled_ff": math.sqrt(sampled1)/scale,
        "phase2_sampled_ff": math.sqrt(sampled2)/scale,
        "input_noise_ff": math.sqrt(band + sampled1 + sampled2)/scale,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: noise_estimate.py [FOLDER]", file=sys.stderr)
        return 2
    try:
        folder = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_DIR"])
        figures = estimate(
            read_spectra(folder/"noise_phase1.txt"),
            read_spectra(folder/"noise_phase2.txt"),
            read_scale(folder/"noise_scale.txt"),
        )
    except (EstimateError, KeyError, OSError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
