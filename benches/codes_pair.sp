semicap-trim codes pair: one code pair at several duties and the next code, averaged over the dither
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"] delay=10p
.include $ROOT/benches/cosim.inc

* Run by benches/runner.py once per pair. The runner places mismatch_ff, the code, duty and signal
* sources and the control variables stop, first_cycle, average_cycles (a list, one count per
* setting before the step), step_cycles and signal_ff ahead of this deck.

Xdut mass sense_p sense_n out_p out_n vref ibias clk rst_n start load
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 duty_in0 duty_in1 duty_in2 duty_in3
+ decision done out_of_range code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd 0
+ semicap_trim

Vdd vdd 0 pwl(0 0 1u {vdd})
Vclock clock_source 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vreset rst_n 0 pwl(0 0 2.2u 0 2.21u {vdd})
Vstart start 0 0
Vload load 0 {vdd}

* one kit unit of the array alone, for the computed charge per step
Xunits unit_top 0 unit_bottom 0 0 0 0 0 0 0 0 0 0 0 0 cal_array
Vunit_top unit_top 0 0
Vunit_step unit_bottom 0 pwl(0 0 1u 0 1.1u {vref})

.save v(out_p) v(out_n) v(vdd) i(Vunit_top) v(xdut.xcontrol.alive)

.control
set logic_alive = xdut.xcontrol.alive
.include $ROOT/benches/transient.inc

.include $ROOT/benches/pair_measure.inc

* one kit unit of the array alone
meas tran unit_charge integ i(Vunit_top) from=0.9u to=1.5u
let unit_kit = abs(unit_charge)/0.6*1e15
echo "unit_kit_ff = $&unit_kit"
.endc
.end
