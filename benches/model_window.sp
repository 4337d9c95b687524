semicap-trim model block run: readout of codes c + 1 and c, then one calibration window at code c and a duty
.include $ROOT/benches/fixture.inc
* No logic acts, so Gear at the default transient tolerance, as in readout
.option method=gear

* The model bench places mismatch_ff, the select sources select_p0 to select_n5 and the control
* variable duty ahead of this deck. The sources hold code c + 1 up to cycle 9 and code c from
* there, and in the window put code c + 1 on its first duty transfers as trim_ctrl's count does.

Xdut mass sense_p sense_n out_p out_n vref ibias clk
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold lclk decision vdd 0 semicap_trim_analog

Vdd vdd 0 pwl(0 0 1u {vdd})
Vclock clock_source 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vsignal signal_ff 0 0

Xbuf_p0 sel_p0 select_p0 vdd 0 sg13g2_buf_2
Xbuf_p1 sel_p1 select_p1 vdd 0 sg13g2_buf_2
Xbuf_p2 sel_p2 select_p2 vdd 0 sg13g2_buf_2
Xbuf_p3 sel_p3 select_p3 vdd 0 sg13g2_buf_2
Xbuf_p4 sel_p4 select_p4 vdd 0 sg13g2_buf_2
Xbuf_p5 sel_p5 select_p5 vdd 0 sg13g2_buf_2
Xbuf_n0 sel_n0 select_n0 vdd 0 sg13g2_buf_2
Xbuf_n1 sel_n1 select_n1 vdd 0 sg13g2_buf_2
Xbuf_n2 sel_n2 select_n2 vdd 0 sg13g2_buf_2
Xbuf_n3 sel_n3 select_n3 vdd 0 sg13g2_buf_2
Xbuf_n4 sel_n4 select_n4 vdd 0 sg13g2_buf_2
Xbuf_n5 sel_n5 select_n5 vdd 0 sg13g2_buf_2

* window as in the readout block run: reset cycle 15, transfers in cycles 16 to 31, decision
* cycle 32, the controls moving 30 ns into phase 1
Vcal cal_source 0 pwl(0 0 15.03u 0 15.032u {vdd})
Vwrst wrst_source 0 pwl(0 0 15.03u 0 15.032u {vdd} 16.03u {vdd} 16.032u 0)
Vhold hold_source 0 pwl(0 0 31.03u 0 31.032u {vdd} 32.03u {vdd} 32.032u 0)
Xbuf_cal cal cal_source vdd 0 sg13g2_buf_2
Xbuf_wrst wrst wrst_source vdd 0 sg13g2_buf_2
Xbuf_hold hold hold_source vdd 0 sg13g2_buf_2

.save v(out_p) v(out_n) v(sense_p) v(sense_n) v(mass)

.control
set stop = 31.995e-6
.include $ROOT/benches/transient.inc
let common = (v(sense_p) + v(sense_n))/2

* readout of code c + 1 in cycles 5 to 8 and of code c in cycles 11 to 14: output at the end of
* phase 2 and the summing nodes' common-mode move over phase 2
let readout_next = 0
let move_next = 0
let readout_code = 0
let move_code = 0
let cycle = 5
while cycle < 15
  if cycle ne 9
    if cycle ne 10
      let t1 = (cycle + 0.49)*1u
      let t2 = (cycle + 1)*1u - 15n
      meas tran sample find output at=$&t2
      meas tran start_level find common at=$&t1
      meas tran end_level find common at=$&t2
      if cycle < 9
        let readout_next = readout_next + sample/4
        let move_next = move_next + (end_level - start_level)/4
      else
        let readout_code = readout_code + sample/4
        let move_code = move_code + (end_level - start_level)/4
      end
    end
  end
  let cycle = cycle + 1
end

* window: the move of the transfers on each code, the mass step, and the held output
* The run stops ahead of the decision cycle's strobe and reads the output after the last transfer,
* 2 uV from the held output that the readout block run reads at 32.1 us (typical). The strobe is
* left out: its StrongARM stopped the transient fast and hot with a timestep too small, and the
* first decision after power-up carries no earlier one for the preamplifier to read back, so it
* is no sample of a search either.
let move_window_next = 0
let move_window_code = 0
let mass_step = 0
let window_steps = vector(16)
let cycle = 16
while cycle < 32
  let t1 = (cycle + 0.49)*1u
  let t2 = (cycle + 1)*1u - 15n
  meas tran sample find output at=$&t2
  let window_steps[cycle - 16] = sample*1000
  meas tran start_level find common at=$&t1
  meas tran end_level find common at=$&t2
  meas tran mass_low find v(mass) at=$&t1
  meas tran mass_high find v(mass) at=$&t2
  let mass_step = mass_step + (mass_high - mass_low)/16
  if cycle - 16 < $duty
    let move_window_next = move_window_next + (end_level - start_level)/$duty
  else
    let move_window_code = move_window_code + (end_level - start_level)/(16 - $duty)
  end
  let cycle = cycle + 1
end
meas tran held_start find output at=31.985u
meas tran held_p find v(out_p) at=31.985u
meas tran held_n find v(out_n) at=31.985u

let readout_next_mv = readout_next*1000
let readout_code_mv = readout_code*1000
let movement_next_mv = move_next*1000
let movement_code_mv = move_code*1000
let movement_window_next_mv = move_window_next*1000
let movement_window_code_mv = move_window_code*1000
let mass_step_mv = mass_step*1000
let window_output_mv = held_start*1000
let output_common_mv = (held_p + held_n)*500
echo "readout_next_mv = $&readout_next_mv"
echo "readout_code_mv = $&readout_code_mv"
echo "movement_next_mv = $&movement_next_mv"
echo "movement_code_mv = $&movement_code_mv"
echo "movement_window_next_mv = $&movement_window_next_mv"
echo "movement_window_code_mv = $&movement_window_code_mv"
echo "mass_step_mv = $&mass_step_mv"
echo "window_output_mv = $&window_output_mv"
echo "output_common_mv = $&output_common_mv"
let step = 0
while step < 16
  let value = window_steps[step]
  echo "window_step{$&step}_mv = $&value"
  let step = step + 1
end
.endc
.end
