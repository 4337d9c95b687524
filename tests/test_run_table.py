import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_table  # noqa: E402


def write_case(root, bench, case, text, post=None):
    folder = root / "spec" / bench / case
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


STEPS = "step_min_ff = 8.3\nstep_max_ff = 9.5\nrange_min_ff = 261.6\n"


def test_figures_of_each_case(tmp_path):
    write_case(tmp_path, "steps", "fast_hot_low", STEPS)
    write_case(tmp_path, "startup", "fast_hot_low", "cm_error_mv = 3.5\nother = 1\n")
    rows = run_table.results(tmp_path)
    assert rows == [("startup", "fast_hot_low", {"cm_error_mv": 3.5}, ""),
                    ("steps", "fast_hot_low", {"step_min_ff": 8.3, "step_max_ff": 9.5, "range_min_ff": 261.6}, "")]


def test_last_value_of_a_figure_counts():
    assert run_table.figures("sample = 1\nsample = -2\n") == {"sample": -2.0}


def test_post_log_figures_count(tmp_path):
    folder = write_case(tmp_path, "startup", "typical", "nothing\n", post="cm_error_mv = 7\n")
    assert run_table.case_result("startup", folder) == ("typical", {"cm_error_mv": 7.0}, "")


def test_stopped_transient_is_a_failure(tmp_path):
    text = ("doAnalyses: TRAN:  Timestep too small; time = 5.3e-05, timestep = 2.5e-20: trouble with node \"vref\"\n"
            "transient stopped at 5.3e-05\n")
    folder = write_case(tmp_path, "trim", "fast_hot_low_mismatch_ff_200", text)
    case, values, failure = run_table.case_result("trim", folder)
    assert values == {}
    assert failure == 'timestep too small at 53 us, node "vref"'
    assert "FAILED: timestep too small at 53 us" in run_table.table([("trim", case, values, failure)])


def test_missing_figure_is_a_failure(tmp_path):
    folder = write_case(tmp_path, "steps", "typical", "step_min_ff = 8\n")
    assert run_table.case_result("steps", folder)[2] == "no figure step_max_ff, range_min_ff"


@pytest.mark.parametrize("text", ["step_min_ff = eight\n", "step_min_ff = nan\n"])
def test_garbled_figure_fails(tmp_path, text):
    folder = write_case(tmp_path, "steps", "typical", text)
    with pytest.raises(run_table.TableError):
        run_table.case_result("steps", folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(run_table.TableError):
        run_table.results(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(run_table.TableError):
        run_table.results(tmp_path)
    write_case(tmp_path, "steps", "typical", STEPS).joinpath("run.log").unlink()
    with pytest.raises(run_table.TableError):
        run_table.results(tmp_path)


def test_written_record_names_its_run(tmp_path):
    write_case(tmp_path, "startup", "typical", "cm_error_mv = 3.25\n")
    out = tmp_path / "record.rst"
    assert run_table.main(["--run", str(tmp_path), "--title", "Crossings", "--note", "run at abc", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("Crossings\n=========\n\nrun at abc\n")
    assert "cm_error_mv 3.25" in text


def test_command_bench_log_is_read(tmp_path):
    folder = tmp_path / "spec" / "trim" / "fast_hot_mismatch_ff_240.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("code_sign = 0\ncode_magnitude = 26\nduty = 12\nresidual_offset_ff = 0.51\n"
                                        "window_residual_ff = -0.18\nscale_factor_mv_per_ff = 12.8\n")
    case, values, failure = run_table.case_result("trim", folder)
    assert failure == ""
    assert values["code_magnitude"] == 26 and values["residual_offset_ff"] == 0.51


def test_case_names_are_literals():
    text = run_table.table([("trim", "fast_hot_mismatch_ff_240.0", {"duty": 12.0}, None)])
    assert "     - ``fast_hot_mismatch_ff_240.0``\n" in text
    assert "     - case\n" in text
