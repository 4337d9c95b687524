import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402
import readme_results  # noqa: E402

RULE = "|---|---|---|---|---|---|---|---|"
TABLE = [
    "| Scale factor | at least 10.2, at most 13.8 | 10.9 | mV/fF | slow_cold | 10.9 | 12.1 | met on the schematic |",
    "| Supply current | at most 400 | 211 | uA | typical | 211 | 211 | met on the schematic |",
    "| Smallest step | at least 7.8 | 7.7 | fF | fast_hot sample 2 | 7.7 | 9.3 | not met |",
    "| Switch resistance | at most 5 | 5.5 | kohm | slow_cold | 5.5 | 5.5 | not met |",
    "| Residual | at most 1.5 |  | fF |  |  |  | not measured |",
]
VALUES = """row,where,value,unit,netlist
scale_factor,typical,12.1,mV/fF,schematic
scale_factor,slow_cold,10.9,mV/fF,schematic
supply_current,typical,211,uA,schematic
step_min,typical sample 1,9.3,fF,schematic
step_min,fast_hot sample 1,8.1,fF,schematic
step_min,fast_hot sample 2,7.7,fF,schematic
switch,slow_cold,5.5,kohm,schematic
"""
CONFIG = """kind = "models"
[[spec]]
name = "scale_factor"
about = "Scale factor"
figure = "readout.scale_factor_mv_per_ff"
[[spec]]
name = "supply_current"
about = "Supply current"
figure = "readout.supply_current_ua"
[[spec]]
name = "step_min"
about = "Smallest step"
figure = "steps.step_min_ff"
[[spec]]
name = "switch"
about = "Switch resistance"
figure = "switches.s_u_max_kohm"
[[spec]]
name = "residual"
about = "Residual"
figure = "trim.residual_offset_ff"
"""
TRIM_OK = """transient_us = 234
code_sign = 0
code_magnitude = 21
duty = 7
out_of_range = 0
residual_signed_ff = -0.136
residual_offset_ff = 0.136
window_residual_ff = 0.264
scale_factor_mv_per_ff = 11.89
passes_run_again = 0
"""
NOTE = "From the test run."
SHEET = "\n\n".join(["Title\n=====", *[f".. {name} begin\nold\n.. {name} end" for name in
                                        ("results", "supply", "offsets", "array", "histogram", "cpu")]]) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_report(tmp_path):
    run = tmp_path / "semicap_trim"
    items = [{"name": "residual", "status": "error", "text": "1 of 2 runs gave no value: at slow_cold ..."}]
    write(run / "report.json", json.dumps({"name": "semicap_trim", "verdict": "OPEN", "version": "9",
                                           "checks": {"spec": {"status": "open", "seconds": 600.0, "items": items}}}))
    write(run / "spec" / "table.md", "\n".join([readme_results.HEADER, RULE, *TABLE]) + "\n")
    write(run / "spec" / "values.csv", VALUES)
    write(run / "spec" / "readout" / "typical" / "cells.spice", ".include \"/x/build/extracted/cal_array.spice\"\n")
    write(run / "spec" / "readout" / "typical" / "run.log", "Total analysis time (seconds) = 120\n")
    write(run / "spec" / "steps" / "typical_sample_1" / "cells.spice", ".include \"/x/build/extracted/cal_array.spice\"\n")
    write(run / "spec" / "steps" / "typical_sample_1" / "run.log", "Total analysis time (seconds) = 60\n")
    write(run / "spec" / "switches" / "slow_cold" / "cells.spice", ".subckt feedback a b\n.ends\n")
    write(run / "spec" / "switches" / "slow_cold" / "run.log", "Total analysis time (seconds) = 6\n")
    write(run / "spec" / "trim" / "typical_mismatch_ff_200_sample_1" / "command.log", TRIM_OK + "cost_cpu_s = 1800\n")
    write(run / "spec" / "trim" / "typical_mismatch_ff_200_sample_2" / "command.log",
          "trim failed: trim_again: ngspice exited with 1, see trim_again.log\n")
    write(run / "spec" / "trim" / "typical_mismatch_ff_200_sample_2" / "trim.log", "Transient analysis time = 300\n")

    array = tmp_path / "cal_array"
    checks = {"drc": {"status": "pass", "seconds": 14.0, "items": [{"name": "cal_array", "status": "pass",
                                                                    "text": "no violation"}]},
              "lvs": {"status": "pass", "seconds": 1.0, "items": [{"name": "cal_array", "status": "pass",
                                                                   "text": "64 devices and 15 ports match"}]}}
    write(array / "report.json", json.dumps({"name": "cal_array", "verdict": "PASS", "figures":
                                             {"cal_array.area_um2": 6010.884}, "checks": checks}))
    write(array / "spec" / "table.md", "\n".join([readme_results.HEADER, RULE,
                                                  "| Steps | at least 7.8, at most 11 | 8.5 | fF | fast_hot | 8.5 | 10.2 | met |"]))
    write(array / "spec" / "values.csv", "row,where,value,unit,netlist\nsteps,typical,9.4,fF,layout\n")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(SHEET)
    return run, array, config, sheet


def run_main(run, array, config, sheet, *more):
    return datasheet.main(["--report", str(run), "--array", str(array), "--run-note", NOTE, "--out", str(sheet),
                           "--config", str(config), *more])


def section_rows(text, name):
    """Cells of each list-table row of a generated section."""
    body = text.split(f".. {name} begin")[1].split(f".. {name} end")[0]
    rows = []
    for line in body.splitlines():
        if line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
    return rows


def test_known_answers(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    assert run_main(run, array, config, sheet) == 0
    text = sheet.read_text()
    results = section_rows(text, "results")
    assert results[0] == ["Row", "Limit", "Unit", "typical", "slow_cold", "fast_hot", "Margin", "View", "Status"]
    assert results[1] == ["Scale factor", "at least 10.2, at most 13.8", "mV/fF", "12.1", "10.9", "", "+0.7",
                          "schematic, extracted cal_array", "met on the schematic"]
    assert results[3][3:8] == ["9.3", "", "7.7 to 8.1", "-0.1", "schematic, extracted cal_array"]
    assert results[4][6:8] == ["-0.5", "schematic"]
    assert results[5][3:] == ["", "", "", "", "", "not measured (error: 1 of 2 runs gave no value)"]
    assert section_rows(text, "supply")[1] == ["typical", "211", "at most 400", "schematic, extracted cal_array"]
    offsets = section_rows(text, "offsets")
    assert offsets[1] == ["typical", "+200", "1", "0, 21, 7", "-0.136", "+0.264", "11.89", "not run"]
    assert offsets[2][3:] == ["", "no figure (trim_again: ngspice exited with 1)", "", "", "not run"]
    assert section_rows(text, "array")[1] == ["Area", "6011 um2", "drawn layout"]
    assert section_rows(text, "histogram")[1] == ["not run"]
    cpu = section_rows(text, "cpu")
    assert ["trim", "2", "5.0 to 30.0", "35.0"] in cpu
    assert "Title\n=====" in text and NOTE in text


def test_margin_of_a_max_row_and_a_min_row():
    assert datasheet.margin([0.3, 0.45], (None, 0.5)) == pytest.approx(0.05)
    assert datasheet.margin([0.45, 0.3], (None, 0.5)) == pytest.approx(0.05)
    assert datasheet.margin([0.6], (None, 0.5)) == pytest.approx(-0.1)
    assert datasheet.margin([9.0, 8.0], (7.8, None)) == pytest.approx(0.2)
    assert datasheet.margin([8.0, 9.0], (7.8, None)) == pytest.approx(0.2)
    assert datasheet.margin([7.5], (7.8, None)) == pytest.approx(-0.3)
    assert datasheet.margin([13.0, 10.5], (10.2, 13.8)) == pytest.approx(0.3)


def test_limits_parsed_or_refused():
    assert datasheet.parse_limit("at least 10.2, at most 13.8") == (10.2, 13.8)
    assert datasheet.parse_limit("at most 0") == (None, 0.0)
    assert datasheet.parse_limit("at least 254") == (254.0, None)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_limit("within 5%")


def test_model_residuals_fill_their_cells(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    write(run / "spec" / "model" / "typical" / "command.log",
          "model_residual_200_ff = 0.21\nmodel_residual_m150_ff = -0.05\ncost_cpu_s = 30\n")
    assert run_main(run, array, config, sheet) == 0
    offsets = section_rows(sheet.read_text(), "offsets")
    assert offsets[1][7] == "+0.210"
    assert offsets[2][7] == "+0.210"


def test_model_run_without_its_figure_fails(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    write(run / "spec" / "model" / "typical" / "command.log", "model_residual_m150_ff = -0.05\ncost_cpu_s = 30\n")
    assert run_main(run, array, config, sheet) == 1


def test_histogram_count(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    log = tmp_path / "histogram.txt"
    log.write_text("parts = 200\nbeyond_limit = 2\nafter_max_ff = 1.62\n")
    assert run_main(run, array, config, sheet, "--histogram", str(log)) == 0
    assert section_rows(sheet.read_text(), "histogram")[1] == ["2 of 200"]
    log.write_text("parts = 200\nbeyond_limit = 2.5\n")
    assert run_main(run, array, config, sheet, "--histogram", str(log)) == 1
    log.write_text("parts = 200\nbeyond_limit = 201\n")
    assert run_main(run, array, config, sheet, "--histogram", str(log)) == 1
    log.write_text("histogram written\n")
    assert run_main(run, array, config, sheet, "--histogram", str(log)) == 1


def test_missing_report_fails(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    (run / "report.json").unlink()
    assert run_main(run, array, config, sheet) == 1
    assert sheet.read_text() == SHEET


def test_garbled_report_fails(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    (run / "report.json").write_text("{\"verdict\": ")
    assert run_main(run, array, config, sheet) == 1


def test_missing_array_report_fails(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    (array / "report.json").unlink()
    assert run_main(run, array, config, sheet) == 1


def test_garbled_trim_log_fails(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    log = run / "spec" / "trim" / "typical_mismatch_ff_200_sample_1" / "command.log"
    log.write_text(TRIM_OK.replace("residual_signed_ff = -0.136", "residual_signed_ff = nan"))
    assert run_main(run, array, config, sheet) == 1
    log.write_text(TRIM_OK.replace("duty = 7\n", ""))
    assert run_main(run, array, config, sheet) == 1


def test_missing_section_fails(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    sheet.write_text(SHEET.replace(".. offsets end", ""))
    assert run_main(run, array, config, sheet) == 1


def test_missing_values_fail(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    (run / "spec" / "values.csv").unlink()
    assert run_main(run, array, config, sheet) == 1


def test_failed_model_run_is_listed(tmp_path):
    run, array, config, sheet = make_report(tmp_path)
    write(run / "spec" / "model" / "typical" / "command.log",
          "model failed: held_200: ngspice exited with 1, see held_200.log\ncost_cpu_s = 30\n")
    assert run_main(run, array, config, sheet) == 0
    assert section_rows(sheet.read_text(), "offsets")[1][7] == "no figure (held_200: ngspice exited with 1)"

