import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readme_results  # noqa: E402

ROW = "| Scale factor | at least 10.2, at most 13.8 | 11.9 | mV/fF | typical | 11.9 | 12.1 | met on the schematic |"


VALUES = """row,where,value,unit,netlist
scale_factor,typical,11.9,mV/fF,schematic
scale_factor,slow_cold sample 1,10.9,mV/fF,schematic
scale_factor,slow_cold sample 2,10.7,mV/fF,extracted
"""
CORNER_ROW = ("| Scale factor | at least 10.2, at most 13.8 | mV/fF | 11.9 | 10.7 to 10.9 |  | extracted, schematic "
              "| met on the schematic |")


def make_run(tmp_path, verdict="OPEN", table=None, values=VALUES):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"name": "semicap_trim", "verdict": verdict, "version": "9"}))
    if table is None:
        table = "\n".join([readme_results.HEADER, "|---|---|---|---|---|---|---|---|", ROW]) + "\n"
    (run / "spec" / "table.md").write_text(table)
    (run / "spec" / "values.csv").write_text(values)
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "scale_factor"\nabout = "Scale factor"\nfigure = "readout.x"\nmin = 10.2\n')
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{readme_results.BEGIN}\nold\n{readme_results.END}\n\n## after\n")
    return run, readme


def test_section_replaced_with_verdict_and_rows(tmp_path):
    run, readme = make_run(tmp_path)
    readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml")])
    text = readme.read_text()
    assert "\nold\n" not in text
    assert "SIGNOFF OPEN" in text
    assert CORNER_ROW in text
    assert readme_results.CORNER_HEADER in text
    assert text.index("# title") < text.index(CORNER_ROW) < text.index("## after")


def test_run_named_where_it_was_made(tmp_path):
    run, readme = make_run(tmp_path)
    readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml"), "--where", "at commit abc1234"])
    assert "config.toml` at commit abc1234 (signoff 9)" in readme.read_text()


def test_missing_report_fails(tmp_path):
    run, readme = make_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(FileNotFoundError):
        readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml")])


def test_report_without_verdict_fails(tmp_path):
    run, readme = make_run(tmp_path, verdict="MAYBE")
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml")])


@pytest.mark.parametrize(
    "table",
    ["", "| Row | Limit |\n|---|---|\n| a | b |\n", readme_results.HEADER + "\n|---|---|---|---|---|---|---|---|\nnot a row\n",
     readme_results.HEADER + "\n|---|---|---|---|---|---|---|---|\n"],
)
def test_garbled_table_fails(tmp_path, table):
    run, readme = make_run(tmp_path, table=table)
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml")])


def test_readme_without_markers_fails(tmp_path):
    run, readme = make_run(tmp_path)
    readme.write_text("# title\n")
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml")])


def test_row_in_no_configuration_fails(tmp_path):
    run, readme = make_run(tmp_path)
    (tmp_path / "config.toml").write_text('[[spec]]\nname = "other"\nabout = "Other"\nfigure = "x.y"\nmin = 1\n')
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml")])


@pytest.mark.parametrize("values", ["row,where,value\nscale_factor,typical,1\n",
                                    VALUES + "scale_factor,typical,eleven,mV/fF,schematic\n",
                                    VALUES + "scale_factor,typical,nan,mV/fF,schematic\n"])
def test_garbled_values_fail(tmp_path, values):
    run, readme = make_run(tmp_path, values=values)
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme), "--config", str(tmp_path / "config.toml")])


def test_spread_in_either_order():
    assert readme_results.spread([10.9, 10.7]) == readme_results.spread([10.7, 10.9]) == "10.7 to 10.9"
    assert readme_results.spread([11.9]) == "11.9"


def test_row_without_values_has_empty_corners():
    table = [readme_results.HEADER, "|---|", ROW]
    lines = readme_results.corner_table(table, {"Scale factor": "scale_factor"}, {})
    assert lines[2] == "| Scale factor | at least 10.2, at most 13.8 | mV/fF |  |  |  |  | met on the schematic |"


def test_included_rows_are_found(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "noise"\nabout = "Noise"\nfigure = "n.x"\nmax = 1\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "own"\nabout = "Own"\nfigure = "o.x"\nmax = 1\n')
    monkeypatch.setattr(readme_results, "ROOT", tmp_path)
    assert readme_results.row_names(tmp_path / "config.toml") == {"Noise": "noise", "Own": "own"}
