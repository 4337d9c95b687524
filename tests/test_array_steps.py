import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "array_steps.sp"
UNITS = [1, 2, 4, 8, 8, 8]
PORTS = "sense_p sense_n " + " ".join(f"bp_{side}{bit}" for side in "pn" for bit in range(6)) + " vss"


def stand_in(unit_p, unit_n, extra=()):
    """cal_array of ideal capacitors: one per group and side, and any extra (node, node, fF)."""
    lines = [f".subckt cal_array {PORTS}"]
    for side, unit in (("p", unit_p), ("n", unit_n)):
        for bit, count in enumerate(UNITS):
            lines.append(f"C{side}{bit} sense_{side} bp_{side}{bit} {count * unit}f")
    for index, (first, second, value) in enumerate(extra):
        lines.append(f"Cx{index} {first} {second} {value}f")
    lines.append(".ends cal_array")
    return "\n".join(lines)


def run(tmp_path, cells):
    """The deck as signoff runs it: its title line gives way to a header, then the cells."""
    body = DECK.read_text().split("\n", 1)[1]
    path = tmp_path / "run.sp"
    path.write_text("* array steps on a stand-in\n" + cells + "\n" + body)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def test_ideal_units_give_their_own_steps_and_totals(tmp_path):
    code, figures = run(tmp_path, stand_in(10, 9))
    assert code == 0
    assert figures["step_ff"] == pytest.approx([9, 10], abs=1e-3)
    assert figures["step_min_ff"] == pytest.approx([9], abs=1e-3)
    assert figures["step_max_ff"] == pytest.approx([10], abs=1e-3)
    assert figures["total_p_ff"] == pytest.approx([310], abs=1e-2)
    assert figures["total_n_ff"] == pytest.approx([279], abs=1e-2)
    assert figures["total_mismatch_ff"] == pytest.approx([31], abs=1e-2)


def test_coupling_between_two_groups_moves_their_steps(tmp_path):
    # Code 1 drives bp_p0 while bp_p1 idles on sense_p, so the coupling adds to it; code 3
    # drives both and it drops out again.
    code, figures = run(tmp_path, stand_in(10, 10, [("bp_p0", "bp_p1", 1.5)]))
    assert code == 0
    assert figures["step_max_ff"] == pytest.approx([11.5], abs=1e-3)
    assert figures["step_min_ff"] == pytest.approx([8.5], abs=1e-3)
    assert figures["total_p_ff"] == pytest.approx([310], abs=1e-2)
    assert figures["total_mismatch_ff"] == pytest.approx([0], abs=1e-2)


def test_coupling_to_the_other_summing_node_counts_against_the_code(tmp_path):
    code, figures = run(tmp_path, stand_in(10, 10, [("bp_p5", "sense_n", 2)]))
    assert code == 0
    assert figures["total_p_ff"] == pytest.approx([308], abs=1e-2)
    assert figures["total_n_ff"] == pytest.approx([310], abs=1e-2)
    assert figures["step_min_ff"] == pytest.approx([8], abs=1e-3)


def test_missing_array_gives_no_figures(tmp_path):
    code, figures = run(tmp_path, "")
    assert code != 0
    assert "step_ff" not in figures


def test_garbled_array_gives_no_figures(tmp_path):
    cells = ".subckt cal_array sense_p sense_n bp_p0\nC1 sense_p bp_p0 1f\n.ends cal_array"
    code, figures = run(tmp_path, cells)
    assert code != 0
    assert "step_ff" not in figures
