import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runner  # noqa: E402


def test_figures_are_parsed_from_a_log():
    text = "No. of Data Rows : 12\noffset_v = -0.0123\nsample              =  1.0e-01\nscale = 11.9\n"
    figures = runner.parse_figures(text)
    assert figures["offset_v"] == pytest.approx(-0.0123)
    assert figures["scale"] == pytest.approx(11.9)


@pytest.mark.parametrize("text", ["offset_v = abc\n", "offset_v = nan\n", "offset_v = inf\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(runner.BenchError):
        runner.parse_figures(text)


def test_missing_figure_fails():
    with pytest.raises(runner.BenchError):
        runner.require({"offset_v": 0.1}, ["offset_v", "signal_v"], "step")


def test_duty_on_the_line_has_no_error():
    # 12 mV/fF, code step of -111.6 mV (one 9.3 fF unit)
    averages = [0.0558 - 0.1116 * d / 16 for d in (0, 4, 8, 12, 16)]
    assert max(runner.duty_errors(averages, 12.0)) == pytest.approx(0, abs=1e-9)


def test_duty_error_in_ff():
    # duty 8 sits 6 mV off the line: 0.5 fF at 12 mV/fF, 1 fF at 6 mV/fF
    averages = [0.0, -0.25, -0.5 + 0.006, -0.75, -1.0]
    assert runner.duty_errors(averages, 12.0) == pytest.approx([0, 0.5, 0])
    assert runner.duty_errors(averages, 6.0) == pytest.approx([0, 1.0, 0])


def test_worst_duty_error_in_either_order():
    first = runner.duty_errors([0.0, -0.25 + 0.012, -0.5, -0.75, -1.0], 12.0)
    second = runner.duty_errors([0.0, -0.25, -0.5, -0.75 - 0.003, -1.0], 12.0)
    assert max(first + second) == pytest.approx(1.0)
    assert max(second + first) == pytest.approx(1.0)


@pytest.mark.parametrize("averages,scale", [([0.0] * 4, 12.0), ([0.0] * 5, 0.0), ([0.0] * 5, -12.0)])
def test_bad_pair_fails(averages, scale):
    with pytest.raises(runner.BenchError):
        runner.duty_errors(averages, scale)


def test_code_follows_the_sign_of_the_offset():
    # +2 units of residual (223 mV) needs two more units, -2 units two fewer
    assert runner.corrected_code(26, 0.2232) == 28
    assert runner.corrected_code(26, -0.2232) == 24
    assert runner.corrected_code(26, 0.0) == 26


def test_code_is_clipped_to_the_array():
    assert runner.corrected_code(26, 1.0) == 31
    assert runner.corrected_code(3, -1.0) == 0


def test_settling_error():
    assert runner.settling_error_pct(0.0, 0.3582, 0.36) == pytest.approx(0.5)
    assert runner.settling_error_pct(0.01, 0.3582 + 0.01, 0.37) == pytest.approx(0.5)
    assert runner.settling_error_pct(0.0, -0.3582, -0.36) == pytest.approx(0.5)
    with pytest.raises(runner.BenchError):
        runner.settling_error_pct(0.2, 0.2, 0.2)


def test_pass_deck_puts_parameters_after_the_netlist(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title line\n.include $ROOT/benches/fixture.inc\n.end\n")
    deck = runner.pass_deck(body, {"code_magnitude": 26}, 14, "/h.spice", "/n.spice", root=Path("/project"))
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines.index(".include /h.spice") < lines.index(".include /n.spice") < lines.index(".param code_magnitude = 26")
    assert "set stop = 14e-6" in lines
    assert ".include /project/benches/fixture.inc" in lines


def test_unknown_bench_is_refused():
    assert runner.main(["nothing"]) == 2
