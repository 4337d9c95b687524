import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "pair_measure.inc"

# Settings reach the array in cycles 8, 13, 30 and 35: an undithered code, a dithered one, the next
# code and the step. Each is read from the cycle after it arrives; the arrival cycles carry 0.9 V,
# which any read of the wrong cycle would pick up.
LEVELS = {**{cycle: 0.10 for cycle in range(9, 13)},
          **{cycle: 0.20 + 0.01 * (cycle - 14) for cycle in range(14, 30)},
          **{cycle: 0.05 for cycle in range(31, 35)},
          **{cycle: 0.46 for cycle in range(36, 40)}}


def output_source(levels):
    points = ["0 0.9"]
    for cycle in range(1, 41):
        value = levels.get(cycle, 0.9)
        points.append(f"{cycle - 1 + 0.999:.4f}u {levels.get(cycle - 1, 0.9)} {cycle:.4f}u {value}")
    return "Vp out_p 0 pwl(" + " ".join(points) + ")"


def run_case(tmp_path, levels=LEVELS, counts="( 4 16 4 )", step_cycles=4, drop=None):
    variables = {"first_cycle": 8, "average_cycles": counts, "step_cycles": step_cycles, "signal_ff": 30}
    lines = [f"set {name} = {value}" for name, value in variables.items() if name != drop]
    deck = "\n".join(["pair averages from known levels", output_source(levels), "Vn out_n 0 0", ".control",
                      *lines, "tran 10n 40u", "let output = v(out_p) - v(out_n)", f".include {MEASURE}",
                      ".endc", ".end", ""])
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in
               re.findall(r"^((?:average\d+_v|scale_factor_mv_per_ff)) = (\S+)$", result.stdout, re.M)}
    return figures


def test_averages_and_scale_from_known_levels(tmp_path):
    figures = run_case(tmp_path)
    assert figures["average0_v"] == pytest.approx(0.10, abs=1e-6)
    # the dithered setting climbs 10 mV a cycle, so a window one cycle off reads 10 mV off
    assert figures["average1_v"] == pytest.approx(0.275, abs=1e-6)
    assert figures["average2_v"] == pytest.approx(0.05, abs=1e-6)
    assert figures["scale_factor_mv_per_ff"] == pytest.approx(12.0, abs=1e-4)


def test_counts_follow_the_runner_schedule():
    settings = [(3, 0, 0), (3, 8, 0), (4, 0, 0), (3, 0, 30)]
    assert runner.start_cycles(settings) == [8, 13, 30, 35]
    variables = runner.setting_variables(settings, runner.setting_stimulus(settings, 0)[1])
    assert variables["average_cycles"] == "( 4 16 4 )"
    assert variables["stop"] == "40e-6"


def test_step_below_the_first_setting_gives_a_negative_scale(tmp_path):
    levels = {**LEVELS, **{cycle: -0.26 for cycle in range(36, 40)}}
    figures = run_case(tmp_path, levels)
    assert figures["scale_factor_mv_per_ff"] == pytest.approx(-12.0, abs=1e-4)


def test_missing_counts_give_no_averages(tmp_path):
    figures = run_case(tmp_path, drop="average_cycles")
    assert "average0_v" not in figures
