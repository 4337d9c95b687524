semicap-trim whole circuit: search on transistors for {mismatch_ff}, then readout and a 30 fF step
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=10p
.option method=gear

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

.save v(out_p) v(out_n) v(done) v(out_of_range) v(vdd) v(xdut.dec)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(duty0) v(duty1) v(duty2) v(duty3)

.control
set stop = 234e-6
.include $ROOT/benches/transient.inc
meas tran level find v(vdd) at=1u
let threshold = level/2
meas tran finished find v(done) at=199.5u
if finished < threshold
  echo "search did not finish by cycle 199"
  quit 1
end

* sign and code as read from the buffered outputs
let code = 0
let weight = 1
let bit = 0
while bit < 5
  meas tran level_bit find v(code{$&bit}) at=199.5u
  if level_bit > threshold
    let code = code + weight
  end
  let weight = weight*2
  let bit = bit + 1
end
meas tran sign_level find v(code5) at=199.5u
let duty = 0
let weight = 1
let bit = 0
while bit < 4
  meas tran level_bit find v(duty{$&bit}) at=199.5u
  if level_bit > threshold
    let duty = duty + weight
  end
  let weight = weight*2
  let bit = bit + 1
end
meas tran flag_level find v(out_of_range) at=199.5u
let sign = sign_level > threshold
let flag = flag_level > threshold

* 16-cycle averages at the end of phase 2, before and after the step
let before = 0
let after = 0
let cycle = 0
while cycle < 16
  let t_before = (200 + cycle)*1u - 15n
  let t_after = (218 + cycle)*1u - 15n
  meas tran sample find output at=$&t_before
  let before = before + sample
  meas tran sample find output at=$&t_after
  let after = after + sample
  let cycle = cycle + 1
end
let before = before/16
let after = after/16
let scale = (after - before)/30*1000
let residual = before*1000/scale

* last calibration window: 16 transfers on 250 fF, held in phase 1 of the decision cycle
meas tran last_decision when v(xdut.dec)=$&threshold rise=10
let t_window = last_decision + 100n
meas tran window_output find output at=$&t_window
let window_residual = window_output*250/(16*0.6)

* largest excursion of each output in readout
meas tran out_p_max max v(out_p) from=199u to=234u
meas tran out_p_min min v(out_p) from=199u to=234u
meas tran out_n_max max v(out_n) from=199u to=234u
meas tran out_n_min min v(out_n) from=199u to=234u

echo "code_sign = $&sign"
echo "code_magnitude = $&code"
echo "duty = $&duty"
echo "out_of_range = $&flag"
echo "residual_signed_ff = $&residual"
let residual_abs = abs(residual)
echo "residual_offset_ff = $&residual_abs"
echo "window_residual_ff = $&window_residual"
echo "scale_factor_mv_per_ff = $&scale"
echo "out_p_max_v = $&out_p_max"
echo "out_p_min_v = $&out_p_min"
echo "out_n_max_v = $&out_n_max"
echo "out_n_min_v = $&out_n_min"
.endc
.end
