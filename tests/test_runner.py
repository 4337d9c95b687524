import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runner  # noqa: E402

VDD = 1.2


def test_figures_are_parsed_from_a_log():
    text = "No. of Data Rows : 12\noffset_v = -0.0123\nsample              =  1.0e-01\nscale = 11.9\n"
    figures = runner.parse_figures(text)
    assert figures == {"offset_v": pytest.approx(-0.0123), "scale": pytest.approx(11.9)}


@pytest.mark.parametrize("text", ["offset_v = abc\n", "offset_v = nan\n", "offset_v = inf\n", "offset_v = 1.2.3\n"])
def test_garbled_figure_fails(text):
    with pytest.raises(runner.BenchError):
        runner.parse_figures(text)


def test_required_figures_in_order():
    assert runner.require({"scale": 12.0, "offset_v": 0.1}, ["offset_v", "scale"], "pair0") == [0.1, 12.0]


def test_missing_figure_fails():
    with pytest.raises(runner.BenchError, match="signal_v"):
        runner.require({"offset_v": 0.1}, ["offset_v", "signal_v"], "pair0")


# duty errors

def line(start, step, duties):
    return [start] + [start + step * duty / 16 for duty in duties] + [start + step]


@pytest.mark.parametrize("duties", [(4, 8, 12), (1, 8)])
def test_duty_on_the_line_has_no_error(duties):
    # 12 mV/fF, one 9.3 fF unit is a step of -111.6 mV
    errors = runner.duty_errors(line(0.0558, -0.1116, duties), duties, 12.0)
    assert errors == pytest.approx([0.0] * len(duties), abs=1e-9)


@pytest.mark.parametrize("offset", [0.006, -0.006])
def test_duty_error_in_ff(offset):
    # duty 8 sits 6 mV off the line: 0.5 fF at 12 mV/fF, 1 fF at 6 mV/fF
    averages = line(0.0, -1.0, (4, 8, 12))
    averages[2] += offset
    assert runner.duty_errors(averages, (4, 8, 12), 12.0) == pytest.approx([0, 0.5, 0], abs=1e-9)
    assert runner.duty_errors(averages, (4, 8, 12), 6.0) == pytest.approx([0, 1.0, 0], abs=1e-9)


def test_duty_error_of_the_single_duty_pair():
    # c = 7: duty 1 on a rising line of 111.6 mV sits at 6.975 mV, here 2.4 mV above it
    averages = [0.0, 0.1116 / 16 + 0.0024, 0.0558, 0.1116]
    assert runner.duty_errors(averages, (1, 8), 12.0) == pytest.approx([0.2, 0.0], abs=1e-9)


def test_line_runs_from_duty_zero_to_the_next_code():
    # a line drawn the wrong way round would put duty 4 of this -1 V step 0.5 V away
    averages = [0.2, 0.2 - 0.25, 0.2 - 0.5, 0.2 - 0.75, 0.2 - 1.0]
    assert runner.duty_errors(averages, (4, 8, 12), 10.0) == pytest.approx([0, 0, 0], abs=1e-9)
    shifted = [0.2, 0.2 - 0.25, 0.2 - 0.5, 0.2 - 0.75 + 0.01, 0.2 - 1.0]
    assert runner.duty_errors(shifted, (4, 8, 12), 10.0) == pytest.approx([0, 0, 1.0], abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_duty_error_in_either_order(order):
    first = runner.duty_errors([0.0, -0.25 + 0.012, -0.5, -0.75, -1.0], (4, 8, 12), 12.0)
    second = runner.duty_errors([0.0, -0.0625, -0.5 - 0.003, -1.0], (1, 8), 12.0)
    assert first == pytest.approx([1.0, 0, 0], abs=1e-9)
    assert second == pytest.approx([0, 0.25], abs=1e-9)
    pairs = [first, second] if order == 0 else [second, first]
    worst = 0.0
    for errors in pairs:
        worst = max(worst, *errors)
    assert worst == pytest.approx(1.0)


@pytest.mark.parametrize("averages,duties,scale", [
    ([0.0] * 4, (4, 8, 12), 12.0),
    ([0.0] * 5, (1, 8), 12.0),
    ([0.0] * 5, (4, 8, 12), 0.0),
    ([0.0] * 5, (4, 8, 12), -12.0),
])
def test_bad_pair_fails(averages, duties, scale):
    with pytest.raises(runner.BenchError):
        runner.duty_errors(averages, duties, scale)


# settings and stimulus

def test_settings_of_a_pair():
    assert runner.pair_settings(7, (1, 8)) == [(7, 0, 0), (7, 1, 0), (7, 8, 0), (8, 0, 0), (7, 0, 30)]
    assert runner.pair_settings(30, (4,)) == [(30, 0, 0), (30, 4, 0), (31, 0, 0), (30, 0, 30)]


@pytest.mark.parametrize("code,duties", [(31, (4, 8, 12)), (-1, (4, 8, 12)), (3, (0, 8)), (3, (4, 16))])
def test_bad_settings_fail(code, duties):
    with pytest.raises(runner.BenchError):
        runner.pair_settings(code, duties)


def level_at(source, t_us):
    points = re.fullmatch(r"pwl\((.*)\)", source).group(1).replace("{vdd}", str(VDD)).split()
    times = [float(point.rstrip("u")) for point in points[0::2]]
    values = [float(point) for point in points[1::2]]
    value = values[0]
    for time, level in zip(times, values):
        if time <= t_us:
            value = level
    return value


def sources(lines):
    table = {}
    for text in lines:
        name, _, _, value = text.split(" ", 3)
        table[name] = value
    return table


def decoded(table, t_us):
    def bits(prefix, count):
        total = 0
        for bit in range(count):
            value = table[f"{prefix}{bit}"]
            level = level_at(value, t_us) if value.startswith("pwl") else float(value.replace("{vdd}", str(VDD)))
            assert level in (0.0, VDD)
            total += (level == VDD) << bit
        return total
    return bits("Vcode", 5), bits("Vduty", 4), level_at(table["Vsignal"], t_us)


# undithered settings are averaged over 4 cycles and dithered ones over 16, so the pair at code 7
# changes at 12.1, 29.1, 46.1 and 51.1 us and steps at 52.1 us
@pytest.mark.parametrize("code,sign,duties,expected,stop", [
    (7, 0, (1, 8), {10: (7, 0, 0), 20: (7, 1, 0), 40: (7, 8, 0), 50: (8, 0, 0), 55: (7, 0, 30)}, 57),
    (15, 1, (4, 8, 12), {10: (15, 0, 0), 20: (15, 4, 0), 40: (15, 8, 0), 60: (15, 12, 0), 66: (16, 0, 0),
                         72: (15, 0, 30)}, 74),
])
def test_stimulus_holds_each_setting(code, sign, duties, expected, stop):
    lines, stop_us = runner.setting_stimulus(runner.pair_settings(code, duties), sign)
    assert stop_us == stop
    table = sources(lines)
    assert sorted(table) == sorted([f"Vcode{bit}" for bit in range(6)] + [f"Vduty{bit}" for bit in range(4)] + ["Vsignal"])
    assert table["Vcode5"] == ("{vdd}" if sign else "0")
    for t_us, setting in expected.items():
        assert decoded(table, t_us) == setting, f"at {t_us} us"


def test_stimulus_of_the_single_duty_pair():
    lines, _ = runner.setting_stimulus(runner.pair_settings(7, (1, 8)), 0)
    table = sources(lines)
    assert table["Vcode0"] == "pwl(0 {vdd} 46.1u {vdd} 46.11u 0 51.1u 0 51.11u {vdd})"
    assert table["Vcode3"] == "pwl(0 0 46.1u 0 46.11u {vdd} 51.1u {vdd} 51.11u 0)"
    assert table["Vcode4"] == "pwl(0 0)"
    assert table["Vduty0"] == "pwl(0 0 12.1u 0 12.11u {vdd} 29.1u {vdd} 29.11u 0)"
    assert table["Vduty3"] == "pwl(0 0 29.1u 0 29.11u {vdd} 46.1u {vdd} 46.11u 0)"
    assert table["Vsignal"] == "pwl(0 0 52.1u 0 52.11u 30)"
    assert lines[0].startswith("Vcode0 code_in0 0 ")
    assert "Vsignal signal_ff 0 pwl(0 0 52.1u 0 52.11u 30)" in lines


def test_signal_lags_the_code_by_one_cycle():
    # the code reaches the array one clock after its input changes, the signal at once
    lines, _ = runner.setting_stimulus(runner.pair_settings(15, (4, 8, 12)), 1)
    table = sources(lines)
    last_code_change = float(table["Vcode4"].split()[-2].rstrip("u"))
    signal_change = float(table["Vsignal"].split()[-2].rstrip("u"))
    assert last_code_change == pytest.approx(68.11)
    assert signal_change == pytest.approx(last_code_change + 1)


# pass deck

def test_pass_deck_puts_parameters_after_the_netlist(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title line\n.include $ROOT/benches/fixture.inc\n.end\n")
    deck = runner.pass_deck(body, {"mismatch_ff": "65.1000"}, {"stop": "81e-6", "settings": 4},
                            ["Vsignal signal_ff 0 0"], "/h.spice", "/n.spice", root=Path("/project"))
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines.index(".include /h.spice") < lines.index(".include /n.spice") < lines.index(".param mismatch_ff = 65.1000")
    assert lines.index(".param mismatch_ff = 65.1000") < lines.index("Vsignal signal_ff 0 0")
    control = lines.index(".control")
    assert lines[control:control + 4] == [".control", "set stop = 81e-6", "set settings = 4", ".endc"]
    assert lines.index("Vsignal signal_ff 0 0") < control < lines.index(".include /project/benches/fixture.inc")
    assert lines[-1] == ".end"
    assert "$ROOT" not in deck


# passes on ngspice, one at a time

DECK = """{title}
V1 a 0 {volts}
R1 a 0 1k
.control
op
let volts = v(a)
echo "level_v = $&volts"
{tail}
.endc
.end
"""


def test_passes_return_their_logs_in_order(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(runner, "spiceinit", lambda: "set num_threads=1\n")
    decks = [(f"level{k}", DECK.format(title=f"level {k}", volts=volts, tail=""))
             for k, volts in enumerate((0.25, 0.75))]
    logs = runner.run_passes(decks, parallel=1)
    assert [runner.parse_figures(text)["level_v"] for text in logs] == [0.25, 0.75]
    assert (tmp_path / "level1.log").exists()


def test_failing_pass_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(runner, "spiceinit", lambda: "set num_threads=1\n")
    decks = [("good", DECK.format(title="good", volts=0.5, tail="")),
             ("bad", DECK.format(title="bad", volts=0.5, tail="quit 1"))]
    with pytest.raises(runner.BenchError, match="bad"):
        runner.run_passes(decks, parallel=1)


def test_unknown_bench_is_refused():
    assert runner.main(["nothing"]) == 2
    assert runner.main(["readout"]) == 2


HEADER = "* run at tt, 1.2 V, 27 C\n.lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"


def test_header_is_moved_to_the_hot_temperature():
    hot = runner.header_at(HEADER, 85)
    assert ".temp 85\n" in hot
    assert ".temp 27" not in hot
    assert hot.replace(".temp 85", ".temp 27") == HEADER


@pytest.mark.parametrize("text", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 40\n"])
def test_header_without_a_single_temperature_fails(text):
    with pytest.raises(runner.BenchError):
        runner.header_at(text, 85)


@pytest.mark.parametrize("average, scale, expected", [(0.024, 12.0, 2.0), (-0.012, 12.0, -1.0), (0.024, 6.0, 4.0)])
def test_held_residual_in_ff_keeps_its_sign(average, scale, expected):
    assert runner.held_residual_ff(average, scale) == pytest.approx(expected)


@pytest.mark.parametrize("scale", [0.0, -12.0, float("nan")])
def test_held_residual_needs_a_positive_scale(scale):
    with pytest.raises(runner.BenchError):
        runner.held_residual_ff(0.01, scale)


def test_held_setting_keeps_code_and_duty_and_steps_the_signal():
    lines, stop = runner.setting_stimulus([(21, 7, 0), (21, 7, 30)], 1)
    sources = {line.split()[0]: line for line in lines}
    assert sources["Vcode0"].endswith("pwl(0 {vdd})")
    assert sources["Vcode1"].endswith("pwl(0 0)")
    assert sources["Vcode5"].endswith("{vdd}")
    assert sources["Vduty0"].endswith("pwl(0 {vdd})")
    assert sources["Vduty3"].endswith("pwl(0 0)")
    # a dithered code is averaged over 16 cycles, so the step comes 17 cycles after the first setting
    assert "pwl(0 0 25.1u 0 25.11u 30)" in sources["Vsignal"]
    assert stop == 25 + 1 + runner.STEP_CYCLES



def fake_runs(outcomes):
    """A stand-in for run_all: outcomes maps a pass name to its (log, return code); calls are recorded."""
    calls = []

    def run(decks, parallel):
        calls.append([name for name, _ in decks])
        return [outcomes[name] for name, _ in decks]

    return run, calls


STOPPED_LOG = "transient_us = 55.5\ntransient stopped at 5.55041E-05\n"


def test_passes_that_run_through_are_not_repeated():
    run, calls = fake_runs({"a": ("x = 1\n", 0), "b": ("x = 2\n", 0)})
    logs, stops = runner.run_with_retry([("a", ""), ("b", "")], [("a_again", ""), ("b_again", "")], run=run)
    assert logs == ["x = 1\n", "x = 2\n"]
    assert stops == {}
    assert calls == [["a", "b"]]


def test_stopped_pass_runs_again_and_keeps_both_logs():
    run, calls = fake_runs({"a": ("x = 1\n", 0), "b": (STOPPED_LOG, 1), "b_again": ("x = 3\n", 0)})
    logs, stops = runner.run_with_retry([("a", ""), ("b", "")], [("a_again", ""), ("b_again", "")], run=run)
    assert calls == [["a", "b"], ["b_again"]]
    assert logs[0] == "x = 1\n"
    assert logs[1].startswith(STOPPED_LOG) and logs[1].endswith("x = 3\n")
    assert runner.parse_figures(logs[1])["x"] == 3
    assert stops == {"b": pytest.approx(55.5041)}


def test_second_try_decks_keep_the_first_ones_and_change_to_gear(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title\n.control\ntran 1n 1u\n.endc\n.end\n")
    first, again = runner.with_retry("trim", body, {"mismatch_ff": 200}, {}, [], "h.spice", "n.spice")
    assert first[0] == "trim" and again[0] == "trim_again"
    assert "method=gear" not in first[1]
    assert again[1] == first[1].replace(".control\n", ".control\noption method=gear\n", 1)


@pytest.mark.parametrize("option", [".option method=gear", ".OPTIONS reltol=1e-3 method = Gear"])
def test_second_try_of_a_gear_deck_tightens_the_charge_tolerance(tmp_path, option):
    body = tmp_path / "body.sp"
    body.write_text(f"title\n{option}\n.control\ntran 1n 1u\n.endc\n.end\n")
    first, again = runner.with_retry("block", body, {}, {}, [], "h.spice", "n.spice")
    assert again[1] == first[1].replace(".control\n", ".control\noption chgtol=5e-15\n", 1)
    assert "\noption method=gear\n" not in again[1]


def test_a_comment_naming_gear_leaves_the_second_try_on_gear(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title\n* Gear would ring here, method=gear\n.option method=trap\n.control\ntran 1n 1u\n.endc\n")
    first, again = runner.with_retry("trim", body, {}, {}, [], "h.spice", "n.spice")
    assert "option method=gear\n" in again[1] and "chgtol" not in again[1]


def test_stops_print_each_pass_run_again(capsys):
    runner.print_stops({"a": 55.5041, "b": 72.0})
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["passes_run_again = 2", "a_stop_us = 55.5041", "b_stop_us = 72"]


def test_no_stop_prints_none_run_again(capsys):
    runner.print_stops({})
    assert capsys.readouterr().out.splitlines() == ["passes_run_again = 0"]


@pytest.mark.parametrize("outcomes", [
    {"a": ("search did not finish by cycle 199\n", 1)},
    {"a": (STOPPED_LOG, 1), "a_again": ("search did not finish by cycle 199\n", 1)},
    {"a": (STOPPED_LOG, 1), "a_again": (STOPPED_LOG, 1)},
])
def test_other_failures_and_second_stops_fail(outcomes):
    run, _ = fake_runs(outcomes)
    with pytest.raises(runner.BenchError):
        runner.run_with_retry([("a", "")], [("a_again", "")], run=run)


# drift: the code placed from two held codes

def test_bracket_straddles_the_nominal_code():
    assert runner.bracket(200) == (0, 20, 22)
    assert runner.bracket(-150) == (1, 15, 17)


def test_bracket_beyond_the_array_fails():
    with pytest.raises(runner.BenchError, match="beyond"):
        runner.bracket(300)


@pytest.mark.parametrize("low_v, high_v, expected", [
    (0.1, -0.1, (21, 0)),      # halfway between codes 20 and 22
    (0.15, -0.05, (21, 8)),    # three quarters of the way
    (0.05, -0.15, (20, 8)),    # a quarter of the way
    (0.001, -0.2, (20, 0)),    # just past code 20
])
def test_interpolated_code(low_v, high_v, expected):
    assert runner.interpolated_code(20, 22, low_v, high_v) == expected


def test_interpolated_duty_of_sixteen_carries_into_the_code():
    # 20 + 2 x 0.999 = 21.998, a duty of 15.97 rounds to the next code
    assert runner.interpolated_code(20, 22, 0.999, -0.001) == (22, 0)


@pytest.mark.parametrize("low_v, high_v", [(-0.1, 0.1), (0.1, 0.05), (-0.05, -0.1), (0.0, -0.1)])
def test_held_codes_that_do_not_bracket_zero_fail(low_v, high_v):
    with pytest.raises(runner.BenchError, match="bracket"):
        runner.interpolated_code(20, 22, low_v, high_v)


# breakpoints through the strobes

def test_decision_cycles_of_the_search():
    assert runner.decision_cycles() == [23, 41, 59, 77, 95, 113, 131, 149, 167, 185]


def guide_times(lines):
    text = " ".join(line.removeprefix("+ ") for line in lines[:-1])
    assert text.startswith("Vguide guide 0 pwl(") and text.endswith(")")
    values = text[len("Vguide guide 0 pwl("):-1].split()
    assert values[1::2] == ["0"] * (len(values) // 2)
    return [float(value.removesuffix("n")) for value in values[0::2]]


def test_guide_covers_both_strobe_edges_of_each_decision_cycle():
    times = guide_times(runner.strobe_guide([23, 41], spans=((2.5, 8.5), (500.0, 503.5)), spacing_ps=100))
    assert times == sorted(times)
    assert times[0] == pytest.approx(23002.5)
    assert min(t for t in times if t > 23100) == pytest.approx(23500.0)
    assert max(t for t in times if t < 24000) == pytest.approx(23503.5)
    assert times[-1] == pytest.approx(41503.5)
    steps = [later - earlier for earlier, later in zip(times, times[1:]) if later - earlier < 1]
    assert steps == pytest.approx([0.1] * len(steps))
    # 61 corners over the rising edge and 36 over the falling edge, in each of the two cycles
    assert len(times) == 2 * (61 + 36)
