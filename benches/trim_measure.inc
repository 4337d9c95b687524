* Figures of a trim run, inlined in the control section after the transient: the code and duty
* the search found, the readout residual and scale factor, the last window and the output swing.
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
let sign = 0
if sign_level > threshold
  let sign = 1
end
let flag = 0
if flag_level > threshold
  let flag = 1
end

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

* last calibration window: 16 transfers on 250 fF, held through the decision cycle
* The search strobes the comparator exactly ten times, and the tenth strobe must be the last.
let last_decision = -1
let tenth_decision = -2
meas tran tenth_decision when v(xdut.xanalog.strobe)=$&threshold rise=10
meas tran last_decision when v(xdut.xanalog.strobe)=$&threshold rise=last
if tenth_decision <> last_decision
  echo "the comparator was not strobed exactly ten times"
  quit 1
end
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
