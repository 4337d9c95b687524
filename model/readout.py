"""One part of the readout: the charge each integrating cycle leaves, and the comparator's reading of a window."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
UNITS = (1, 2, 4, 8, 8, 8)
ALL_GROUPS = 0b111111
WINDOW_CYCLES = 16
LAST_CODE = 31
CODES = LAST_CODE + 1


def select_word(level):
    """Six select bits of a code as trim_ctrl decodes it: 1, 2 and 4 units, then three eights as a thermometer."""
    if not 0 <= level <= LAST_CODE:
        raise ValueError(f"level {level} is outside 0 to {LAST_CODE}")
    eights = level >> 3
    return (level & 7) | (eights >= 1) << 3 | (eights >= 2) << 4 | (eights == 3) << 5


def selects(sign, level):
    """(sel_p, sel_n) of a sign and level; sign 0 puts the units on side n."""
    word = select_word(level)
    return (word, 0) if sign else (0, word)


def dither_levels(magnitude, duty):
    """Level of each count 0 to 15: code c + 1 while the count is below the duty, never above code 31."""
    return [magnitude + 1 if count < duty and magnitude != LAST_CODE else magnitude for count in range(WINDOW_CYCLES)]


def level_of(word):
    """Code of a select word, the inverse of select_word."""
    eights = word >> 3
    if not 0 <= word <= ALL_GROUPS or eights not in (0, 1, 3, 7):
        raise ValueError(f"select word {word:#b} is no code")
    return (word & 7) + 8 * (0, 1, None, 2, None, None, None, 3)[eights]


def selected(word, steps):
    return sum(step for bit, step in enumerate(steps) if word >> bit & 1)


class Part:
    """A part at one corner with its electrode mismatch (C_P - C_N, fF).

    Without an rng the part is nominal and noiseless. With one, it draws its own step errors,
    injections, leakage and offsets once, and noise every cycle and window.
    """

    def __init__(self, parameters, mismatch_ff, rng=None):
        self.parameters = p = parameters
        self.mismatch_ff = float(mismatch_ff)
        self.rng = rng

        # one draw per part, always in this order
        def draw(sigma, count=None):
            if rng is None:
                return 0.0 if count is None else np.zeros(count)
            return rng.normal(0.0, sigma, count)

        group_sigma = p.unit_sigma_ff * np.sqrt(UNITS)
        self.steps_p_ff = np.array(p.steps_p_ff) + draw(1.0, len(UNITS)) * group_sigma
        self.steps_n_ff = np.array(p.steps_n_ff) + draw(1.0, len(UNITS)) * group_sigma
        self.su_injection_ff = p.su_injection_ff + draw(p.su_injection_sigma_ff)
        self.so_injection_ff = p.so_injection_ff + draw(p.so_injection_sigma_ff)
        self.leakage_pa = p.leakage_pa + draw(p.leakage_sigma_pa)
        self.ota_offset_mv = p.ota_offset_mv + draw(p.ota_offset_sigma_mv)
        self.comparator_offset_mv = p.comparator_offset_mv + draw(p.comparator_offset_sigma_mv)

    # terms of one cycle, equivalent capacitance in fF
    def array_ff(self, sel_p, sel_n):
        return selected(sel_p, self.steps_p_ff) - selected(sel_n, self.steps_n_ff)

    def leakage_ff(self):
        """Differential leakage into the summing nodes over the integrating phase."""
        return self.leakage_pa * self.parameters.leakage_time_ns * 1e-6 / self.parameters.vref_v

    def movement_mv(self, sel_p, sel_n, mode):
        """Common-mode move of the summing nodes over phase 2: more selected array steps them further up.

        A straight line in the selected capacitance, and each side's own departure from it at the code.
        """
        p = self.parameters
        start = p.movement_window_mv if mode == "window" else p.movement_readout_mv
        driven = selected(sel_p, self.steps_p_ff) + selected(sel_n, self.steps_n_ff)
        departure_p = p.window_move_p_mv if mode == "window" else p.readout_move_p_mv
        departure_n = p.window_move_n_mv if mode == "window" else p.readout_move_n_mv
        return start + p.movement_per_ff_mv * driven / 2 + departure_p[level_of(sel_p)] + departure_n[level_of(sel_n)]

    def node_asymmetry_ff(self, sel_p, sel_n):
        """Capacitance to ground of summing node p less node n: own wiring and the idle groups' bottom plates."""
        p = self.parameters
        idle_p = selected(ALL_GROUPS ^ sel_p, p.bottom_p_ff)
        idle_n = selected(ALL_GROUPS ^ sel_n, p.bottom_n_ff)
        return p.sense_asymmetry_ff + idle_p - idle_n

    def sample_noise_ff(self):
        """kT/C of both summing nodes, sampled at the end of phase 1, with the OTA's own share."""
        p = self.parameters
        kelvin = p.temperature_c + 273.15
        charge = math.sqrt(2 * BOLTZMANN * kelvin * p.summing_node_ff * 1e-15)
        return p.ota_noise_factor * charge / p.vref_v * 1e15

    def cycle_residual_ff(self, sel_p, sel_n, mode="window"):
        """Charge of one integrating cycle over vref, in fF of signal.

        The mass-driven capacitance (mismatch and selected units) steps by vref less the summing
        nodes' move, the capacitance to ground by the move alone. The signal, like the scale
        factor read from it, has no part in the move.
        """
        if mode not in ("window", "readout"):
            raise ValueError(f"mode {mode!r} is neither window nor readout")
        vref_mv = self.parameters.vref_v * 1000
        move = self.movement_mv(sel_p, sel_n, mode)
        imbalance = self.mismatch_ff + self.array_ff(sel_p, sel_n)
        residual = imbalance * (1 - move / vref_mv) - self.node_asymmetry_ff(sel_p, sel_n) * move / vref_mv
        residual += self.su_injection_ff + self.leakage_ff()
        if mode == "window":
            # S_o leaves its charge on the floating fb in a window only; the readout reset removes it
            residual += self.so_injection_ff
        if self.rng is not None:
            residual += self.rng.normal(0.0, self.sample_noise_ff())
        return residual

    # window and readout
    def window_droop(self):
        """Factor by which finite gain cuts the held window output in each cycle."""
        p = self.parameters
        return 1 + p.summing_node_ff / (p.ota_gain * p.window_feedback_ff)

    def window_loss_mv(self, output_mv):
        """Held output that the window itself loses in the next cycle, beyond finite gain.

        The cube is read over outputs up to the span, and held there beyond it, because it would
        otherwise run away in the coarse windows, whose outputs reach the rails.
        """
        p = self.parameters
        within = min(max(output_mv, -p.window_loss_span_mv), p.window_loss_span_mv)
        return p.window_loss * output_mv + p.window_loss_cubic * within ** 3

    def window_output_mv(self, residuals_ff):
        """Held output after the window's transfers, each one cut by the droop and loss of the cycles after it."""
        p = self.parameters
        per_ff_mv = p.vref_v * 1000 / p.window_feedback_ff
        droop = self.window_droop()
        output_mv = 0.0
        for residual in np.asarray(residuals_ff, dtype=float):
            output_mv = (output_mv - self.window_loss_mv(output_mv) + residual * per_ff_mv) / droop
        if self.rng is not None:
            output_mv += self.rng.normal(0.0, p.flicker_noise_ff) * per_ff_mv
        return output_mv + self.ota_offset_mv

    def window_decision(self, residuals_ff):
        return int(self.window_output_mv(residuals_ff) - self.comparator_offset_mv > 0)

    def window_residual_ff(self, residuals_ff):
        """Window output as equivalent capacitance per cycle, as the trim bench reads it."""
        p = self.parameters
        return self.window_output_mv(residuals_ff) * p.window_feedback_ff / (len(residuals_ff) * p.vref_v * 1000)

    def readout_residual_ff(self, sign, magnitude, duty):
        """16-cycle readout average of a code and duty: the charge, and the OTA offset at gain 1."""
        p = self.parameters
        cycles = [self.cycle_residual_ff(*selects(sign, level), mode="readout")
                  for level in dither_levels(magnitude, duty)]
        residual = float(np.mean(cycles)) + self.ota_offset_mv / p.scale_mv_per_ff
        if self.rng is not None:
            residual += self.rng.normal(0.0, p.flicker_noise_ff)
        return residual
