import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import readme_results  # noqa: E402

ROW = "| Scale factor | at least 10.2, at most 13.8 | 11.9 | mV/fF | typical | 11.9 | 12.1 | met on the schematic |"


def make_run(tmp_path, verdict="OPEN", table=None):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"name": "semicap_trim", "verdict": verdict, "version": "9"}))
    if table is None:
        table = "\n".join([readme_results.HEADER, "|---|---|---|---|---|---|---|---|", ROW]) + "\n"
    (run / "spec" / "table.md").write_text(table)
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{readme_results.BEGIN}\nold\n{readme_results.END}\n\n## after\n")
    return run, readme


def test_section_replaced_with_verdict_and_rows(tmp_path):
    run, readme = make_run(tmp_path)
    readme_results.main(["--run", str(run), "--readme", str(readme)])
    text = readme.read_text()
    assert "old" not in text
    assert "SIGNOFF OPEN" in text
    assert ROW in text
    assert text.index("# title") < text.index(ROW) < text.index("## after")


def test_run_named_where_it_was_made(tmp_path):
    run, readme = make_run(tmp_path)
    readme_results.main(["--run", str(run), "--readme", str(readme), "--where", "at commit abc1234"])
    assert "`signoff run signoff/semicap_trim.toml` at commit abc1234 (signoff 9)" in readme.read_text()


def test_missing_report_fails(tmp_path):
    run, readme = make_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(FileNotFoundError):
        readme_results.main(["--run", str(run), "--readme", str(readme)])


def test_report_without_verdict_fails(tmp_path):
    run, readme = make_run(tmp_path, verdict="MAYBE")
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme)])


@pytest.mark.parametrize(
    "table",
    ["", "| Row | Limit |\n|---|---|\n| a | b |\n", readme_results.HEADER + "\n|---|---|---|---|---|---|---|---|\nnot a row\n",
     readme_results.HEADER + "\n|---|---|---|---|---|---|---|---|\n"],
)
def test_garbled_table_fails(tmp_path, table):
    run, readme = make_run(tmp_path, table=table)
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme)])


def test_readme_without_markers_fails(tmp_path):
    run, readme = make_run(tmp_path)
    readme.write_text("# title\n")
    with pytest.raises(ValueError):
        readme_results.main(["--run", str(run), "--readme", str(readme)])
