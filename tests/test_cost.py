import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402

CASE = ROOT / "tests" / "cases" / "cost_reference.sp"


def block(accepted, rejected, iterations, cpu_s):
    return (f"Accepted timepoints = {accepted}\n\nRejected timepoints = {rejected}\n\n"
            f"Transient iterations = {iterations}\n\nTransient analysis time = {cpu_s}\n")


# two transients: 2 s over 10 us and 6 s over 20 us
TWO = ("No. of Data Rows : 1000\n" + block(1000, 5, 2500, 2.0) + "transient_us = 10\n"
       + "pair0_step_ff = 30.1\n" + block(3000, 7, 7100, 6.0) + "transient_us = 20\n")


def test_log_of_a_real_transient(tmp_path):
    deck = tmp_path / "cost.sp"
    deck.write_text(CASE.read_text())
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    (found,) = cost.parse(result.stdout)
    rows = float(re.search(r"^rows = (\S+)$", result.stdout, re.M).group(1))
    assert found["accepted"] == rows
    assert found["accepted"] > 100
    assert found["iterations"] >= found["accepted"]
    assert found["rejected"] >= 0
    assert found["cpu_s"] >= 0
    assert found["span_us"] == pytest.approx(20)


def test_sums_over_two_transients():
    figures = cost.totals(cost.parse(TWO))
    assert figures["cost_timepoints"] == 4000
    assert figures["cost_rejected"] == 12
    assert figures["cost_cpu_s"] == pytest.approx(8.0)
    # total over total: 8 s / 30 us, where the mean of the two rates would be 0.25
    assert figures["cost_cpu_s_per_us"] == pytest.approx(8.0 / 30)
    assert figures["cost_timepoints_per_us"] == pytest.approx(4000 / 30)


def test_blocks_keep_their_own_span():
    first, second = cost.parse(TWO)
    assert first == {"accepted": 1000, "rejected": 5, "iterations": 2500, "cpu_s": 2.0, "span_us": 10}
    assert second == {"accepted": 3000, "rejected": 7, "iterations": 7100, "cpu_s": 6.0, "span_us": 20}


def test_report_lines():
    lines = cost.report(cost.totals(cost.parse(TWO))).splitlines()
    assert lines == [
        "cost_timepoints = 4000",
        "cost_rejected = 12",
        "cost_cpu_s = 8",
        "cost_cpu_s_per_us = 0.26667",
        "cost_timepoints_per_us = 133.33",
    ]


@pytest.mark.parametrize("field", ["Accepted timepoints", "Rejected timepoints", "Transient iterations",
                                   "Transient analysis time"])
@pytest.mark.parametrize("which", [0, 1])
def test_block_missing_a_field_fails(field, which):
    blocks = [block(1000, 5, 2500, 2.0), block(3000, 7, 7100, 6.0)]
    blocks[which] = "\n".join(line for line in blocks[which].splitlines() if not line.startswith(field))
    text = blocks[0] + "\ntransient_us = 10\n" + blocks[1] + "\ntransient_us = 20\n"
    with pytest.raises(cost.CostError):
        cost.parse(text)


@pytest.mark.parametrize("old,new", [
    ("Transient analysis time = 2.0", "Transient analysis time = 2.0s"),
    ("Accepted timepoints = 1000", "Accepted timepoints = "),
    ("Rejected timepoints = 5", "Rejected timepoints = -5"),
    ("Transient iterations = 2500", "Transient iterations = nan"),
    ("transient_us = 10", "transient_us = ten"),
    ("transient_us = 10", "transient_us = 0"),
])
def test_garbled_number_fails(old, new):
    assert old in TWO
    with pytest.raises(cost.CostError):
        cost.parse(TWO.replace(old, new))


@pytest.mark.parametrize("text", ["", "transient_us = 10\n", "No. of Data Rows : 1000\nrows = 1000\n"])
def test_no_rusage_block_fails(text):
    with pytest.raises(cost.CostError):
        cost.parse(text)


@pytest.mark.parametrize("text", [
    TWO.replace("transient_us = 20\n", ""),
    TWO + "transient_us = 5\n",
    block(1000, 5, 2500, 2.0),
])
def test_blocks_and_spans_must_pair(text):
    with pytest.raises(cost.CostError):
        cost.parse(text)


def test_main_reads_a_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(TWO)
    assert cost.main([str(log)]) == 0
    assert "cost_cpu_s_per_us = 0.26667" in capsys.readouterr().out.splitlines()


def test_main_reads_the_run_log_of_the_signoff_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(TWO)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cost.main([]) == 0
    assert "cost_timepoints = 4000" in capsys.readouterr().out.splitlines()


def test_missing_log_fails(tmp_path, capsys):
    assert cost.main([str(tmp_path / "none.log")]) == 1
    assert "cost failed" in capsys.readouterr().err


def test_bad_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("transient_us = 10\n")
    assert cost.main([str(log)]) == 1
