import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tian_reference.sp"
VALUES = {"gm1": 1e-3, "r1": 100e3, "c1": 10e-12, "cb": 6e-12, "g2": 1e-3, "rm": 10e3, "cm": 0.1e-12}


def loop_gain(f, v):
    s = 2j * math.pi * f
    first = v["gm1"] * v["r1"] / (1 + s * v["r1"] * (v["c1"] + v["cb"]))
    second = v["g2"] * v["rm"] / (1 + s * v["rm"] * v["cm"])
    return first * second


def hand_margin(v):
    low, high = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(loop_gain(mid, v)) > 1:
            low = mid
        else:
            high = mid
    return 180 + math.degrees(cmath.phase(loop_gain(low, v)))


def run_case(tmp_path, params=None, drop=None):
    text = CASE.read_text()
    if params:
        merged = dict(VALUES, **params)
        line = ".param " + " ".join(f"{k}={merged[k]:g}" for k in VALUES)
        text = re.sub(r"^\.param .*$", line, text, count=1, flags=re.M)
    if drop:
        text = "\n".join(x for x in text.splitlines() if not x.startswith(drop))
    # the case includes the bench arithmetic by a relative path
    text = text.replace("../../benches/tian.inc", str(ROOT / "benches" / "tian.inc"))
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=30)
    found = re.search(r"^phase_margin_deg = (\S+)", result.stdout, re.M)
    return result.returncode, (float(found.group(1)) if found else None)


def test_margin_matches_hand_value(tmp_path):
    code, margin = run_case(tmp_path)
    assert code == 0
    assert margin == pytest.approx(hand_margin(VALUES), abs=1.0)
    assert margin == pytest.approx(61.3, abs=1.0)


def test_margin_follows_a_moved_pole(tmp_path):
    # a second pole four times lower costs about 30 degrees
    changed = {"cm": 0.4e-12}
    code, margin = run_case(tmp_path, changed)
    assert code == 0
    assert margin == pytest.approx(hand_margin(dict(VALUES, **changed)), abs=1.0)
    assert margin < 45


def test_gain_below_unity_prints_no_margin(tmp_path):
    code, margin = run_case(tmp_path, {"gm1": 1e-7})
    assert margin is None
    assert code != 0


def test_missing_injection_prints_no_margin(tmp_path):
    code, margin = run_case(tmp_path, drop="Iinj_n")
    assert margin is None
