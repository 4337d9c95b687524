"""Model parameters: one flat TOML or JSON file of numbers, and lists of six numbers, one per group."""

import json
import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

NOMINAL = Path(__file__).resolve().parent / "nominal.toml"
GROUPS = 6
CODES = 32


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    vref_v: float
    temperature_c: float
    scale_mv_per_ff: float
    feedback_ratio: float
    summing_node_ff: float
    ota_gain: float
    window_loss: float
    window_loss_cubic: float
    window_loss_span_mv: float
    steps_p_ff: tuple
    steps_n_ff: tuple
    bottom_p_ff: tuple
    bottom_n_ff: tuple
    sense_asymmetry_ff: float
    unit_sigma_ff: float
    su_injection_ff: float
    su_injection_sigma_ff: float
    so_injection_ff: float
    so_injection_sigma_ff: float
    leakage_pa: float
    leakage_sigma_pa: float
    leakage_time_ns: float
    movement_readout_mv: float
    movement_window_mv: float
    movement_per_ff_mv: float
    readout_move_p_mv: tuple
    readout_move_n_mv: tuple
    window_move_p_mv: tuple
    window_move_n_mv: tuple
    ota_offset_mv: float
    ota_offset_sigma_mv: float
    comparator_offset_mv: float
    comparator_offset_sigma_mv: float
    ota_noise_factor: float
    flicker_noise_ff: float

    # derived capacitances
    @property
    def readout_feedback_ff(self):
        """Feedback capacitance that gives the readout scale factor, finite gain taken out."""
        # vref/s = C_f (1 + C_node/(A C_f)) = C_f + C_node/A
        return self.vref_v * 1000 / self.scale_mv_per_ff - self.summing_node_ff / self.ota_gain

    @property
    def window_feedback_ff(self):
        return self.readout_feedback_ff * self.feedback_ratio

    def replace(self, **changes):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values.update(changes)
        return from_mapping(values, "replace")


GROUP_LISTS = ("steps_p_ff", "steps_n_ff", "bottom_p_ff", "bottom_n_ff")
CODE_LISTS = ("readout_move_p_mv", "readout_move_n_mv", "window_move_p_mv", "window_move_n_mv")
POSITIVE = ("vref_v", "scale_mv_per_ff", "feedback_ratio", "summing_node_ff", "ota_gain", "leakage_time_ns",
            "window_loss_span_mv")
SIGMAS = ("unit_sigma_ff", "su_injection_sigma_ff", "so_injection_sigma_ff", "leakage_sigma_pa",
          "ota_offset_sigma_mv", "comparator_offset_sigma_mv", "ota_noise_factor", "flicker_noise_ff")


def number(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {name} is not finite: {value!r}")
    return float(value)


def from_mapping(data, where):
    values = {}
    for field in fields(Parameters):
        if field.name not in data:
            raise ParameterError(f"{where}: no {field.name}")
        value = data[field.name]
        if field.name in GROUP_LISTS:
            if not isinstance(value, (list, tuple)) or len(value) != GROUPS:
                raise ParameterError(f"{where}: {field.name} must hold {GROUPS} numbers")
            value = tuple(number(step, field.name, where) for step in value)
            if field.name.startswith("steps_") and any(step <= 0 for step in value):
                raise ParameterError(f"{where}: {field.name} holds a step that is not positive")
            if any(step < 0 for step in value):
                raise ParameterError(f"{where}: {field.name} holds a negative capacitance")
        elif field.name in CODE_LISTS:
            if not isinstance(value, (list, tuple)) or len(value) != CODES:
                raise ParameterError(f"{where}: {field.name} must hold {CODES} numbers")
            value = tuple(number(move, field.name, where) for move in value)
            if value[0] != 0:
                raise ParameterError(f"{where}: {field.name} departs from the line at code 0")
        else:
            value = number(value, field.name, where)
        values[field.name] = value
    for name in POSITIVE:
        if values[name] <= 0:
            raise ParameterError(f"{where}: {name} must be positive, not {values[name]}")
    if not values["window_loss"] > -0.5:
        raise ParameterError(f"{where}: window_loss {values['window_loss']} would grow the window output")
    for name in SIGMAS:
        if values[name] < 0:
            raise ParameterError(f"{where}: {name} must not be negative, not {values[name]}")
    return Parameters(**values)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from error
    try:
        if path.suffix == ".json":
            data = json.loads(text)
        else:
            data = tomllib.loads(text)
    except (ValueError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    return from_mapping(data, str(path))


def nominal():
    return load(NOMINAL)


def dump(parameters):
    """TOML text of a parameter set, the form that load reads."""
    lines = []
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, tuple):
            lines.append(f"{field.name} = [{', '.join(f'{step:.6g}' for step in value)}]")
        else:
            lines.append(f"{field.name} = {value:.8g}")
    return "\n".join(lines) + "\n"
