"""The co-simulated logic from a run folder whose path has capital letters."""

import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

HEADER = f"""* typical, for the logic alone
.lib {MODELS}/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""

# the logic alone: reset at 2.2 us, start at 3.3 us, so cal rises at the lclk edge of 4 us
BODY = """co-simulated logic alone
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["{logic}"] delay=10p
Xcontrol lclk rst_n start decision load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ duty_in0 duty_in1 duty_in2 duty_in3 sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 cal wrst hold done out_of_range
+ code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd 0 trim_ctrl_cosim
Vdd vdd 0 pwl(0 0 1u {{vdd}})
Vlclk lclk 0 pulse(0 {{vdd}} 25n 1n 1n 499n 1u)
Vreset rst_n 0 pwl(0 0 2.2u 0 2.21u {{vdd}})
Vstart start 0 pwl(0 0 3.3u 0 3.31u {{vdd}})
Vdecision decision 0 0
Vload load 0 0
Vcode code_in0 0 0
Rcode1 code_in1 code_in0 1
Rcode2 code_in2 code_in0 1
Rcode3 code_in3 code_in0 1
Rcode4 code_in4 code_in0 1
Rcode5 code_in5 code_in0 1
Rduty0 duty_in0 code_in0 1
Rduty1 duty_in1 code_in0 1
Rduty2 duty_in2 code_in0 1
Rduty3 duty_in3 code_in0 1
Rout_p out_p 0 1k
Rout_n out_n 0 1k
.save v(out_p) v(out_n) v(vdd) v(cal) v(xcontrol.alive)
.control
set logic_alive = {alive}
.include $ROOT/benches/transient.inc
meas tran cal_level find v(cal) at=4.5u
echo "cal_level_v = $&cal_level"
.endc
.end
"""

def logic_pass(tmp_path, monkeypatch, logic="trim_ctrl.vvp", alive="xcontrol.alive"):
    """Log of the logic-alone deck run by the runner from a folder with capitals in its path."""
    if shutil.which("ngspice") is None or not STDCELLS.is_file():
        pytest.fail("ngspice and the ihp-sg13g2 kit are needed for this test")
    work = tmp_path / "Checkout" / "RunFolder"
    work.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    header = work / "header.spice"
    header.write_text(HEADER)
    netlist = work / "cells.spice"
    netlist.write_text(f".include {STDCELLS}\n" + (ROOT / "cells" / "trim_ctrl_cosim.spice").read_text())
    body = work / "body.sp"
    body.write_text(BODY.format(logic=logic, alive=alive))
    deck = runner.pass_deck(body, {}, {"stop": "5e-6"}, [], str(header), str(netlist))
    return runner.run_passes([("logic", deck)], parallel=1)[0]


def test_logic_runs_from_a_path_with_capitals(tmp_path, monkeypatch):
    text = logic_pass(tmp_path, monkeypatch)
    figures = runner.parse_figures(text)
    assert figures["transient_us"] == pytest.approx(5)
    assert figures["cal_level_v"] > 1.1
    assert (tmp_path / "Checkout" / "RunFolder" / "trim_ctrl.vvp").read_bytes() == runner.LOGIC.read_bytes()


def test_logic_that_does_not_load_stops_the_pass(tmp_path, monkeypatch):
    with pytest.raises(runner.BenchError, match="did not load"):
        logic_pass(tmp_path, monkeypatch, logic="missing.vvp")


def test_node_that_stays_low_fails_at_the_first_check(tmp_path, monkeypatch):
    # cal stays low until the start at 3.3 us, so a deck that watches it fails at 1.5 us
    with pytest.raises(runner.BenchError, match="exited with 1"):
        logic_pass(tmp_path, monkeypatch, alive="cal")
    log = (tmp_path / "Checkout" / "RunFolder" / "logic.log").read_text()
    assert "the logic is not running" in log
    assert "transient_us" not in log


def test_missing_compiled_logic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "LOGIC", tmp_path / "none.vvp")
    with pytest.raises(runner.BenchError, match="no compiled logic"):
        runner.place_logic(tmp_path)
