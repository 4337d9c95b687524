from pathlib import Path

import pytest
from measure_case import run_case

CASE = Path(__file__).resolve().parent / "cases" / "trim_measure_reference.sp"


def run(deck_text, tmp_path):
    return run_case(tmp_path, "trim_measure.sp", deck_text, "trim_measure.inc")


def test_known_waveforms(tmp_path):
    code, figures = run(CASE.read_text(), tmp_path)
    assert code == 0
    assert figures["code_sign"] == 1
    assert figures["code_magnitude"] == 21
    assert figures["duty"] == 5
    assert figures["out_of_range"] == 0
    assert figures["scale_factor_mv_per_ff"] == pytest.approx(12.0, rel=1e-3)
    assert figures["residual_signed_ff"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["residual_offset_ff"] == pytest.approx(1.0, abs=1e-3)
    assert figures["window_residual_ff"] == pytest.approx(2.0, abs=1e-3)
    assert figures["out_p_max_v"] == pytest.approx(0.624, abs=1e-4)
    assert figures["out_n_min_v"] == pytest.approx(0.276, abs=1e-4)


def test_window_is_read_100ns_after_the_last_strobe(tmp_path):
    # the window value arrives at 185.15 us instead, after the read at 185.105 us
    text = CASE.read_text().replace("185.05u", "185.15u").replace("185.06u", "185.16u")
    code, figures = run(text, tmp_path)
    assert code == 0
    assert figures["window_residual_ff"] == pytest.approx(1.0, abs=1e-3)


def test_nine_strobes_fail(tmp_path):
    text = CASE.read_text().replace(" 185u 0 185.01u 1.2 185.91u 1.2 185.92u 0)", ")")
    assert text != CASE.read_text()
    code, figures = run(text, tmp_path)
    assert code != 0
    assert "window_residual_ff" not in figures
    assert "residual_offset_ff" not in figures


def test_eleven_strobes_fail(tmp_path):
    text = CASE.read_text().replace(" 185.92u 0)", " 185.92u 0 195u 0 195.01u 1.2 195.5u 1.2 195.51u 0)")
    assert text != CASE.read_text()
    code, figures = run(text, tmp_path)
    assert code != 0
    assert "window_residual_ff" not in figures


def test_sign_and_flag_low(tmp_path):
    text = CASE.read_text().replace("Vcode5 code5 0 1.2", "Vcode5 code5 0 0").replace("Vrange out_of_range 0 0", "Vrange out_of_range 0 1.2")
    _, figures = run(text, tmp_path)
    assert figures["code_sign"] == 0
    assert figures["out_of_range"] == 1


def test_unfinished_search_prints_no_figures(tmp_path):
    text = CASE.read_text().replace("Vdone done 0 pwl(0 0 190u 0 190.01u 1.2)", "Vdone done 0 0")
    code, figures = run(text, tmp_path)
    assert code != 0
    assert "residual_offset_ff" not in figures
