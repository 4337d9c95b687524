import math

import numpy as np
import pytest

from model import parameters, readout, search

UNIT_FF = 9.3
DUTY_STEP_FF = UNIT_FF / 16


def ideal(**changes):
    """Nominal array with every error term off and a gain too high to matter."""
    values = dict(su_injection_ff=0.0, so_injection_ff=0.0, leakage_pa=0.0, movement_readout_mv=0.0,
                  movement_window_mv=0.0, movement_per_ff_mv=0.0, sense_asymmetry_ff=0.0, ota_offset_mv=0.0,
                  comparator_offset_mv=0.0, ota_gain=1e12)
    values.update(changes)
    return parameters.nominal().replace(**values)


def trim(mismatch_ff, values=None):
    return search.search(readout.Part(values or ideal(), mismatch_ff))


# decoder and sides
@pytest.mark.parametrize("level, word", [(0, 0), (5, 0b000101), (7, 0b000111), (8, 0b001000), (16, 0b011000),
                                         (23, 0b011111), (24, 0b111000), (31, 0b111111)])
def test_select_word_follows_the_decoder(level, word):
    assert readout.select_word(level) == word


def test_sign_zero_puts_units_on_side_n():
    assert readout.selects(0, 3) == (0, 3)
    assert readout.selects(1, 3) == (3, 0)


def test_no_level_above_31():
    with pytest.raises(ValueError):
        readout.select_word(32)


def test_units_on_side_n_subtract_and_on_side_p_add():
    part = readout.Part(ideal(), 100.0)
    assert part.cycle_residual_ff(0, 0b001000) == pytest.approx(100 - 8 * UNIT_FF)
    assert part.cycle_residual_ff(0b000011, 0) == pytest.approx(100 + 3 * UNIT_FF)


def test_dither_puts_duty_cycles_on_the_next_code():
    assert readout.dither_levels(21, 3) == [22] * 3 + [21] * 13
    assert readout.dither_levels(31, 5) == [31] * 16


# known answers of the search
@pytest.mark.parametrize("mismatch_ff", np.linspace(-240, 240, 97) + 0.37)
def test_ideal_array_ends_within_one_duty_step_on_the_starting_side(mismatch_ff):
    # The search keeps the largest trial that leaves the residual on its starting side, so the
    # bound is a whole duty step, not half of one.
    result = trim(mismatch_ff)
    assert not result.out_of_range
    assert abs(result.residual_ff) <= DUTY_STEP_FF
    assert math.copysign(1, result.residual_ff) == math.copysign(1, mismatch_ff)


def test_known_trim_of_200_ff():
    result = trim(200)
    assert (result.code_sign, result.magnitude, result.duty) == (0, 21, 8)
    assert result.residual_ff == pytest.approx(200 - (21 + 8 / 16) * UNIT_FF)


def test_small_mismatch_by_hand():
    # 5 fF: every coarse trial overshoots, then duties 8 (kept), 12, 10 and 9 (dropped)
    result = trim(5)
    assert result.decisions == [1, 0, 0, 0, 0, 0, 1, 0, 0, 0]
    assert (result.code_sign, result.magnitude, result.duty) == (0, 0, 8)
    assert result.residual_ff == pytest.approx(5 - 8 * DUTY_STEP_FF)


@pytest.mark.parametrize("mismatch_ff", [123.4, 37.1, 200.0, 2.2])
def test_swapped_mismatch_swaps_the_sign_only(mismatch_ff):
    plus, minus = trim(mismatch_ff), trim(-mismatch_ff)
    assert (plus.code_sign, minus.code_sign) == (0, 1)
    assert (plus.magnitude, plus.duty) == (minus.magnitude, minus.duty)
    assert plus.residual_ff == pytest.approx(-minus.residual_ff)


def test_code_31_stops_out_of_range_without_duty():
    result = trim(300)
    assert (result.magnitude, result.duty, result.out_of_range) == (31, 0, True)
    assert len(result.decisions) == 6
    assert result.residual_ff == pytest.approx(300 - 31 * UNIT_FF)


def test_code_30_still_searches_the_duty():
    result = trim(30.4 * UNIT_FF)
    assert (result.magnitude, result.out_of_range) == (30, False)
    assert len(result.decisions) == 10


# terms
def test_doubled_leakage_doubles_its_term():
    base = readout.Part(ideal(leakage_pa=0.0), 0.0).cycle_residual_ff(0, 0)
    single = readout.Part(ideal(leakage_pa=30.0), 0.0).cycle_residual_ff(0, 0) - base
    double = readout.Part(ideal(leakage_pa=60.0), 0.0).cycle_residual_ff(0, 0) - base
    assert single == pytest.approx(30e-12 * 500e-9 / 0.6 * 1e15)
    assert double == pytest.approx(2 * single)


def test_s_o_charge_counts_in_windows_only():
    part = readout.Part(ideal(so_injection_ff=0.4), 0.0)
    assert part.cycle_residual_ff(0, 0, mode="window") == pytest.approx(0.4)
    assert part.cycle_residual_ff(0, 0, mode="readout") == pytest.approx(0.0)


def test_ota_offset_weighs_less_in_a_window_than_in_readout():
    # gain 1 in both modes: 3 mV on a window of 16 cycles at 600 mV on 250 fF is 0.078125 fF a cycle
    part = readout.Part(ideal(ota_offset_mv=3.0), 0.0)
    window = part.window_residual_ff([0.0] * 16)
    assert part.window_output_mv([0.0] * 16) == pytest.approx(3.0)
    assert window == pytest.approx(0.078125)
    assert part.readout_residual_ff(0, 0, 0) == pytest.approx(3 / 12)
    # what the window's null leaves in readout: about 0.057 fF a millivolt
    assert 0.05 < (part.readout_residual_ff(0, 0, 0) - window) / 3 < 0.06


def test_movement_scales_the_mass_driven_charge():
    part = readout.Part(ideal(movement_window_mv=6.0, movement_readout_mv=-12.0), 50.0)
    assert part.cycle_residual_ff(0, 0) == pytest.approx(50 * (1 - 6 / 600))
    assert part.cycle_residual_ff(0, 0, mode="readout") == pytest.approx(50 * (1 + 12 / 600))


def test_selected_array_lifts_the_common_mode():
    part = readout.Part(ideal(movement_readout_mv=-20.0, movement_per_ff_mv=0.3), 0.0)
    assert part.movement_mv(0, 0b001000, "readout") == pytest.approx(-20 + 0.3 * 74.4 / 2)
    assert part.movement_mv(0b000011, 0b001000, "readout") == pytest.approx(-20 + 0.3 * (74.4 + 27.9) / 2)


def test_idle_bottom_plates_turn_the_move_into_charge():
    # 60 fF on an idle n3 bottom plate and a 20 mV fall: 2 fF toward side n, gone once n3 is selected
    values = ideal(movement_readout_mv=-20.0, bottom_n_ff=(0.0, 0.0, 0.0, 60.0, 0.0, 0.0))
    idle = readout.Part(values, 0.0).cycle_residual_ff(0, 0, mode="readout")
    assert idle == pytest.approx(-60 * 20 / 600)
    part = readout.Part(values, 8 * UNIT_FF)
    assert part.cycle_residual_ff(0, 0b001000, mode="readout") == pytest.approx(0.0, abs=1e-12)
    assert part.node_asymmetry_ff(0, 0) == pytest.approx(-60)
    assert part.node_asymmetry_ff(0b001000, 0) == pytest.approx(-60)


def test_sense_asymmetry_with_the_move():
    part = readout.Part(ideal(movement_readout_mv=-30.0, sense_asymmetry_ff=20.0), 0.0)
    assert part.cycle_residual_ff(0, 0, mode="readout") == pytest.approx(20 * 30 / 600)


def test_comparator_offset_moves_the_decision():
    values = ideal(comparator_offset_mv=2.0)
    part = readout.Part(values, 0.0)
    # 16 cycles of 0.05 fF give about 1.9 mV on 250 fF, below the 2 mV offset
    assert part.window_decision([0.05] * 16) == 0
    assert part.window_decision([0.06] * 16) == 1
    assert readout.Part(ideal(), 0.0).window_decision([0.05] * 16) == 1
    assert readout.Part(ideal(), 0.0).window_decision([-0.05] * 16) == 0


def test_finite_gain_weighs_early_cycles_less():
    part = readout.Part(ideal(ota_gain=100.0), 0.0)
    early = part.window_output_mv([1.0] + [0.0] * 15)
    late = part.window_output_mv([0.0] * 15 + [1.0])
    assert 0 < early < late


def test_kt_c_noise_of_the_summing_nodes():
    part = readout.Part(ideal(ota_noise_factor=1.0, temperature_c=26.85), 0.0)
    assert part.sample_noise_ff() == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 * 2.3e-12) / 0.6 * 1e15)


def test_finite_gain_comes_out_of_the_feedback_capacitance():
    # 600 mV / 12 mV/fF = 50 fF less 2300 fF / 4500 = 0.5111 fF, five times that in a window
    values = parameters.nominal()
    assert values.readout_feedback_ff == pytest.approx(49.48889, abs=1e-5)
    assert values.window_feedback_ff == pytest.approx(247.44444, abs=1e-5)


def test_droop_of_one_early_transfer_by_hand():
    # gain 100: C_w = 5 x (50 - 23) = 135 fF, droop 1 + 2300 / 13500 = 1.170370 a cycle, so 1 fF in
    # the first of 16 cycles leaves 600/135 / 1.170370^16 = 0.35867 mV
    part = readout.Part(ideal(ota_gain=100.0), 0.0)
    assert part.parameters.window_feedback_ff == pytest.approx(135.0)
    assert part.window_output_mv([1.0] + [0.0] * 15) == pytest.approx(0.35867, abs=1e-4)
    assert part.window_output_mv([0.0] * 15 + [1.0]) == pytest.approx(600 / 135 / 1.170370, abs=1e-4)


def quiet(**changes):
    """Nominal spreads with every drawn part term off, so only the noise named is drawn."""
    values = dict(unit_sigma_ff=0.0, su_injection_sigma_ff=0.0, so_injection_sigma_ff=0.0, leakage_sigma_pa=0.0,
                  ota_offset_sigma_mv=0.0, comparator_offset_sigma_mv=0.0, ota_noise_factor=0.0,
                  flicker_noise_ff=0.0)
    values.update(changes)
    return ideal(**values)


def test_kt_c_draw_every_cycle():
    # 2 kT C at 300 K on 2.3 pF over 0.6 V is 0.23005 fF, times the OTA's factor of 1.5
    part = readout.Part(quiet(ota_noise_factor=1.5, temperature_c=26.85), 0.0, np.random.default_rng(11))
    cycles = np.array([part.cycle_residual_ff(0, 0) for _ in range(4000)])
    assert np.std(cycles) == pytest.approx(1.5 * 0.23005, rel=0.04)
    assert abs(np.mean(cycles)) < 0.02
    # the draw is a new one each cycle, not one per part
    assert abs(np.corrcoef(cycles[:-1], cycles[1:])[0, 1]) < 0.1


def test_flicker_draw_in_each_readout_and_window():
    part = readout.Part(quiet(flicker_noise_ff=0.05), 0.0, np.random.default_rng(12))
    readouts = np.array([part.readout_residual_ff(0, 0, 0) for _ in range(2000)])
    assert np.std(readouts) == pytest.approx(0.05, rel=0.08)
    # in a window the draw is charge on the 250 fF: 0.05 fF x 600 / 250 = 0.12 mV
    windows = np.array([part.window_output_mv([0.0] * 16) for _ in range(2000)])
    assert np.std(windows) == pytest.approx(0.12, rel=0.08)


def test_noiseless_part_repeats_and_a_noisy_one_does_not():
    quiet_part = readout.Part(quiet(), 0.0, np.random.default_rng(13))
    assert quiet_part.readout_residual_ff(0, 0, 0) == quiet_part.readout_residual_ff(0, 0, 0) == 0.0
    noisy = readout.Part(quiet(ota_noise_factor=1.0), 0.0, np.random.default_rng(13))
    assert noisy.readout_residual_ff(0, 0, 0) != noisy.readout_residual_ff(0, 0, 0)


# parameter files
def test_nominal_loads_and_round_trips(tmp_path):
    values = parameters.nominal()
    path = tmp_path / "parameters.toml"
    path.write_text(parameters.dump(values))
    assert parameters.load(path) == values


def test_missing_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "nothing.toml")


def test_missing_key_fails(tmp_path):
    text = parameters.dump(parameters.nominal())
    path = tmp_path / "parameters.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("ota_gain")))
    with pytest.raises(parameters.ParameterError, match="ota_gain"):
        parameters.load(path)


@pytest.mark.parametrize("old, new", [("ota_gain = 4500", 'ota_gain = "high"'),
                                      ("bottom_n_ff = [0, ", "bottom_n_ff = [-1, "),
                                      ("ota_gain = 4500", "ota_gain = nan"),
                                      ("ota_gain = 4500", "ota_gain = true"),
                                      ("ota_gain = 4500", "ota_gain = -3"),
                                      ("ota_gain = 4500", "ota_gain = = 3"),
                                      ("steps_p_ff = [9.3, ", "steps_p_ff = [")])
def test_garbled_file_fails(tmp_path, old, new):
    text = parameters.dump(parameters.nominal())
    assert old in text
    path = tmp_path / "parameters.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_json_file_loads(tmp_path):
    import json
    from dataclasses import asdict
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({key: list(value) if isinstance(value, tuple) else value
                                for key, value in asdict(parameters.nominal()).items()}))
    assert parameters.load(path) == parameters.nominal()
