* Averages of fixed settings, inlined in the control section after the transient. In: the vector
* output, and the variables first_cycle (the cycle in which the first setting reaches the array),
* average_cycles (a list, one count per setting before the step), step_cycles and signal_ff.
* Out: average0_v, average1_v, ... and scale_factor_mv_per_ff, the step at the last setting
* against the first setting, which holds the same code.

* averages of each setting at the end of phase 2, after one cycle of settling
let first = $first_cycle + 1
let setting = 0
foreach count $average_cycles
  let total = 0
  let cycle = 0
  while cycle < $count
    let t_sample = (first + cycle + 1)*1u - 15n
    meas tran sample find output at=$&t_sample
    let total = total + sample
    let cycle = cycle + 1
  end
  let average = total/$count
  echo "average{$&setting}_v = $&average"
  if setting eq 0
    let before = average
  end
  let first = first + $count + 1
  let setting = setting + 1
end

* scale factor from the signal step
let after = 0
let cycle = 0
while cycle < $step_cycles
  let t_sample = (first + cycle + 1)*1u - 15n
  meas tran sample find output at=$&t_sample
  let after = after + sample/$step_cycles
  let cycle = cycle + 1
end
let scale = (after - before)/$signal_ff*1000
echo "scale_factor_mv_per_ff = $&scale"
