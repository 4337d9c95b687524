semicap-trim whole circuit: search on transistors for {mismatch_ff}, then readout and a 30 fF step
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"] delay=10p
.include $ROOT/benches/cosim.inc

Xdut mass sense_p sense_n out_p out_n vref ibias clk rst_n start load
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 duty_in0 duty_in1 duty_in2 duty_in3
+ decision done out_of_range code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd 0
+ semicap_trim

Vdd vdd 0 pwl(0 0 1u {vdd})
Vclock clock_source 0 pulse({vdd} 0 0 2n 2n 498n 1u)

* search starts at cycle 6 and takes 10 windows of 18 cycles
Vreset rst_n 0 pwl(0 0 2.2u 0 2.21u {vdd})
Vstart start 0 pwl(0 0 5.3u 0 5.31u {vdd} 7.3u {vdd} 7.31u 0)
Vload load 0 0
Vcode0 code_in0 0 0
Vcode1 code_in1 0 0
Vcode2 code_in2 0 0
Vcode3 code_in3 0 0
Vcode4 code_in4 0 0
Vcode5 code_in5 0 0
Vduty0 duty_in0 0 0
Vduty1 duty_in1 0 0
Vduty2 duty_in2 0 0
Vduty3 duty_in3 0 0

* 30 fF step in phase 1 of cycle 216
Vsignal signal_ff 0 pwl(0 0 216.1u 0 216.11u 30)

.save v(out_p) v(out_n) v(done) v(out_of_range) v(vdd) v(xdut.xanalog.strobe) v(xdut.xcontrol.alive)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(duty0) v(duty1) v(duty2) v(duty3)

.control
set stop = 234e-6
set logic_alive = xdut.xcontrol.alive
.include $ROOT/benches/transient.inc
.include $ROOT/benches/trim_measure.inc
.endc
.end
