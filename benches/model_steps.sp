semicap-trim model block run: equivalent capacitance of every array code, both signs, as printed vectors
* Control section only: the model bench puts it after the circuit of benches/steps.sp, whose
* stimulus and readings it keeps, and prints each code's value instead of the row's figures.
.control
save v(qd) v(vref_src)
tran 5n 67u 0 50n
rusage accept rejected traniter trantime
let transient_us = time[length(time) - 1]*1e6
echo "transient_us = $&transient_us"
linearize v(qd) v(vref_src)

* charge at the end of phase 1 (where S_u opens) and of phase 2, on the 5 ns grid
let phase1_end = vector(67)
let phase2_end = vector(67)
let j = 0
while j < 67
  let phase1_end[j] = v(qd)[200*j + 99]
  let phase2_end[j] = v(qd)[200*j + 190]
  let j = j + 1
end
let step_v = vecmax(v(vref_src))
let cycle_ff = (phase2_end - phase1_end) * 1000 / step_v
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
