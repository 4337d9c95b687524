import csv

import pytest

from model import histogram, parameters


def test_summary_counts_parts_beyond_the_limit_and_out_of_range():
    rows = [{"after_ff": value, "out_of_range": flag} for value, flag in
            [(0.2, 0), (-1.6, 0), (1.5, 0), (12.0, 1), (-0.4, 0)]]
    figures = histogram.summary(rows)
    assert (figures["parts"], figures["beyond_limit"], figures["out_of_range"]) == (5, 2, 1)
    assert figures["after_max_ff"] == pytest.approx(12.0)


def test_a_short_run_is_repeatable_and_spans_the_range():
    first = histogram.run(parameters.nominal(), parts=5)
    assert [row["mismatch_ff"] for row in first] == pytest.approx([-240, -120, 0, 120, 240])
    assert first == histogram.run(parameters.nominal(), parts=5)
    assert all(abs(row["after_ff"]) < 1.5 for row in first)


def test_data_file_of_noiseless_parts_by_hand(tmp_path, capsys):
    # Every spread and error term off: each part reads its mismatch before the trim and the
    # mismatch less its code and duty in 9.3 fF units after it, within a duty step.
    values = parameters.nominal().replace(
        unit_sigma_ff=0.0, su_injection_sigma_ff=0.0, so_injection_sigma_ff=0.0, leakage_sigma_pa=0.0,
        ota_offset_sigma_mv=0.0, comparator_offset_sigma_mv=0.0, ota_noise_factor=0.0, flicker_noise_ff=0.0,
        movement_per_ff_mv=0.0, ota_gain=1e12)
    path = tmp_path / "ideal.toml"
    path.write_text(parameters.dump(values))
    assert histogram.main(["--parameters", str(path), "--out", str(tmp_path)]) == 0
    with open(tmp_path / "residuals.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == histogram.PARTS
    for row in rows:
        mismatch, before, after = (float(row[name]) for name in ("mismatch_ff", "before_ff", "after_ff"))
        trimmed = (int(row["magnitude"]) + int(row["duty"]) / 16) * 9.3
        assert before == pytest.approx(mismatch, abs=1e-6)
        assert after == pytest.approx(mismatch - trimmed * (1 if mismatch > 0 else -1), abs=1e-6)
        assert abs(after) <= 9.3 / 16 + 1e-9
    out = capsys.readouterr().out
    assert "beyond_limit = 0\n" in out and "out_of_range = 0\n" in out


def test_missing_parameter_file_fails(tmp_path):
    assert histogram.main(["--parameters", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
