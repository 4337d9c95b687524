import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import cpu_table  # noqa: E402

README = "# title\n\n## CPU time\n\n<!-- cpu begin -->\nold\n<!-- cpu end -->\n\n## Tools\n"


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def spec_tree(tmp_path):
    spec = tmp_path / "run" / "spec"
    # whole-circuit runs: the cost line of the post script wins over the analysis time
    write(spec / "trim" / "typical_a", "run.log", "Total analysis time (seconds) = 1\n")
    write(spec / "trim" / "typical_a", "post.log", "cost_timepoints = 10\ncost_cpu_s = 600\n")
    write(spec / "trim" / "slow_cold_a", "run.log", "")
    write(spec / "trim" / "slow_cold_a", "post.log", "cost_cpu_s = 1200\n")
    write(spec / "codes" / "typical", "command.log", "pair0\ncost_cpu_s = 1800\n")
    # the last analysis time of a deck is its total
    write(spec / "loop" / "typical", "run.log", "Total analysis time (seconds) = 5\nx\nTotal analysis time (seconds) = 90\n")
    return spec


def test_known_runs(tmp_path):
    benches = cpu_table.collect(spec_tree(tmp_path))
    assert benches == {"codes": [1800.0], "loop": [90.0], "trim": [1200.0, 600.0]}
    lines = cpu_table.table(benches)
    assert lines[2] == "| `codes` | 1 | 30.0 | 30.0 |"
    assert lines[3] == "| `loop` | 1 | 1.5 | 1.5 |"
    assert lines[4] == "| `trim` | 2 | 10.0 to 20.0 | 30.0 |"
    assert lines[5] == "| all ngspice runs | 4 | | 61.5 |"


def test_least_and_most_in_either_order(tmp_path):
    one = cpu_table.table({"trim": [120.0, 60.0]})
    other = cpu_table.table({"trim": [60.0, 120.0]})
    assert one[2] == other[2] == "| `trim` | 2 | 1.0 to 2.0 | 3.0 |"


def test_readme_section_rewritten(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    spec_tree(tmp_path)
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "loop"\ndeck = "a.sp"\n')
    assert cpu_table.main(["--run", str(tmp_path / "run"), "--readme", str(readme), "--config", str(config),
                           "--note", "From run X."]) == 0
    text = readme.read_text()
    assert "old" not in text
    assert "From run X.\n\n| bench |" in text
    assert text.endswith("<!-- cpu end -->\n\n## Tools\n")


@pytest.mark.parametrize("name,text", [
    ("run.log", "nothing here\n"),
    ("run.log", "Total analysis time (seconds) = fast\n"),
    ("run.log", "Total analysis time (seconds) = 0\n"),
    ("run.log", "Total analysis time (seconds) = nan\n"),
])
def test_run_without_a_time_fails(tmp_path, name, text):
    spec = spec_tree(tmp_path)
    write(spec / "noise" / "typical", name, text)
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(spec)


def test_garbled_cost_fails(tmp_path):
    spec = spec_tree(tmp_path)
    write(spec / "readout" / "typical", "post.log", "cost_cpu_s = -3\n")
    write(spec / "readout" / "typical", "run.log", "Total analysis time (seconds) = 4\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(spec)


def test_missing_run_log_fails(tmp_path):
    spec = spec_tree(tmp_path)
    (spec / "steps" / "typical").mkdir(parents=True)
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(spec)


def test_missing_run_folder_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert cpu_table.main(["--run", str(tmp_path / "none"), "--readme", str(readme), "--note", "n"]) == 1
    assert readme.read_text() == README


def test_readme_without_section_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    spec_tree(tmp_path)
    assert cpu_table.main(["--run", str(tmp_path / "run"), "--readme", str(readme), "--note", "n"]) == 1


def test_failed_command_counts_its_passes(tmp_path):
    spec = spec_tree(tmp_path)
    folder = spec / "drift" / "typical"
    write(folder, "command.log", "drift failed: trim_again: ngspice exited with 1\n")
    write(folder, "trim.log", "Transient analysis time = 300\ntransient stopped at 1e-4\n")
    write(folder, "trim_again.log", "Transient analysis time = 120\n")
    assert cpu_table.collect(spec)["drift"] == [420.0]


def test_failed_command_without_times_fails(tmp_path):
    spec = spec_tree(tmp_path)
    write(spec / "drift" / "typical", "command.log", "drift failed: header\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(spec)


def test_bench_without_ngspice_is_listed_without_a_time(tmp_path):
    spec = spec_tree(tmp_path)
    write(spec / "flow" / "typical", "command.log", "route_violations = 0\n")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(spec)
    benches = cpu_table.collect(spec, without_ngspice=("flow",))
    assert benches["flow"] == [None]
    lines = cpu_table.table(benches)
    assert lines[2] == "| `codes` | 1 | 30.0 | 30.0 |"
    assert lines[3] == "| `flow` | 1 | no ngspice run | |"
    assert lines[-1] == "| all ngspice runs | 4 | | 61.5 |"


def test_named_bench_without_ngspice_must_be_there(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(spec_tree(tmp_path), without_ngspice=("flow",))


def test_benches_without_ngspice_are_those_without_corners(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "loop"\ndeck = "a.sp"\n\n'
                      '[[bench]]\nname = "flow"\ncommand = "x"\nno_corners = "own corners"\n')
    assert cpu_table.benches_without_ngspice(config) == ("flow",)
