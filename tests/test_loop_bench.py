import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_bench  # noqa: E402
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "booster_tian_reference.sp"
VALUES = {"gm1": 1e-3, "r1": 100e3, "c1": 10e-12, "cb": 6e-12, "g2": 1e-3, "rm": 10e3, "cmn": 0.1e-12,
          "cmp": 0.4e-12}

OTA = """* cells
.subckt inv A Y
XP Y A vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends inv
.subckt ota inp inn outp outn vcm ibias phi1 phi2 vdd vss
XN3 outn gbn foldn vss sg13_lv_nmos w=24u l=0.5u ng=4
XN4 outp gbp foldp vss sg13_lv_nmos w=24u l=0.5u ng=4
XA2 gbn foldn atn atn sg13_lv_pmos w=2u l=2u ng=1
XA4C gbn vbnc aon vss sg13_lv_nmos w=8u l=0.5u ng=2
.ends ota
.subckt feedback a b
XN3 a gbn b b sg13_lv_nmos w=1u l=1u
.ends feedback
"""


# Tian probes in the netlist

def test_each_cascode_gate_is_parted_from_its_booster():
    probed = loop_bench.probed_netlist(OTA)
    ota = probed[probed.index(".subckt ota"):probed.index(".ends ota")]
    assert "XN3 outn gbn_probe foldn vss" in ota
    assert "XN4 outp gbp_probe foldp vss" in ota
    # the booster's own devices keep their nets
    assert "XA2 gbn foldn atn atn" in ota
    assert "XA4C gbn vbnc aon vss" in ota
    assert "Vprobe_n gbn_probe gbn dc 0 ac 0" in ota
    assert "Iprobe_n 0 gbn_probe dc 0 ac 0" in ota
    assert "Vprobe_p gbp_probe gbp dc 0 ac 0" in ota
    # other cells are left as they were
    assert probed[probed.index(".subckt feedback"):] == OTA[OTA.index(".subckt feedback"):]


def test_netlist_without_an_ota_fails():
    with pytest.raises(runner.BenchError, match="0 ota"):
        loop_bench.probed_netlist(OTA.replace(".subckt ota", ".subckt amplifier").replace(".ends ota", ".ends amplifier"))


def test_cascode_on_another_gate_fails():
    with pytest.raises(runner.BenchError, match="XN4"):
        loop_bench.probed_netlist(OTA.replace("XN4 outp gbp foldp", "XN4 outp vbnc foldp"))


# worst booster margin

@pytest.mark.parametrize("order", [(50.0, 60.0, 70.0, 80.0), (80.0, 70.0, 60.0, 50.0), (70.0, 50.0, 80.0, 60.0)])
def test_worst_margin_in_any_order(order):
    figures = dict(zip(loop_bench.MARGINS, order))
    assert loop_bench.booster_margin(figures) == 50.0


def test_missing_margin_fails():
    figures = dict(zip(loop_bench.MARGINS[:3], (50.0, 60.0, 70.0)))
    with pytest.raises(runner.BenchError, match="booster_p_margin_phase1_deg"):
        loop_bench.booster_margin(figures)


# booster loop arithmetic against two loops of known margin

def loop_gain(f, v, second_cap):
    s = 2j * math.pi * f
    first = v["gm1"] * v["r1"] / (1 + s * v["r1"] * (v["c1"] + v["cb"]))
    second = v["g2"] * v["rm"] / (1 + s * v["rm"] * second_cap)
    return first * second


def hand_margin(v, second_cap):
    low, high = 1e3, 1e10
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(loop_gain(mid, v, second_cap)) > 1:
            low = mid
        else:
            high = mid
    return 180 + math.degrees(cmath.phase(loop_gain(low, v, second_cap)))


def run_case(tmp_path, params=None, drop=None):
    text = CASE.read_text()
    merged = dict(VALUES, **(params or {}))
    text = re.sub(r"^\.param .*$", ".param " + " ".join(f"{k}={merged[k]:g}" for k in VALUES), text, count=1,
                  flags=re.M)
    if drop:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(drop))
    text = text.replace("../../benches/booster_tian.inc", str(ROOT / "benches" / "booster_tian.inc"))
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, ROOT=str(ROOT)))
    figures = {name: float(value) for name, value in re.findall(r"^(margin_[np]_deg) = (\S+)", result.stdout, re.M)}
    return result.returncode, figures, merged


@pytest.mark.parametrize("caps", [(0.1e-12, 0.4e-12), (0.4e-12, 0.1e-12)])
def test_each_side_reads_its_own_margin(tmp_path, caps):
    code, figures, values = run_case(tmp_path, {"cmn": caps[0], "cmp": caps[1]})
    assert code == 0
    assert figures["margin_n_deg"] == pytest.approx(hand_margin(values, caps[0]), abs=1.0)
    assert figures["margin_p_deg"] == pytest.approx(hand_margin(values, caps[1]), abs=1.0)
    # the lower second pole costs about 30 degrees, so a swap of the sides shows
    assert abs(figures["margin_n_deg"] - figures["margin_p_deg"]) > 20


def test_gain_below_unity_fails(tmp_path):
    code, figures, _ = run_case(tmp_path, {"gm1": 1e-7})
    assert code != 0
    assert not figures


def test_missing_current_injection_fails(tmp_path):
    code, figures, _ = run_case(tmp_path, drop="Iprobe_p")
    assert code != 0
    assert "margin_p_deg" not in figures
