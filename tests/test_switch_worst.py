import re
from pathlib import Path

import pytest
from measure_case import run_case

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "switch_worst_reference.sp"

def run(tmp_path, params=None, replace=()):
    text = CASE.read_text()
    if params:
        text = re.sub(r"^\.param .*$", ".param " + " ".join(f"{k}={v}" for k, v in params.items()), text,
                      count=1, flags=re.M)
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)

    return run_case(tmp_path, "switch_worst.sp", text, "switch_worst.inc", timeout=60)


@pytest.mark.parametrize("o_peak,o_level,u_peak,u_level", [(5, 0.3, 8, 0.55), (8, 0.55, 5, 0.3)])
def test_single_peaks(tmp_path, o_peak, o_level, u_peak, u_level):
    code, figures = run(tmp_path, dict(o_peak=o_peak, o_level=o_level, u_peak=u_peak, u_level=u_level))
    assert code == 0
    assert figures["s_o_max_kohm"] == pytest.approx(o_peak, abs=1e-6)
    assert figures["s_o_worst_v"] == pytest.approx(o_level, abs=1e-6)
    assert figures["s_u_max_kohm"] == pytest.approx(u_peak, abs=1e-6)
    assert figures["s_u_worst_v"] == pytest.approx(u_level, abs=1e-6)


def test_peaks_at_the_ends_of_the_sweep(tmp_path):
    code, figures = run(tmp_path, dict(o_peak=6, o_level=0.2, u_peak=7, u_level=0.7))
    assert code == 0
    assert figures["s_o_max_kohm"] == pytest.approx(6, abs=1e-6)
    assert figures["s_o_worst_v"] == pytest.approx(0.2, abs=1e-6)
    assert figures["s_u_max_kohm"] == pytest.approx(7, abs=1e-6)
    assert figures["s_u_worst_v"] == pytest.approx(0.7, abs=1e-6)


def test_flat_top_gives_its_lowest_level(tmp_path):
    # S_o clipped to 5 kohm from 0.35 V to 0.45 V
    flat = "Bo s_o 0 v = min(5, 8 - 40*abs(v(level) - 0.4))"
    code, figures = run(tmp_path, replace=[("Bo s_o 0 v = o_peak - 10*abs(v(level) - o_level)", flat)])
    assert code == 0
    assert figures["s_o_max_kohm"] == pytest.approx(5, abs=1e-6)
    assert figures["s_o_worst_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["s_u_worst_v"] == pytest.approx(0.55, abs=1e-6)


@pytest.mark.parametrize("old,new", [
    ("let s_o_kohm = v(s_o)\n", ""),
    ("let s_u_kohm = v(s_u)\n", ""),
    ("let sweep = v(level)\n", ""),
    ("let s_o_kohm = v(s_o)\n", "let s_o_kohm = v(s_o)[0,4]\n"),
    ("let s_u_kohm = v(s_u)\n", "let s_u_kohm = v(s_u)[0,9]\n"),
    ("let sweep = v(level)\n", "let sweep = v(level)[1,10]\n"),
    ("let s_u_kohm = v(s_u)\n", "let s_u_kohm = v(s_u) - 20\n"),
])
def test_bad_vectors_fail(tmp_path, old, new):
    code, figures = run(tmp_path, replace=[(old, new)])
    assert code != 0
    assert "s_o_max_kohm" not in figures
    assert "s_u_max_kohm" not in figures
