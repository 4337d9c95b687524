import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import curves  # noqa: E402

HEADER = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""


def test_header_is_everything_ahead_of_the_cells(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(HEADER + ".include cells.spice\n.option method=gear\nVdd vdd 0 1.2\n")
    assert curves.read_header(deck) == HEADER
    deck.write_text(HEADER + ".option method=gear\n")
    with pytest.raises(curves.CurveError):
        curves.read_header(deck)
    deck.write_text(".temp 27\n.include cells.spice\n")
    with pytest.raises(curves.CurveError):
        curves.read_header(deck)


def waveform(tmp_path, tau=100e-9, step=0.36, start=20.5e-6):
    time = np.arange(0, 23e-6, 5e-9)
    after = np.clip(time - start, 0, None)
    output = np.where(time < start, 0.0, step * (1 - np.exp(-after / tau)))
    phi2 = np.where(time < start, 0.0, 1.2)
    path = tmp_path / "step.txt"
    lines = [" time              output            v(xdut.phi2)     "]
    lines += [f" {t:.10e}  {v:.10e}  {p:.10e} " for t, v, p in zip(time, output, phi2)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settling_of_a_known_exponential(tmp_path):
    time, output, _ = curves.read_waveform(waveform(tmp_path))
    after_ns, error, at_400, step = curves.settling(time, output, 20.5e-6)
    assert at_400 == pytest.approx(100 * math.exp(-4), rel=0.02)
    assert step == pytest.approx(0.36, rel=1e-3)
    assert error[0] > error[-1]
    assert np.interp(200, after_ns, error) == pytest.approx(100 * math.exp(-2), rel=0.02)


def test_settling_of_a_falling_step_and_a_slower_loop(tmp_path):
    time, output, _ = curves.read_waveform(waveform(tmp_path, tau=200e-9, step=-0.36))
    _, _, at_400, step = curves.settling(time, output, 20.5e-6)
    assert at_400 == pytest.approx(100 * math.exp(-2), rel=0.02)
    assert step == pytest.approx(-0.36, rel=1e-3)


def test_settling_needs_the_stretched_phase(tmp_path):
    time, output, _ = curves.read_waveform(waveform(tmp_path))
    with pytest.raises(curves.CurveError):
        curves.settling(time, output, 21.5e-6)
    with pytest.raises(curves.CurveError):
        curves.settling(time, output * 0.1, 20.5e-6)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(curves.CurveError):
        curves.read_waveform(tmp_path / "none.txt")
    path = waveform(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [" 1.0e-6  nan  0"] + lines[51:]) + "\n")
    with pytest.raises(curves.CurveError):
        curves.read_waveform(path)
    path.write_text("\n".join(lines[:50] + [" 1.0e-6  x  0"] + lines[51:]) + "\n")
    with pytest.raises(curves.CurveError):
        curves.read_waveform(path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(curves.CurveError):
        curves.read_waveform(path)


def test_levels_in_order():
    text = "level0_v = -0.5\nsample = 3\nlevel1_v = 0.01\nlevel2_v = 0.5\n"
    assert curves.levels(text, 3, "transfer") == [-0.5, 0.01, 0.5]
    with pytest.raises(curves.CurveError):
        curves.levels(text, 4, "transfer")
    with pytest.raises(curves.CurveError):
        curves.levels(text.replace("0.01", "nan"), 3, "transfer")


def steps_log(negative, positive, least=None, most=None):
    everything = negative + positive
    lines = [f"step_min_ff = {min(everything) if least is None else least}",
             f"step_max_ff = {max(everything) if most is None else most}"]
    for k in range(curves.STEPS):
        lines += [f"step_n{k}_ff = {negative[k]}", f"step_p{k}_ff = {positive[k]}"]
    return "\n".join(lines) + "\n"


def test_coarse_steps_known_answer():
    negative = [9.3 + 0.01 * k for k in range(31)]
    positive = [9.4 - 0.01 * k for k in range(31)]
    found_negative, found_positive = curves.coarse_steps(steps_log(negative, positive), "steps")
    assert found_negative == pytest.approx(negative)
    assert found_positive == pytest.approx(positive)


def test_coarse_steps_must_agree_with_the_deck():
    negative = [9.3] * 31
    positive = [9.4] * 31
    with pytest.raises(curves.CurveError):
        curves.coarse_steps(steps_log(negative, positive, least=8.0), "steps")
    with pytest.raises(curves.CurveError):
        curves.coarse_steps(steps_log(negative, positive, most=9.3), "steps")
    text = steps_log(negative, positive).replace("step_p30_ff = 9.4\n", "")
    with pytest.raises(curves.CurveError):
        curves.coarse_steps(text, "steps")


def test_steps_deck_prints_every_step(tmp_path):
    run = tmp_path / "typical"
    run.mkdir()
    (run / "run.sp").write_text(HEADER + ".include cells.spice\n.control\nlet steps_n = 1\nrusage time\n.endc\n.end\n")
    deck = curves.steps_deck(run)
    assert f".include {run / 'cells.spice'}\n" in deck
    assert deck.index("echo \"step_p{$&k}_ff = $&step\"") < deck.index("rusage time")
    (run / "run.sp").write_text(HEADER + ".include cells.spice\n.control\n.endc\n.end\n")
    with pytest.raises(curves.CurveError):
        curves.steps_deck(run)


def write_pairs(folder, scale=12.0, skip=None):
    """Pair logs whose averages sit on the line, except duty 8 of pair 0, 0.6 mV high."""
    folder.mkdir(parents=True, exist_ok=True)
    for index, (code, sign, duties) in enumerate(curves.runner.PAIRS):
        if index == skip:
            continue
        step_v = 9.3 * scale / 1000
        averages = [0.01] + [0.01 + step_v * duty / 16 for duty in duties] + [0.01 + step_v]
        if index == 0:
            averages[2] += 0.0006
        lines = [f"average{k}_v = {value}" for k, value in enumerate(averages)]
        lines += [f"scale_factor_mv_per_ff = {scale}", "unit_kit_ff = 9.44"]
        (folder / f"pair{index}.log").write_text("\n".join(lines) + "\n")


def test_duty_transfer_known_answer(tmp_path):
    write_pairs(tmp_path / "codes")
    pairs = curves.codes_pairs(tmp_path / "codes")
    code, sign, duties, above = pairs[0]
    assert (code, sign, duties) == (3, 0, [0, 4, 8, 12, 16])
    assert above == pytest.approx([0, 9.3 / 4, 9.3 / 2 + 0.05, 9.3 * 3 / 4, 9.3])
    assert curves.duty_deviation(pairs[0]) == pytest.approx([0, 0, 0.05, 0, 0], abs=1e-9)
    assert pairs[3][2] == [0, 1, 8, 16]
    assert max(abs(value) for value in curves.duty_deviation(pairs[1])) < 1e-9


def test_stopped_pair_reads_its_second_run(tmp_path):
    folder = tmp_path / "codes"
    write_pairs(folder)
    second = (folder / "pair1.log").read_text()
    (folder / "pair1.log").write_text("transient stopped at 5.55e-05\n")
    (folder / "pair1_again.log").write_text(second)
    assert len(curves.codes_pairs(folder)) == 4
    (folder / "pair1_again.log").write_text("transient stopped at 7.7e-05\n")
    with pytest.raises(curves.CurveError):
        curves.codes_pairs(folder)


def test_missing_or_garbled_pair_fails(tmp_path):
    write_pairs(tmp_path / "missing", skip=2)
    with pytest.raises(curves.CurveError):
        curves.codes_pairs(tmp_path / "missing")
    write_pairs(tmp_path / "negative", scale=-12.0)
    with pytest.raises(curves.CurveError):
        curves.codes_pairs(tmp_path / "negative")
    folder = tmp_path / "garbled"
    write_pairs(folder)
    (folder / "pair3.log").write_text((folder / "pair3.log").read_text().replace("average2_v", "average2"))
    with pytest.raises(curves.CurveError):
        curves.codes_pairs(folder)


def test_staircase_moves_in_phase_1_of_each_level_cycle():
    source = curves.staircase()
    assert source.startswith("Vsignal signal_ff 0 pwl(0 0 8.1u 0 8.11u -60 ")
    assert " 11.1u -50 11.11u -45 " in source
    assert source.endswith(" 32.1u 55 32.11u 60)")
