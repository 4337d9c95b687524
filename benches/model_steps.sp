semicap-trim model block run: equivalent capacitance of every array code, both signs, as printed vectors
* Control section only: the model bench puts it after the circuit of benches/steps.sp, whose
* stimulus and readings it keeps, and prints each code's value instead of the row's figures.
.control
save v(qd) v(mass)
tran 5n 67u 0 50n
rusage accept rejected traniter trantime
let transient_us = time[length(time) - 1]*1e6
echo "transient_us = $&transient_us"
linearize v(qd) v(mass)

* charge and mass at the end of phase 1 (where S_u opens) and of phase 2, on the 5 ns grid
* The mass steps a little less than vref behind its 50 ohm feed (599.39 mV fast and hot), and the
* sensor's own charge sees the same step, so each cycle's charge is taken over the mass's step.
let phase1_end = vector(67)
let phase2_end = vector(67)
let mass_step = vector(67)
let j = 0
while j < 67
  let phase1_end[j] = v(qd)[200*j + 99]
  let phase2_end[j] = v(qd)[200*j + 190]
  let mass_step[j] = v(mass)[200*j + 190] - v(mass)[200*j + 99]
  let j = j + 1
end
let cycle_ff = (phase2_end - phase1_end) * 1000 / mass_step
let step_mv = mean(mass_step[3,66])*1000
echo "mass_step_mv = $&step_mv"
let ceq_n = cycle_ff[3,34] - cycle_ff[3]
let ceq_n = -ceq_n
let ceq_p = cycle_ff[35,66] - cycle_ff[35]

let code = 0
while code < 32
  let value_p = ceq_p[code]
  let value_n = ceq_n[code]
  echo "ceq_p{$&code}_ff = $&value_p"
  echo "ceq_n{$&code}_ff = $&value_n"
  let code = code + 1
end
.endc
.end
