semicap-trim start-up: supply ramp with the clock running, output common mode 10 us after the ramp
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=10p
.option method=trap
.param mismatch_ff = 0

* 10 us supply ramp, clock and fixed code 0 from the start
Vdd vdd 0 pwl(0 0 10u {vdd})
Bclock clock_source 0 v = v(vdd)*v(clock_pulse)
Vclock_pulse clock_pulse 0 pulse(1 0 0 2n 2n 498n 1u)
Breset rst_n 0 v = v(vdd)*v(reset_pulse)
Vreset_pulse reset_pulse 0 pwl(0 0 12.2u 0 12.21u 1)
Bload load 0 v = v(vdd)
Vstart start 0 0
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
Vsignal signal_ff 0 0

.save v(out_p) v(out_n) v(xdut.vcm)

.control
set stop = 21e-6
.include $ROOT/benches/transient.inc
* end of phase 2 of the cycle that ends 10 us after the ramp
meas tran out_p_level find v(out_p) at=19.985u
meas tran out_n_level find v(out_n) at=19.985u
meas tran vcm_level find v(xdut.vcm) at=19.985u
let common = (out_p_level + out_n_level)/2
let error = abs(common - vcm_level)*1000
echo "output_cm_v = $&common"
echo "vcm_v = $&vcm_level"
echo "cm_error_mv = $&error"
.endc
.end
