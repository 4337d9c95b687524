import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_trims  # noqa: E402

MODEL = ("code_sign_200 = 0\ncode_magnitude_200 = 21\nduty_200 = 3\nmodel_residual_200_ff = 0.31\n"
         "code_sign_m150 = 1\ncode_magnitude_m150 = 16\nduty_m150 = 1\nmodel_residual_m150_ff = -0.12\n")


def write(root, bench, case, text):
    folder = root / "spec" / bench / case
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def trim_text(sign, code, duty, residual):
    return (f"code_sign = {sign}\ncode_magnitude = {code}\nduty = {duty}\nresidual_signed_ff = {residual}\n"
            f"residual_offset_ff = {abs(residual)}\n")


def runs(tmp_path, model=MODEL, plus=trim_text(0, 21, 2, -0.2), minus=trim_text(1, 16, 2, -0.1)):
    write(tmp_path / "model", "model", "typical", model)
    write(tmp_path / "plus", "trim", "typical_mismatch_ff_200.0", plus)
    write(tmp_path / "minus", "trim", "typical_mismatch_ff_-150.0", minus)
    return ["--model", str(tmp_path / "model"), "--trim", str(tmp_path / "plus"), "--trim", str(tmp_path / "minus"),
            "--corner", "typical", "--title", "Trims", "--note", "Run by hand.", "--out", str(tmp_path / "out.rst")]


def test_distance_in_duty_steps_and_fF_both_ways():
    assert model_trims.distance((0, 21, 3, 0.31), (0, 21, 2, -0.2)) == (1, pytest.approx(0.51))
    assert model_trims.distance((0, 21, 2, -0.2), (0, 22, 1, 0.31)) == (-15, pytest.approx(-0.51))


def test_other_signs_fail():
    with pytest.raises(model_trims.RecordError):
        model_trims.distance((0, 21, 3, 0.31), (1, 21, 3, 0.31))


def test_record_of_a_corner(tmp_path):
    assert model_trims.main(runs(tmp_path)) == 0
    text = (tmp_path / "out.rst").read_text()
    assert text.startswith("Trims\n=====\n\nRun by hand.\n")
    assert "sign 0, code 21, duty 3, +0.310 fF" in text and "sign 0, code 21, duty 2, -0.200 fF" in text
    assert "+1 duty steps, +0.510 fF" in text
    assert "sign 1, code 16, duty 1, -0.120 fF" in text and "-1 duty steps, -0.020 fF" in text


def test_missing_trim_figure_is_a_failure_in_the_record(tmp_path):
    assert model_trims.main(runs(tmp_path, plus="transient stopped at 5e-05\n")) == 0
    text = (tmp_path / "out.rst").read_text()
    assert "FAILED: no figure code_sign, code_magnitude, duty, residual_signed_ff" in text


def test_trims_not_run_are_named_so(tmp_path):
    arguments = runs(tmp_path)
    arguments = [value for index, value in enumerate(arguments)
                 if value != "--trim" and (index == 0 or arguments[index - 1] != "--trim")]
    assert model_trims.main(arguments) == 0
    text = (tmp_path / "out.rst").read_text()
    assert text.count("     - not run") == 2 and "FAILED" not in text


def test_garbled_figure_fails(tmp_path):
    assert model_trims.main(runs(tmp_path, model=MODEL.replace("duty_200 = 3", "duty_200 = three"))) == 1


def test_missing_run_folder_fails(tmp_path):
    arguments = runs(tmp_path)
    arguments[1] = str(tmp_path / "nothing")
    assert model_trims.main(arguments) == 1


def test_trim_case_without_a_mismatch_fails(tmp_path):
    write(tmp_path / "odd", "trim", "typical", trim_text(0, 21, 2, -0.2))
    with pytest.raises(model_trims.RecordError):
        model_trims.trim_cases(tmp_path / "odd")
