* Frozen operating point from the transient, inlined in the control section of a deck
* In: the transient plot current, t_freeze (the instant to freeze), the variable phase (1 or 2).
* Out: the frozen operating point, hold_error_mv, and the variable failures raised by one when the
* held point misses the transient by more than 1 mV.
set tran_plot = $curplot
let held_sense_p = -1
let held_sense_n = -1
let held_cmc = -1
let held_out_p = -1
let held_out_n = -1
let held_supply = -1
meas tran held_sense_p find v(sense_p) at=$&t_freeze
meas tran held_sense_n find v(sense_n) at=$&t_freeze
meas tran held_cmc find v(xota.cmc) at=$&t_freeze
meas tran held_out_p find v(out_p) at=$&t_freeze
meas tran held_out_n find v(out_n) at=$&t_freeze
meas tran held_supply find v(vdd) at=$&t_freeze
set text_sense_p = $&held_sense_p
set text_sense_n = $&held_sense_n
set text_cmc = $&held_cmc
set text_out_p = $&held_out_p
set text_out_n = $&held_out_n

* controls to the frozen phase
if $phase = 1
  alter vphi2_b dc = held_supply
  alter vphi2d_b dc = held_supply
  alter vphi1_b dc = 0
  alter vaz_b dc = 0
  alter vphi1d_b dc = 0
else
  alter vphi2_b dc = 0
  alter vphi2d_b dc = 0
  alter vphi1_b dc = held_supply
  alter vaz_b dc = held_supply
  alter vphi1d_b dc = held_supply
end

* holds at the transient's offsets
alter voffset_sense_p dc = held_sense_p - held_out_n
alter voffset_sense_n dc = held_sense_n - held_out_p
alter voffset_cmc dc = held_cmc - (held_out_p + held_out_n)/2
alter vhold_on dc = 1
op

let hold_error_mv = 1e6
let held_error = vector(5)
let held_error[0] = v(sense_p) - {$tran_plot}.held_sense_p
let held_error[1] = v(sense_n) - {$tran_plot}.held_sense_n
let held_error[2] = v(xota.cmc) - {$tran_plot}.held_cmc
let held_error[3] = v(out_p) - {$tran_plot}.held_out_p
let held_error[4] = v(out_n) - {$tran_plot}.held_out_n
let hold_error_mv = 1000*vecmax(abs(held_error))
echo "phase $phase held against transient (V): sense_p $&v(sense_p) $text_sense_p sense_n $&v(sense_n) $text_sense_n"
echo "phase $phase held against transient (V): cmc $&v(xota.cmc) $text_cmc out_p $&v(out_p) $text_out_p out_n $&v(out_n) $text_out_n"
if hold_error_mv > 1
  echo "phase $phase: the held point misses the transient by $&hold_error_mv mV"
  let count = $failures + 1
  set failures = $&count
end
