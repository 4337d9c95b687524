#!/usr/bin/env python3
"""Loop bench: benches/loop.sp on a copy of the sign-off netlist with Tian probes in the boosters.

A booster's loop runs from its output through the cascode's gate and back through the folding
node, all inside the OTA. Tian's method needs a voltage source in series with that loop, so the
deck simulates a copy of the netlist whose ota parts each booster's output from its cascode's
gate by a 0 V source, with a current source at the gate side for the second injection. Both are
zero except in the booster's own runs, and nothing else in the netlist changes.
"""

import os
import re
import sys
from pathlib import Path

import runner

ROOT = Path(__file__).resolve().parent.parent

# booster side, its cascode device and the cascode gate's net in the ota
CASCODES = (("n", "XN3", "gbn"), ("p", "XN4", "gbp"))
OTA = re.compile(r"^\.subckt ota\b.*?^\.ends\b[^\n]*$", re.M | re.S | re.I)


def probed_netlist(text):
    """The netlist with a Tian probe between each booster's output and its cascode's gate."""
    blocks = OTA.findall(text)
    if len(blocks) != 1:
        raise runner.BenchError(f"the netlist holds {len(blocks)} ota subcircuits, not one")
    block = blocks[0]
    probed = block
    for side, device, net in CASCODES:
        line = re.compile(rf"^({device}\s+\S+\s+){net}(\s)", re.M | re.I)
        if len(line.findall(probed)) != 1:
            raise runner.BenchError(f"no single {device} with its gate on {net} in the ota")
        probed = line.sub(rf"\g<1>{net}_probe\g<2>", probed)
        probe = f"Vprobe_{side} {net}_probe {net} dc 0 ac 0\nIprobe_{side} 0 {net}_probe dc 0 ac 0\n"
        probed = re.sub(r"^\.ends\b", lambda ends: probe + ends.group(0), probed, count=1, flags=re.M | re.I)
    return text.replace(block, probed)


MARGINS = ("booster_n_margin_phase2_deg", "booster_p_margin_phase2_deg",
           "booster_n_margin_phase1_deg", "booster_p_margin_phase1_deg")


def booster_margin(figures):
    """The smallest phase margin of the two boosters in the two frozen phases."""
    return min(runner.require(figures, MARGINS, "loop"))


ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.M)


def analysis_seconds(text, name):
    found = ANALYSIS.findall(text)
    if not found:
        raise runner.BenchError(f"{name}: no analysis time in its log")
    return float(found[-1])


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
        probed = work / "cells_probed.spice"
        probed.write_text(probed_netlist(Path(netlist).read_text()))
        decks = [("loop", runner.pass_deck(ROOT / "benches" / "loop.sp", {}, {}, [], header, str(probed)))]
        (text,) = runner.run_passes(decks, parallel=1)
        figures = runner.parse_figures(text)
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")
        print(f"booster_margin_deg = {booster_margin(figures):.6g}")
        print(f"cost_cpu_s = {analysis_seconds(text, 'loop'):.5g}")
    except (runner.BenchError, KeyError, OSError, ValueError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
