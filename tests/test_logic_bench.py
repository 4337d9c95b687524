import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_bench  # noqa: E402

RESET_LOG = """unknown output: reset with unknown inputs, duty read xxxx at 110000 ns
unknown output: reset held, unknown inputs, duty read xxxx at 1110000 ns
reset_checks = 428
reset_unknowns = 2
"""

RESULTS = """<testsuites><testsuite name="all">
<testcase name="search_nominal" classname="search_test"/>
<testcase name="fixed_code" classname="search_test"><failure message="Timer went wrong"/></testcase>
</testsuite></testsuites>"""


# reset test log

def test_reset_count_is_read():
    assert logic_bench.reset_unknowns(RESET_LOG) == 2
    assert logic_bench.reset_unknowns("reset_checks = 5\nreset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 5\n",
    "reset_checks = 5\nreset_unknowns = x\n",
    "reset_checks = 0\nreset_unknowns = 0\n",
    "reset_checks = 5\nreset_unknowns = 0\nreset_unknowns = 0\n",
    "unknown output: duty read xxxx\nreset_checks = 5\nreset_unknowns = 0\n",
])
def test_garbled_reset_log_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknowns(text)


# cocotb results and check records

def test_outcomes_are_read():
    assert logic_bench.test_outcomes(RESULTS) == {"search_nominal": None, "fixed_code": "Timer went wrong"}


def test_garbled_results_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.test_outcomes("<testsuites><testcase name=")


def test_failed_checks_are_counted():
    records = ('{"test": "search_nominal", "checks": 40, "failures": ["search_nominal: +4.0 fF: duty 5, model 6"]}\n'
               '{"test": "fixed_code", "checks": 3, "failures": []}\n')
    failures, checks = logic_bench.failed_checks(records, logic_bench.test_outcomes(RESULTS),
                                                 expected=("search_nominal", "fixed_code", "out_of_range"))
    assert checks == 43
    assert failures == ["search_nominal: +4.0 fF: duty 5, model 6",
                        "fixed_code: stopped: Timer went wrong",
                        "out_of_range: did not run"]


def test_passed_test_without_record_fails():
    failures, _ = logic_bench.failed_checks("", {"search_nominal": None}, expected=("search_nominal",))
    assert failures == ["search_nominal: passed without a check record"]


def test_record_without_checks_fails():
    failures, _ = logic_bench.failed_checks('{"test": "search_nominal", "checks": 0, "failures": []}',
                                            {"search_nominal": None}, expected=("search_nominal",))
    assert failures == ["search_nominal: made no check"]


def test_garbled_record_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.failed_checks('{"test": "search_nominal", "checks": 4', {"search_nominal": None},
                                  expected=("search_nominal",))


# the reset test itself, on the design and on a copy with one register left out of reset

def test_reset_test_passes_the_design(tmp_path):
    assert logic_bench.run_reset_test(tmp_path) == 0


def test_reset_test_finds_a_register_without_reset(tmp_path):
    source = (ROOT / "rtl" / "trim_ctrl.sv").read_text()
    line = "            duty <= '0;\n        end else begin"
    assert source.count(line) == 1
    copy = tmp_path / "trim_ctrl.sv"
    copy.write_text(source.replace(line, "        end else begin"))
    # duty is unknown at every check until the first clock after reset: 1 + 3 + 20 checks
    assert logic_bench.run_reset_test(tmp_path, rtl=copy) == 24


# the cocotb module, outside the simulator

def search_module():
    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import search_test
    return search_test


def test_bench_requires_every_cocotb_test():
    source = (ROOT / "benches" / "logic" / "search_test.py").read_text()
    defined = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", source, re.MULTILINE)
    assert len(defined) == 7
    assert sorted(defined) == sorted(logic_bench.TESTS)


def test_moved_lines_name_each_change():
    search_test = search_module()
    still = {"sel_p": 0, "sel_n": 0b011000, "cal": 1, "wrst": 0}
    loaded = {"sel_p": 0, "sel_n": 0b000101, "cal": 0, "wrst": 0}
    assert search_test.moved_lines(still, dict(still)) == []
    assert search_test.moved_lines(still, loaded) == ["sel_n 011000 to 000101", "cal 1 to 0"]
    assert search_test.moved_lines(loaded, still) == ["sel_n 000101 to 011000", "cal 0 to 1"]
    started = dict(still, sel_n=0, wrst=1)
    assert search_test.moved_lines(still, started) == ["sel_n 011000 to 000000", "wrst 0 to 1"]


def test_moved_lines_need_every_switch_line():
    search_test = search_module()
    with pytest.raises(KeyError):
        search_test.moved_lines({"sel_p": 0, "sel_n": 0, "cal": 1}, {"sel_p": 0, "sel_n": 0, "cal": 1, "wrst": 0})


# select words as the bench reads them back

def test_every_level_reads_back():
    search_test = search_module()
    from model import readout

    assert [search_test.level_of(readout.select_word(level)) for level in range(32)] == list(range(32))
    assert search_test.level_of(0b001101) == 13
    assert search_test.level_of(0b111000) == 24
    for word in (0b010000, 0b100000, 0b101000, 0b110111):
        assert search_test.level_of(word) is None
