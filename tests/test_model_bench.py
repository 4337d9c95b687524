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


def figures(window_mv, drift=0.0, charge_mv=1.2, vos=0.5, scale=12.0, code8_mv=0.5, move_code8=-10.0, code7_mv=0.5):
    steps = {f"ceq_{side}{code}_ff": value for side in "pn" for code, value in enumerate(ceq_of(GROUPS_FF))}
    block = {"ota_offset_mv": vos, "readout_charge_mv": charge_mv, "scale_factor_mv_per_ff": scale,
             "ota_gain": 3000.0, "movement_readout_mv": -20.0, "movement_window_mv": -21.0,
             "window_output_mv": window_mv, "held_drift_mv_per_us": drift, "code8_output_mv": code8_mv,
             "movement_code8_mv": move_code8, "code7_output_mv": code7_mv}
    return steps, block, {"comparator_offset_mv": 2.0}, PARASITICS


def derive(*runs):
    return model_bench.parameters_from_runs(*runs, vref_v=0.6, temperature_c=27)


def test_parameters_from_known_runs():
    # a window that carries 0.25 fF a cycle more than readout is S_o's charge
    values, _ = derive(*figures(0.0))
    part = readout.Part(values.replace(so_injection_ff=0.25), 0)
    window_mv = part.window_output_mv([part.cycle_residual_ff(0, 0)] * 16)
    values, checks = derive(*figures(window_mv))
    assert values.so_injection_ff == pytest.approx(0.25)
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


def test_codes_8_and_7_read_back_into_the_group_steps():
    # code 8 reads 0.3 fF below the model and code 7 0.6 fF: each side's groups of 8 grow by 0.3 fF
    # and its small groups by 0.2 fF
    values, _ = derive(*figures(0.0))
    part = readout.Part(values.replace(steps_p_ff=GROUPS_FF, steps_n_ff=GROUPS_FF), 0)
    code8 = part.cycle_residual_ff(0, 0b001000, mode="readout") + 75 - 0.3
    code7 = part.cycle_residual_ff(0, 0b000111, mode="readout") + 65 - 0.6
    corrected, checks = derive(*figures(0.0, code8_mv=0.5 + 12 * code8, code7_mv=0.5 + 12 * code7))
    assert (checks["code8_error_ff"], checks["code7_error_ff"]) == (pytest.approx(-0.3), pytest.approx(-0.6))
    more = [0.2] * 3 + [0.3] * 3
    assert corrected.steps_n_ff == pytest.approx([step + extra for step, extra in zip(GROUPS_FF, more)])
    assert corrected.steps_p_ff == pytest.approx([step + extra for step, extra in zip(GROUPS_FF, more)])
    # the grown steps lift the common mode a little more, so the read-back is close, not exact
    assert abs(checks["code8_error_after_ff"]) < 0.03 and abs(checks["code7_error_after_ff"]) < 0.03


def test_held_drift_is_leakage_and_leaves_the_readout_charge_whole():
    values, _ = derive(*figures(0.0, drift=0.02))
    assert values.leakage_pa == pytest.approx(values.window_feedback_ff * 0.02)
    assert readout.Part(values, 0).leakage_ff() == pytest.approx(values.leakage_pa * 500e-6 / 0.6)
    assert readout.Part(values, 0).cycle_residual_ff(0, 0, mode="readout") == pytest.approx(0.1)


@pytest.mark.parametrize("name, value", [("scale_factor_mv_per_ff", 0.0), ("scale_factor_mv_per_ff", -11.0),
                                         ("ota_gain", 3.0)])
def test_implausible_block_figures_fail(name, value):
    steps, block, comparator, parasitics = figures(0.0)
    block[name] = value
    with pytest.raises(runner.BenchError):
        derive(steps, block, comparator, parasitics)


def test_common_mode_that_falls_with_code_8_fails():
    with pytest.raises(runner.BenchError, match="common mode"):
        derive(*figures(0.0, move_code8=-25.0))


def test_missing_block_figure_fails():
    steps, block, comparator, parasitics = figures(0.0)
    del block["window_output_mv"]
    with pytest.raises(runner.BenchError, match="window_output_mv"):
        derive(steps, block, comparator, parasitics)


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
