import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_bench  # noqa: E402
import runner  # noqa: E402
from model import readout  # noqa: E402

GROUPS_FF = [9.2, 18.7, 37.1, 74.6, 74.0, 75.1]


def ceq_of(groups):
    return [sum(step for bit, step in enumerate(groups) if readout.select_word(code) >> bit & 1)
            for code in range(32)]


def test_group_steps_recover_the_groups():
    steps, misfit = model_bench.group_steps(ceq_of(GROUPS_FF))
    assert steps == pytest.approx(GROUPS_FF)
    assert misfit == pytest.approx(0, abs=1e-9)


def test_group_steps_report_a_code_off_the_fit():
    ceq = ceq_of(GROUPS_FF)
    ceq[13] += 0.8
    _, misfit = model_bench.group_steps(ceq)
    assert 0.2 < misfit < 0.8


def test_group_steps_need_every_code():
    with pytest.raises(runner.BenchError):
        model_bench.group_steps(ceq_of(GROUPS_FF)[:31])


@pytest.mark.parametrize("pairs, error", [([(0.1, 0.3), (0.2, -0.5)], 0.7), ([(0.2, -0.5), (0.1, 0.3)], 0.7),
                                          ([(-0.4, 0.1), (0.3, 0.25)], 0.5), ([(0.3, 0.25), (-0.4, 0.1)], 0.5)])
def test_agreement_takes_the_worst_distance(pairs, error):
    assert model_bench.agreement_error(pairs) == pytest.approx(error)


def test_agreement_without_residuals_fails():
    with pytest.raises(runner.BenchError):
        model_bench.agreement_error([])


def test_labels_of_the_mismatches():
    assert (model_bench.label(200), model_bench.label(-150), model_bench.label(-12.5)) == ("200", "m150", "m12p5")


PARASITICS = ([10.0, 30.0, 44.0, 68.0, 88.0, 75.0], [9.6, 29.0, 42.0, 65.0, 89.0, 73.0], 20.0)


def decaying(kept, added, cubic=0.0, cycles=16):
    """Window outputs after each transfer of a window that keeps a share of its output and of its cube."""
    outputs, level = [], 0.0
    for _ in range(cycles):
        level = kept * level + cubic * level ** 3 + added
        outputs.append(level)
    return outputs


def figures(window_mv, drift=0.0, charge_mv=1.2, vos=0.5, scale=12.0, code8_mv=0.5, move_code8=-10.0, code7_mv=0.5,
            code8_p_mv=0.5, code7_p_mv=0.5, kept=0.97, cubic=0.0):
    steps = {f"ceq_{side}{code}_ff": value for side in "pn" for code, value in enumerate(ceq_of(GROUPS_FF))}
    steps["mass_step_mv"] = 599.4
    block = {"ota_offset_mv": vos, "readout_charge_mv": charge_mv, "scale_factor_mv_per_ff": scale,
             "ota_gain": 3000.0, "movement_readout_mv": -20.0, "movement_window_mv": -21.0,
             "window_output_mv": window_mv, "held_drift_mv_per_us": drift, "code8_output_mv": code8_mv,
             "movement_code8_mv": move_code8, "code7_output_mv": code7_mv, "code8_p_output_mv": code8_p_mv,
             "code7_p_output_mv": code7_p_mv, "movement_code8_p_mv": move_code8}
    block.update({f"window_step{cycle}_mv": value for cycle, value in enumerate(decaying(kept, 2.0, cubic))})
    swings = [{f"window_step{cycle}_mv": value for cycle, value in enumerate(decaying(kept, added, cubic))}
              for added in (21.0, -17.0)]
    return steps, block, swings, {"comparator_offset_mv": 2.0}, NOISE, PARASITICS


NOISE = {"cds_band_ff": 0.03, "phase1_sampled_ff": 0.012, "phase2_sampled_ff": 0.016}


def derive(*runs):
    return model_bench.parameters_from_runs(*runs, vref_v=0.6, temperature_c=27)


def test_s_o_charge_from_a_window_by_hand():
    # No move at code 0 and a gain of 1e9: 16 cycles of 0.1 fF (S_u) and 0.25 fF (S_o) on
    # 250 fF give 16 x 0.35 x 600 / 250 = 13.44 mV, and the OTA offset adds its 0.5 mV.
    steps, block, swings, comparator, noise, parasitics = figures(13.94, move_code8=10.0, kept=1.0)
    block.update(movement_readout_mv=0.0, movement_window_mv=0.0, ota_gain=1e9)
    values, _ = derive(steps, block, swings, comparator, noise, parasitics)
    assert values.window_feedback_ff == pytest.approx(250, abs=1e-4)
    assert values.su_injection_ff == pytest.approx(0.1)
    assert values.so_injection_ff == pytest.approx(0.25, abs=1e-5)


def test_parameters_from_known_runs():
    values, checks = derive(*figures(0.0))
    assert values.bottom_n_ff == pytest.approx(PARASITICS[1])
    assert (values.ota_offset_mv, values.comparator_offset_mv, values.ota_gain) == (0.5, 2.0, 3000.0)
    assert values.movement_per_ff_mv == pytest.approx(2 * 10 / 74.6)
    assert values.summing_node_ff == pytest.approx(600 * 74.6 / 20)
    assert checks["steps_misfit_p_ff"] == pytest.approx(0, abs=1e-9)


def test_readout_at_code_0_is_the_injection_and_the_move():
    # 20 + 316 - 308.2 = 27.8 fF more to ground on side p, falling 20 mV: 0.927 fF of the 0.1 fF read
    values, _ = derive(*figures(0.0))
    moved = -(20.0 + sum(PARASITICS[0]) - sum(PARASITICS[1])) * -20.0 / 600
    assert values.su_injection_ff == pytest.approx(1.2 / 12 - moved)
    assert readout.Part(values, 0).cycle_residual_ff(0, 0, mode="readout") == pytest.approx(0.1)


def test_codes_8_and_7_read_back_into_the_group_steps_of_both_sides():
    # Side n: code 8 reads 0.3 fF below the model and code 7 0.6 fF below, so the groups of 8 grow
    # by 0.3 fF and the small groups by 0.2 fF on both sides. Side p's readings, 0.45 and 0.3 fF
    # above, are checks only, and stay off by what side n's correction leaves them.
    values, _ = derive(*figures(0.0))
    part = readout.Part(values.replace(steps_p_ff=GROUPS_FF, steps_n_ff=GROUPS_FF), 0)
    code8 = part.cycle_residual_ff(0, 0b001000, mode="readout") + 75 - 0.3
    code7 = part.cycle_residual_ff(0, 0b000111, mode="readout") + 65 - 0.6
    code8_p = part.cycle_residual_ff(0b001000, 0, mode="readout") - 75 + 0.45
    code7_p = part.cycle_residual_ff(0b000111, 0, mode="readout") - 65 + 0.3
    corrected, checks = derive(*figures(0.0, code8_mv=0.5 + 12 * code8, code7_mv=0.5 + 12 * code7,
                                        code8_p_mv=0.5 + 12 * code8_p, code7_p_mv=0.5 + 12 * code7_p))
    assert (checks["code8_error_ff"], checks["code7_error_ff"]) == (pytest.approx(-0.3), pytest.approx(-0.6))
    assert (checks["code8_p_error_ff"], checks["code7_p_error_ff"]) == (pytest.approx(0.45), pytest.approx(0.3))
    more = [0.2] * 3 + [0.3] * 3
    assert corrected.steps_n_ff == pytest.approx([step + extra for step, extra in zip(GROUPS_FF, more)])
    assert corrected.steps_p_ff == pytest.approx([step + extra for step, extra in zip(GROUPS_FF, more)])
    # the grown steps lift the common mode a little more, so the read-back is close, not exact
    assert abs(checks["code8_error_after_ff"]) < 0.03 and abs(checks["code7_error_after_ff"]) < 0.03
    assert checks["code8_p_error_after_ff"] == pytest.approx(0.15, abs=0.03)
    assert checks["code7_p_error_after_ff"] == pytest.approx(-0.3, abs=0.03)


def test_held_drift_is_leakage_and_leaves_the_readout_charge_whole():
    values, _ = derive(*figures(0.0, drift=0.02))
    assert values.leakage_pa == pytest.approx(values.window_feedback_ff * 0.02)
    assert readout.Part(values, 0).leakage_ff() == pytest.approx(values.leakage_pa * 500e-6 / 0.6)
    assert readout.Part(values, 0).cycle_residual_ff(0, 0, mode="readout") == pytest.approx(0.1)


@pytest.mark.parametrize("name, value", [("scale_factor_mv_per_ff", 0.0), ("scale_factor_mv_per_ff", -11.0),
                                         ("ota_gain", 3.0)])
def test_implausible_block_figures_fail(name, value):
    steps, block, swings, comparator, noise, parasitics = figures(0.0)
    block[name] = value
    with pytest.raises(runner.BenchError):
        derive(steps, block, swings, comparator, noise, parasitics)


def test_common_mode_that_falls_with_code_8_fails():
    with pytest.raises(runner.BenchError, match="common mode"):
        derive(*figures(0.0, move_code8=-25.0))


def test_missing_block_figure_fails():
    steps, block, swings, comparator, noise, parasitics = figures(0.0)
    del block["window_output_mv"]
    with pytest.raises(runner.BenchError, match="window_output_mv"):
        derive(steps, block, swings, comparator, noise, parasitics)


ARRAY = """* cal_array, extracted
.subckt cal_array sense_p sense_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 vss
X0 sense_p bp_p0 cap_cmim l=2.4u w=2.4u
Cw0 bp_n0 sense_n 3.5e-16
Cw1 bp_n0 vss 9.5e-15
Cw2 vss bp_p3 6.8e-14
Cw3 bp_p3 vss 2f
Cw4 sense_p vss 93f
Cw5 vss sense_n 0.073p
Cw6 sense_n sense_p 33f
.ends cal_array
Cx bp_n1 vss 1p
"""


def test_array_parasitics_sum_each_net_to_vss_in_either_order():
    bottom_p, bottom_n, asymmetry = model_bench.array_parasitics(ARRAY)
    assert bottom_p == pytest.approx([0, 0, 0, 70, 0, 0])
    assert bottom_n == pytest.approx([9.5, 0, 0, 0, 0, 0])
    assert asymmetry == pytest.approx(20)


def test_array_parasitics_need_the_array():
    with pytest.raises(runner.BenchError):
        model_bench.array_parasitics(ARRAY.replace("cal_array", "other_array"))


def test_garbled_capacitor_fails():
    with pytest.raises(runner.BenchError):
        model_bench.array_parasitics(ARRAY.replace("9.5e-15", "9.5e-1x5"))


def test_netlist_includes_are_followed(tmp_path):
    (tmp_path / "array.spice").write_text(ARRAY)
    (tmp_path / "cells.spice").write_text('* cells\n.include "array.spice"\n')
    assert model_bench.array_parasitics(model_bench.expanded(tmp_path / "cells.spice"))[2] == pytest.approx(20)


# window block run
def test_window_levels_follow_trim_ctrl_count():
    levels = model_bench.window_levels(21, 3)
    assert len(levels) == 33
    assert levels[:9] == [22] * 9 and levels[9:16] == [21] * 7
    # transfers at counts 0 to 15 take code c + 1 below the duty, the decision cycle holds
    assert levels[16:32] == [22] * 3 + [21] * 13 and levels[32] == 21
    assert model_bench.window_levels(31, 0)[:9] == [31] * 9


def test_select_sources_move_lines_30_ns_into_phase_1():
    lines = {line.split()[0]: line for line in model_bench.select_sources(0, 21, 3)}
    assert lines["Vselect_p0"] == "Vselect_p0 select_p0 0 0"
    assert lines["Vselect_n2"] == "Vselect_n2 select_n2 0 pwl(0 0 1u {vdd})"
    # code 22 (n1 n2 n3 n4) to 21 (n0 n2 n3 n4) at cycle 9, 22 for transfers 16 to 18, 21 from 19
    assert lines["Vselect_n0"] == "Vselect_n0 select_n0 0 pwl(0 0 9.03u 0 9.032u {vdd} 16.03u {vdd} 16.032u 0 " \
                                  "19.03u 0 19.032u {vdd})"
    assert lines["Vselect_n1"].startswith("Vselect_n1 select_n1 0 pwl(0 0 1u {vdd} 9.03u {vdd} 9.032u 0")
    swapped = {line.split()[0]: line for line in model_bench.select_sources(1, 21, 3)}
    assert swapped["Vselect_p0"] == lines["Vselect_n0"].replace("_n0", "_p0")
    assert swapped["Vselect_n0"] == "Vselect_n0 select_n0 0 0"


def test_window_decay_of_known_curves():
    curves = [decaying(0.972, 2.6), decaying(0.972, 21.0), decaying(0.972, -17.0)]
    assert model_bench.window_decay(curves) == (pytest.approx(0.972), pytest.approx(0, abs=1e-12))
    # a cube that keeps more of a large output, seen by the two windows that swing far
    curves = [decaying(0.972, 2.6, 2e-7), decaying(0.972, 21.0, 2e-7), decaying(0.972, -17.0, 2e-7)]
    assert model_bench.window_decay(curves) == (pytest.approx(0.972), pytest.approx(2e-7))
    # a first transfer that starts from the reset does not move the fit
    linear = [decaying(0.972, 2.6), decaying(0.972, 21.0), decaying(0.972, -17.0)]
    shifted = [[value - 0.3 * 0.972 ** cycle for cycle, value in enumerate(curve)] for curve in linear]
    assert model_bench.window_decay(shifted)[0] == pytest.approx(0.972)


@pytest.mark.parametrize("outputs", [[1.0] * 16, list(range(15)), [float(2 ** cycle) for cycle in range(16)]])
def test_window_decay_refuses_a_flat_short_or_growing_curve(outputs):
    with pytest.raises(runner.BenchError):
        model_bench.window_decay([decaying(0.97, 20.0), outputs])


def test_window_loss_is_the_decay_beyond_finite_gain():
    values, checks = derive(*figures(0.0, kept=0.97, cubic=3e-7))
    droop = readout.Part(values, 0).window_droop()
    assert values.window_loss == pytest.approx(1 - 0.97 * droop)
    assert values.window_loss_cubic == pytest.approx(-3e-7 * droop)
    assert checks["window_kept"] == pytest.approx(0.97)
    # the model's window then keeps the fitted share: 0.97 of 100 mV and 0.3 mV of its cube
    part = readout.Part(values.replace(ota_offset_mv=0.0), 0)
    held = 100.0 * values.window_feedback_ff / 600 * droop
    assert part.window_output_mv([held, 0.0]) == pytest.approx(0.97 * 100 + 0.3, rel=1e-9)


def test_window_difference_in_fF_a_cycle():
    values, _ = derive(*figures(0.0))
    # 16 cycles of 0.1 fF at 600 mV on C_w
    mv = 16 * 0.1 * 600 / values.window_feedback_ff
    assert model_bench.window_difference_ff(values, 10.0 + mv, 10.0) == pytest.approx(0.1)
    assert model_bench.window_difference_ff(values, 10.0, 10.0 + mv) == pytest.approx(-0.1)


# moves at the trim codes
def test_departures_through_measured_codes():
    driven = [9.3 * code for code in range(32)]
    table = model_bench.departures(driven, [(20, 1.0), (21, 1.2)])
    assert table[0] == 0 and table[10] == pytest.approx(0.5)
    assert table[20] == pytest.approx(1.0) and table[21] == pytest.approx(1.2)
    # on past the last code along the last segment
    assert table[25] == pytest.approx(2.0)
    assert model_bench.departures(driven, [(21, 1.2), (20, 1.0)]) == table


def test_departures_need_a_code_beyond_0():
    with pytest.raises(runner.BenchError):
        model_bench.departures([9.3 * code for code in range(32)], [])


def test_moves_at_the_trim_codes_give_each_side_its_own_departure():
    values, _ = derive(*figures(0.0))
    line_n21 = model_bench.line_mv(values, 0, 21, "readout")
    line_p16 = model_bench.line_mv(values, 1, 16, "window")
    measured = {(0, 21, "readout"): line_n21 + 0.6, (1, 16, "window"): line_p16 - 0.4}
    moved = model_bench.with_moves(values, measured)
    part = readout.Part(moved, 0)
    assert part.movement_mv(*readout.selects(0, 21), "readout") == pytest.approx(line_n21 + 0.6)
    assert part.movement_mv(*readout.selects(1, 16), "window") == pytest.approx(line_p16 - 0.4)
    # nothing measured there: the line stands
    assert part.movement_mv(*readout.selects(1, 21), "readout") == pytest.approx(
        model_bench.line_mv(values, 1, 21, "readout"))
    assert moved.window_move_n_mv == (0.0,) * 32


def test_measured_moves_of_a_window_run():
    window = {"movement_code_mv": 5.0, "movement_next_mv": 6.4, "movement_window_code_mv": 4.7,
              "movement_window_next_mv": 6.2}
    assert model_bench.measured_moves(0, 21, 8, window) == {
        (0, 21, "readout"): 5.0, (0, 22, "readout"): 6.4, (0, 21, "window"): 4.7, (0, 22, "window"): 6.2}
    # no transfer on code c + 1 at duty 0, and no code above 31
    assert (0, 22, "window") not in model_bench.measured_moves(0, 21, 0, window)
    assert list(model_bench.measured_moves(1, 31, 8, window)) == [(1, 31, "readout"), (1, 31, "window")]


# noise
def test_noise_parameters_from_the_estimate():
    # per cycle sqrt((0.012^2 + 0.016^2) / 0.02) = 0.1414 fF against the kT/C of 2.3 pF at 300 K
    factor, flicker = model_bench.noise_parameters(NOISE, 2300.0, 26.85, 0.6)
    assert flicker == pytest.approx(0.03)
    assert factor == pytest.approx(0.14142 / 0.23005, rel=1e-3)
    doubled = dict(NOISE, phase1_sampled_ff=0.024, phase2_sampled_ff=0.032)
    assert model_bench.noise_parameters(doubled, 2300.0, 26.85, 0.6)[0] == pytest.approx(2 * factor)
    # the band figure is the slow part alone
    assert model_bench.noise_parameters(doubled, 2300.0, 26.85, 0.6)[1] == pytest.approx(0.03)


def test_noise_without_a_wideband_part_fails():
    with pytest.raises(runner.BenchError):
        model_bench.noise_parameters(dict(NOISE, phase1_sampled_ff=0.0, phase2_sampled_ff=0.0), 2300.0, 27, 0.6)


def test_missing_swing_window_figure_fails():
    steps, block, swings, comparator, noise, parasitics = figures(0.0)
    del swings[1]["window_step7_mv"]
    with pytest.raises(runner.BenchError, match="swing_m8: no figure window_step7_mv"):
        derive(steps, block, swings, comparator, noise, parasitics)
