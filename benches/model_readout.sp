semicap-trim model block run: code 0 without mismatch in readout, a 30 fF step, one calibration window, codes 8 and 7 on each side
.include $ROOT/benches/fixture.inc
* No logic acts, so Gear at the default transient tolerance, as in readout
.option method=gear

.param mismatch_ff = 0

Xdut mass sense_p sense_n out_p out_n vref ibias clk
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold lclk decision vdd 0 semicap_trim_analog

Vdd vdd 0 pwl(0 0 1u {vdd})
Vclock clock_source 0 pulse({vdd} 0 0 2n 2n 498n 1u)

* code 0 on both sides, select lines through kit buffers
Vcode code_low 0 0
Xbuf_p0 sel_p0 code_p_small vdd 0 sg13g2_buf_2
Xbuf_p1 sel_p1 code_p_small vdd 0 sg13g2_buf_2
Xbuf_p2 sel_p2 code_p_small vdd 0 sg13g2_buf_2
Xbuf_p3 sel_p3 code_p3 vdd 0 sg13g2_buf_2
Xbuf_p4 sel_p4 code_low vdd 0 sg13g2_buf_2
Xbuf_p5 sel_p5 code_low vdd 0 sg13g2_buf_2
Xbuf_n0 sel_n0 code_small vdd 0 sg13g2_buf_2
Xbuf_n1 sel_n1 code_small vdd 0 sg13g2_buf_2
Xbuf_n2 sel_n2 code_small vdd 0 sg13g2_buf_2
Xbuf_n3 sel_n3 code_n3 vdd 0 sg13g2_buf_2
Xbuf_n4 sel_n4 code_low vdd 0 sg13g2_buf_2
Xbuf_n5 sel_n5 code_low vdd 0 sg13g2_buf_2

* readout in cycles 6 to 9, the 30 fF step read in cycles 11 to 14 and taken off in cycle 15
* Code 8 on side n from cycle 33 moves the summing nodes' common mode, and code 7 from cycle 39
* reads the three small groups in the circuit; the signal keeps the output near zero. Side p
* follows with code 8 from cycle 45 and code 7 from cycle 51.
Vsignal signal_ff 0 pwl(0 0 10.1u 0 10.11u 30 15.1u 30 15.11u 0 33.1u 0 33.11u 75 39.1u 75 39.11u 65
+ 45.1u 65 45.11u -75 51.1u -75 51.11u -65)
Vcode_n3 code_n3 0 pwl(0 0 33.03u 0 33.032u {vdd} 39.03u {vdd} 39.032u 0)
Vcode_small code_small 0 pwl(0 0 39.03u 0 39.032u {vdd} 45.03u {vdd} 45.032u 0)
Vcode_p3 code_p3 0 pwl(0 0 45.03u 0 45.032u {vdd} 51.03u {vdd} 51.032u 0)
Vcode_p_small code_p_small 0 pwl(0 0 51.03u 0 51.032u {vdd})

* window: reset cycle 15, transfers in cycles 16 to 31, decision cycle 32
* The controls move 30 ns into phase 1, about where lclk moves them in the circuit, and hold is
* raised one cycle ahead of the decision cycle as trim_ctrl raises it.
Vcal cal_source 0 pwl(0 0 15.03u 0 15.032u {vdd} 33.03u {vdd} 33.032u 0)
Vwrst wrst_source 0 pwl(0 0 15.03u 0 15.032u {vdd} 16.03u {vdd} 16.032u 0)
Vhold hold_source 0 pwl(0 0 31.03u 0 31.032u {vdd} 32.03u {vdd} 32.032u 0)
Xbuf_cal cal cal_source vdd 0 sg13g2_buf_2
Xbuf_wrst wrst wrst_source vdd 0 sg13g2_buf_2
Xbuf_hold hold hold_source vdd 0 sg13g2_buf_2

.save v(out_p) v(out_n) v(sense_p) v(sense_n) v(decision)

.control
set stop = 57e-6
.include $ROOT/benches/transient.inc
let input = v(sense_p) - v(sense_n)
let common = (v(sense_p) + v(sense_n))/2

* readout: output at the end of phase 1 (S_u still closed) and of phase 2
let phase1 = 0
let phase2 = 0
let input_before = 0
let move_readout = 0
let cycle = 6
while cycle < 10
  let t1 = (cycle + 0.49)*1u
  let t2 = (cycle + 1)*1u - 15n
  meas tran sample find output at=$&t1
  let phase1 = phase1 + sample/4
  meas tran sample find output at=$&t2
  let phase2 = phase2 + sample/4
  meas tran sample find input at=$&t2
  let input_before = input_before + sample/4
  meas tran start_level find common at=$&t1
  meas tran end_level find common at=$&t2
  let move_readout = move_readout + (end_level - start_level)/4
  let cycle = cycle + 1
end

* the 30 fF step
let after = 0
let input_after = 0
let cycle = 11
while cycle < 15
  let t2 = (cycle + 1)*1u - 15n
  meas tran sample find output at=$&t2
  let after = after + sample/4
  meas tran sample find input at=$&t2
  let input_after = input_after + sample/4
  let cycle = cycle + 1
end
let scale = (after - phase2)/30*1000
let gain = abs((after - phase2)/(input_after - input_before))

* window: summing-node move in the transfers, the output after each transfer, held output and
* its drift in the decision cycle
let move_window = 0
let window_steps = vector(16)
let cycle = 16
while cycle < 32
  let t1 = (cycle + 0.49)*1u
  let t2 = (cycle + 1)*1u - 15n
  meas tran start_level find common at=$&t1
  meas tran end_level find common at=$&t2
  let move_window = move_window + (end_level - start_level)/16
  meas tran sample find output at=$&t2
  let window_steps[cycle - 16] = sample*1000
  let cycle = cycle + 1
end
meas tran held_start find output at=32.1u
meas tran held_end find output at=32.45u
meas tran decision_level find v(decision) at=32.45u

* code 8 on side n with the signal, after a cycle of readout
let code8 = 0
let move_code8 = 0
let cycle = 35
while cycle < 39
  let t1 = (cycle + 0.49)*1u
  let t2 = (cycle + 1)*1u - 15n
  meas tran sample find output at=$&t2
  let code8 = code8 + sample/4
  meas tran start_level find common at=$&t1
  meas tran end_level find common at=$&t2
  let move_code8 = move_code8 + (end_level - start_level)/4
  let cycle = cycle + 1
end

let ota_offset_mv = phase1*1000
let readout_charge_mv = (phase2 - phase1)*1000
let movement_readout_mv = move_readout*1000
let movement_window_mv = move_window*1000
let window_output_mv = held_start*1000
let held_drift_mv_per_us = (held_end - held_start)*1000/0.35

* code 7 on side n with the signal
let code7 = 0
let cycle = 41
while cycle < 45
  let t2 = (cycle + 1)*1u - 15n
  meas tran sample find output at=$&t2
  let code7 = code7 + sample/4
  let cycle = cycle + 1
end

* codes 8 and 7 on side p with the signal
let code8_p = 0
let move_code8_p = 0
let code7_p = 0
let cycle = 47
while cycle < 57
  if cycle < 51
    let t1 = (cycle + 0.49)*1u
    let t2 = (cycle + 1)*1u - 15n
    meas tran sample find output at=$&t2
    let code8_p = code8_p + sample/4
    meas tran start_level find common at=$&t1
    meas tran end_level find common at=$&t2
    let move_code8_p = move_code8_p + (end_level - start_level)/4
  end
  if cycle > 52
    let t2 = (cycle + 1)*1u - 15n
    meas tran sample find output at=$&t2
    let code7_p = code7_p + sample/4
  end
  let cycle = cycle + 1
end

let decision_v = decision_level
let code7_output_mv = code7*1000
let code8_output_mv = code8*1000
let movement_code8_mv = move_code8*1000
echo "ota_offset_mv = $&ota_offset_mv"
echo "readout_charge_mv = $&readout_charge_mv"
echo "scale_factor_mv_per_ff = $&scale"
echo "ota_gain = $&gain"
echo "movement_readout_mv = $&movement_readout_mv"
echo "movement_window_mv = $&movement_window_mv"
echo "window_output_mv = $&window_output_mv"
echo "held_drift_mv_per_us = $&held_drift_mv_per_us"
echo "window_decision_v = $&decision_v"
echo "code8_output_mv = $&code8_output_mv"
echo "movement_code8_mv = $&movement_code8_mv"
echo "code7_output_mv = $&code7_output_mv"
let code8_p_output_mv = code8_p*1000
let movement_code8_p_mv = move_code8_p*1000
let code7_p_output_mv = code7_p*1000
echo "code8_p_output_mv = $&code8_p_output_mv"
echo "movement_code8_p_mv = $&movement_code8_p_mv"
echo "code7_p_output_mv = $&code7_p_output_mv"
let step = 0
while step < 16
  let value = window_steps[step]
  echo "window_step{$&step}_mv = $&value"
  let step = step + 1
end
.endc
.end
