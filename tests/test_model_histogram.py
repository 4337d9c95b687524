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


def test_data_file_and_figures(tmp_path, capsys):
    assert histogram.main(["--parameters", str(parameters.NOMINAL), "--out", str(tmp_path)]) == 0
    with open(tmp_path / "residuals.csv") as handle:
        assert len(list(csv.DictReader(handle))) == histogram.PARTS
    assert "beyond_limit = " in capsys.readouterr().out


def test_missing_parameter_file_fails(tmp_path):
    assert histogram.main(["--parameters", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
