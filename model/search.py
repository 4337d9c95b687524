"""The calibration search of trim_ctrl, run on a model part."""

from dataclasses import dataclass, field

from .readout import LAST_CODE, dither_levels, selects


@dataclass
class Result:
    code_sign: int
    magnitude: int
    duty: int
    out_of_range: bool
    residual_ff: float
    decisions: list = field(default_factory=list)


def window(part, sign, magnitude, duty):
    residuals = [part.cycle_residual_ff(*selects(sign, level)) for level in dither_levels(magnitude, duty)]
    return part.window_decision(residuals)


def search(part):
    decisions = []

    # sign at code 0
    first = window(part, 0, 0, 0)
    decisions.append(first)
    sign = 0 if first else 1

    # five coarse bits, each kept while the residual stays on the side it started from
    magnitude = 16
    for index in range(1, 6):
        decision = window(part, sign, magnitude, 0)
        decisions.append(decision)
        if decision != first:
            magnitude &= ~(1 << (5 - index))
        if index != 5:
            magnitude |= 1 << (4 - index)

    # no code 32, so no duty search above code 31
    if magnitude == LAST_CODE:
        return Result(sign, magnitude, 0, True, part.readout_residual_ff(sign, magnitude, 0), decisions)

    # four duty bits between codes c and c + 1
    duty = 8
    for index in range(6, 10):
        decision = window(part, sign, magnitude, duty)
        decisions.append(decision)
        if decision != first:
            duty &= ~(1 << (9 - index))
        if index != 9:
            duty |= 1 << (8 - index)

    return Result(sign, magnitude, duty, False, part.readout_residual_ff(sign, magnitude, duty), decisions)
