semicap-trim readout: scale factor, settling of a 360 mV step and supply current, 240 fF mismatch at its trim code
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=10p
.option method=gear

* 240 fF of electrode mismatch, trimmed by code 26 of sign 0 at typical; the first pass corrects
* the code for the corner's unit capacitance
.param mismatch_ff = 240
.param code_magnitude = 26
.param signal_amplitude = 30

Vdd vdd 0 pwl(0 0 1u {vdd})

* phase 2 of cycle 20 is stretched to 2.5 us for the settled value
Vclock_pulse clock_pulse 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vhold clock_hold 0 pwl(0 0 20.49u 0 20.5u {vdd} 22.49u {vdd} 22.5u 0)
Bclock clock_source 0 v = max(v(clock_pulse), v(clock_hold))

Vreset rst_n 0 pwl(0 0 2.2u 0 2.21u {vdd})
Vstart start 0 0
Vload load 0 {vdd}
Vcode0 code_in0 0 {vdd*(floor(code_magnitude/1) - 2*floor(code_magnitude/2))}
Vcode1 code_in1 0 {vdd*(floor(code_magnitude/2) - 2*floor(code_magnitude/4))}
Vcode2 code_in2 0 {vdd*(floor(code_magnitude/4) - 2*floor(code_magnitude/8))}
Vcode3 code_in3 0 {vdd*(floor(code_magnitude/8) - 2*floor(code_magnitude/16))}
Vcode4 code_in4 0 {vdd*(floor(code_magnitude/16) - 2*floor(code_magnitude/32))}
Vcode5 code_in5 0 0
Vduty0 duty_in0 0 0
Vduty1 duty_in1 0 0
Vduty2 duty_in2 0 0
Vduty3 duty_in3 0 0

* signal steps in phase 1 of cycle 14
Vsignal signal_ff 0 pwl(0 0 14.1u 0 14.11u {signal_amplitude})

.save v(out_p) v(out_n) v(vdd) v(xdut.phi2) i(Vdd)

.control
* pass 1: offset at code 26 without signal, code corrected by whole units
alterparam signal_amplitude = 0
reset
set stop = 14e-6
.include $ROOT/benches/transient.inc
meas tran level find v(vdd) at=1u
let threshold = level/2
let offset = 0
let cycle = 0
while cycle < 4
  let t_sample = (10 + cycle)*1u - 15n
  meas tran sample find output at=$&t_sample
  let offset = offset + sample/4
  let cycle = cycle + 1
end
let units = offset*1000/12/9.3
let code_trim = 26 + floor(units + 0.5)
if code_trim > 31
  let code_trim = 31
end
if code_trim < 0
  let code_trim = 0
end
echo "trim_code = $&code_trim"

* pass 2: 30 fF step at the trim code
alterparam code_magnitude = $&code_trim
alterparam signal_amplitude = 30
reset
set stop = 19e-6
.include $ROOT/benches/transient.inc
let before = 0
let after = 0
let cycle = 0
while cycle < 4
  let t_before = (10 + cycle)*1u - 15n
  let t_after = (15 + cycle)*1u - 15n
  meas tran sample find output at=$&t_before
  let before = before + sample/4
  meas tran sample find output at=$&t_after
  let after = after + sample/4
  let cycle = cycle + 1
end
let scale = (after - before)/30*1000
meas tran supply avg i(Vdd) from=9u to=13u
let current = -supply*1e6

* pass 3: signal chosen so that the settled step is 360 mV
let amplitude = (0.36 - before)*1000/scale
alterparam signal_amplitude = $&amplitude
reset
set stop = 23e-6
.include $ROOT/benches/transient.inc
meas tran phase2_start when v(xdut.phi2)=$&threshold rise=1 td=20.4u
let t_reset = phase2_start - 20n
let t_400 = phase2_start + 400n
let t_settled = phase2_start + 2u
meas tran v_reset find output at=$&t_reset
meas tran v_400 find output at=$&t_400
meas tran v_settled find output at=$&t_settled
let step = v_settled - v_reset
let settling = abs(v_400 - v_settled)/abs(step)*100
let step_mv = step*1000

let before_mv = before*1000
echo "offset_at_trim_mv = $&before_mv"
echo "scale_factor_mv_per_ff = $&scale"
echo "supply_current_ua = $&current"
echo "settling_signal_ff = $&amplitude"
echo "settling_step_mv = $&step_mv"
echo "settling_error_pct = $&settling"
.endc
.end
