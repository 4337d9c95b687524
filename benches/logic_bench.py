#!/usr/bin/env python3
"""Logic bench of trim_ctrl: the cocotb tests around the model, then the reset test, both in Icarus."""

import argparse
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "trim_ctrl.sv"
TESTS = ("search_nominal", "search_parts", "out_of_range", "fixed_code", "reset_mid_search", "load_mid_search",
         "start_mid_search")


class BenchError(RuntimeError):
    pass


def reset_unknowns(log):
    """Unknown outputs counted by the reset test; its own count must match the lines it printed."""
    counts = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    checks = re.findall(r"^reset_checks = (\d+)$", log, re.MULTILINE)
    if len(counts) != 1 or len(checks) != 1:
        raise BenchError("the reset test printed no single count")
    if int(checks[0]) == 0:
        raise BenchError("the reset test made no check")
    listed = len(re.findall(r"^unknown output: ", log, re.MULTILINE))
    if listed != int(counts[0]):
        raise BenchError(f"the reset test counts {counts[0]} unknowns and lists {listed}")
    return int(counts[0])


def test_outcomes(xml_text):
    """{test name: None if it passed, else its message} from cocotb's results file."""
    try:
        root = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable cocotb results: {error}") from error
    outcomes = {}
    for case in root.iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        if problem is None:
            outcomes[case.get("name")] = None
        else:
            outcomes[case.get("name")] = problem.get("message") or problem.text or "failed"
    return outcomes


def failed_checks(records_text, outcomes, expected=TESTS):
    """A line for every failed check, test that stopped, or test that did not run or report."""
    records = {}
    for line in records_text.splitlines():
        if line.strip():
            try:
                record = json.loads(line)
                records[record["test"]] = record
            except (ValueError, KeyError, TypeError) as error:
                raise BenchError(f"unreadable check record: {line[:80]}") from error
    failures = []
    checks = 0
    for test in expected:
        if test not in outcomes:
            failures.append(f"{test}: did not run")
            continue
        if outcomes[test] is not None:
            failures.append(f"{test}: stopped: {outcomes[test]}")
        if test not in records:
            if outcomes[test] is None:
                failures.append(f"{test}: passed without a check record")
            continue
        if records[test]["checks"] == 0:
            failures.append(f"{test}: made no check")
        checks += records[test]["checks"]
        failures.extend(records[test]["failures"])
    return failures, checks


def run_reset_test(work, rtl=RTL):
    image = work / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(LOGIC / "reset.sv"), str(rtl)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the reset test ended with {result.returncode}")
    for line in result.stdout.splitlines():
        if line.startswith("unknown output: "):
            print(line)
    return reset_unknowns(result.stdout)


def run_cocotb(work):
    from cocotb_tools.runner import get_runner

    records = work / "checks.jsonl"
    records.unlink(missing_ok=True)
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="trim_ctrl", build_dir=work / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=work / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT), str(LOGIC)]
    runner.test(test_module="search_test", hdl_toplevel="trim_ctrl", build_dir=work / "sim_build",
                test_dir=work, results_xml=str(results), seed=1, log_file=work / "cocotb.log",
                extra_env={"LOGIC_RECORD": str(records)})
    if not results.is_file():
        raise BenchError("cocotb wrote no results")
    return failed_checks(records.read_text() if records.is_file() else "", test_outcomes(results.read_text()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder, by default $SIGNOFF_DIR/logic")
    args = parser.parse_args()
    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    else:
        raise BenchError("give --work or run under signoff")
    work.mkdir(parents=True, exist_ok=True)

    failures, checks = run_cocotb(work)
    for line in failures:
        print(f"failed: {line}")
    print(f"checks run: {checks}")
    unknowns = run_reset_test(work)

    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
