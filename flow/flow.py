#!/usr/bin/env python3
"""trim_ctrl through the kit's stock OpenROAD flow, then OpenSTA at the slow and fast corners."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    pass


def route_violations(route_log, drc_report):
    """Violations left by the detailed router; its log and its DRC report must agree."""
    if "Complete detail routing" not in route_log:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("no violation count in the routing log")
    final = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != final:
        raise FlowError(f"routing log gives {final} violations, its DRC report lists {listed}")
    return final


def antenna_violations(log):
    """Nets that break the antenna rule, from check_antennas after the '== antennas' mark."""
    _, mark, rest = log.partition("== antennas")
    if not mark:
        raise FlowError("no antenna check in the extraction log")
    match = re.search(r"Found (\d+) net violations", rest)
    if not match:
        raise FlowError("no antenna result in the extraction log")
    if "== written" not in rest:
        raise FlowError("extraction did not finish")
    return int(match.group(1))


def corner_slacks(log):
    """Setup and hold worst slack in ns from one OpenSTA run of sta.tcl."""
    checks = re.search(r"== checks\n(.*?)== setup\n", log, re.DOTALL)
    if not checks:
        raise FlowError("no timing setup check in the OpenSTA log")
    if checks.group(1).strip():
        raise FlowError("OpenSTA found constraint problems: " + checks.group(1).strip())
    slacks = []
    for step, kind in (("setup", "max"), ("hold", "min")):
        match = re.search(rf"== {step}\nworst slack {kind} {NUMBER}\n", log)
        if not match:
            raise FlowError(f"no {step} slack in the OpenSTA log")
        slacks.append(float(match.group(1)))
    if "== done" not in log:
        raise FlowError("OpenSTA did not finish")
    return tuple(slacks)


def worst(slacks):
    """Worst (smallest) setup and hold slack over corners given as {name: (setup, hold)}."""
    if not slacks:
        raise FlowError("no timing corner was run")
    return (min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values()))


def run(command, log, env):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} ended with {result.returncode}, see {log}")
    return log.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="work folder, by default $SIGNOFF_DIR/orfs")
    parser.add_argument("--cores", default="1", help="threads for the flow's tools")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        raise FlowError("give --work or run under signoff")
    timing = work / "timing"
    timing.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NUM_CORES=args.cores)

    # place and route
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={args.cores}", "route"], work / "make.log", env)
    results = work / "results" / "ihp-sg13g2" / "trim_ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "trim_ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "trim_ctrl" / "base"
    violations = route_violations((logs / "5_2_route.log").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())

    # antennas, parasitics and netlist
    env.update(ROUTED_ODB=str(results / "5_route.odb"), TIMING_DIR=str(timing),
               RCX_RULES=str(Path(flow_home, "platforms", "ihp-sg13g2", "rcx_patterns.rules")),
               SDC=str(FLOW_DIR / "trim_ctrl.sdc"))
    extract_log = run(["openroad", "-exit", "-no_init", "-threads", args.cores,
                       str(FLOW_DIR / "extract.tcl")], timing / "extract.log", env)
    violations += antenna_violations(extract_log)

    # one corner at a time
    slacks = {}
    liberty_dir = Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    for corner, liberty in CORNERS.items():
        env["LIBERTY"] = str(liberty_dir / liberty)
        log = run(["sta", "-exit", "-no_init", str(FLOW_DIR / "sta.tcl")], timing / f"{corner}.log", env)
        slacks[corner] = corner_slacks(log)
        print(f"{corner} corner: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns")
    setup, hold = worst(slacks)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
