semicap-trim readout: 240 fF of mismatch at its trim code, 30 fF step, stretched phase 2 for settling
.include $ROOT/benches/fixture.inc
* Gear integration: the trapezoidal rule put a numerical tail on the settling of the stretched
* phase 2 (0.58% at slow_cold against 0.04% with Gear).
.option method=gear

.param mismatch_ff = 240
.param trim_sign = 0
.param trim_code = 26
.param signal_amplitude = 0

* array groups as trim_ctrl decodes them: 1, 2 and 4 units, then three groups of 8 as a thermometer
.func eights(c) = floor(c/8)
.func group(c, g) = g == 0 ? c - 2*floor(c/2) : g == 1 ? floor(c/2) - 2*floor(c/4) :
+ g == 2 ? floor(c/4) - 2*floor(c/8) : g == 3 ? min(1, eights(c)) : g == 4 ? floor(eights(c)/2) : floor(eights(c)/3)
.func select_p(g) = vdd*trim_sign*group(trim_code, g)
.func select_n(g) = vdd*(1 - trim_sign)*group(trim_code, g)

Xdut mass sense_p sense_n out_p out_n vref ibias clk
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold lclk decision vdd 0 semicap_trim_analog

Vdd vdd 0 pwl(0 0 1u {vdd})

* select lines through kit buffers, following the supply ramp
Vsel_p0 code_p0 0 pwl(0 0 1u {select_p(0)})
Vsel_p1 code_p1 0 pwl(0 0 1u {select_p(1)})
Vsel_p2 code_p2 0 pwl(0 0 1u {select_p(2)})
Vsel_p3 code_p3 0 pwl(0 0 1u {select_p(3)})
Vsel_p4 code_p4 0 pwl(0 0 1u {select_p(4)})
Vsel_p5 code_p5 0 pwl(0 0 1u {select_p(5)})
Vsel_n0 code_n0 0 pwl(0 0 1u {select_n(0)})
Vsel_n1 code_n1 0 pwl(0 0 1u {select_n(1)})
Vsel_n2 code_n2 0 pwl(0 0 1u {select_n(2)})
Vsel_n3 code_n3 0 pwl(0 0 1u {select_n(3)})
Vsel_n4 code_n4 0 pwl(0 0 1u {select_n(4)})
Vsel_n5 code_n5 0 pwl(0 0 1u {select_n(5)})
Xbuf_p0 sel_p0 code_p0 vdd 0 sg13g2_buf_2
Xbuf_p1 sel_p1 code_p1 vdd 0 sg13g2_buf_2
Xbuf_p2 sel_p2 code_p2 vdd 0 sg13g2_buf_2
Xbuf_p3 sel_p3 code_p3 vdd 0 sg13g2_buf_2
Xbuf_p4 sel_p4 code_p4 vdd 0 sg13g2_buf_2
Xbuf_p5 sel_p5 code_p5 vdd 0 sg13g2_buf_2
Xbuf_n0 sel_n0 code_n0 vdd 0 sg13g2_buf_2
Xbuf_n1 sel_n1 code_n1 vdd 0 sg13g2_buf_2
Xbuf_n2 sel_n2 code_n2 vdd 0 sg13g2_buf_2
Xbuf_n3 sel_n3 code_n3 vdd 0 sg13g2_buf_2
Xbuf_n4 sel_n4 code_n4 vdd 0 sg13g2_buf_2
Xbuf_n5 sel_n5 code_n5 vdd 0 sg13g2_buf_2

* readout mode: no window, no hold
Xbuf_cal cal 0 vdd 0 sg13g2_buf_2
Xbuf_wrst wrst 0 vdd 0 sg13g2_buf_2
Xbuf_hold hold 0 vdd 0 sg13g2_buf_2

* Phase 2 of cycle 20 is stretched to 2.5 us for the settled value. The hold rises and falls only
* while the pulse is already high, so the clock gets no extra edge.
Vclock_pulse clock_pulse 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vclock_hold clock_hold 0 pwl(0 0 20.6u 0 20.61u {vdd} 22.6u {vdd} 22.61u 0)
Bclock clock_source 0 v = max(v(clock_pulse), v(clock_hold))

* signal steps in phase 1 of cycle 14
Vsignal signal_ff 0 pwl(0 0 14.1u 0 14.11u {signal_amplitude})

.save v(out_p) v(out_n) v(vdd) v(xdut.phi2) i(Vdd)

.control
* 111.6 mV of output per unit: the unit and the feedback capacitor track over the cap corners,
* so the nominal ratio finds the nearest code at every corner.
let first_code = 26
let unit_mv = 12*9.3
let signal_ff = 30
let step_target_v = 0.36

* Results that outlive a pass live in the const plot: a vector made by let inside a transient's
* plot is gone once reset starts the next one.
let code = first_code
let before = 0
let scale = 0
let current = 0
let amplitude = 0

* pass 1: offset at the first code, cycles 9 to 12
set stop = 14e-6
.include $ROOT/benches/transient.inc
let offset_first = 0
let cycle = 0
while cycle < 4
  let t_sample = (10 + cycle)*1u - 15n
  meas tran sample find output at=$&t_sample
  let offset_first = offset_first + sample/4
  let cycle = cycle + 1
end
let code = first_code + floor(offset_first*1000/unit_mv + 0.5)
if code > 31
  let code = 31
end
if code < 0
  let code = 0
end
let offset_first_mv = offset_first*1000
echo "offset_first_code_mv = $&offset_first_mv"
echo "trim_code = $&code"

* pass 2: 30 fF step at the trim code
alterparam trim_code = $&code
alterparam signal_amplitude = $&signal_ff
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
let scale = (after - before)/signal_ff*1000
if scale <= 0
  echo "scale factor $&scale is not positive"
  quit 1
end
meas tran supply avg i(Vdd) from=9u to=13u
let current = -supply*1e6

* pass 3: signal for a settled output of 360 mV, stretched phase 2 of cycle 20
let amplitude = (step_target_v - before)*1000/scale
alterparam signal_amplitude = $&amplitude
reset
set stop = 23e-6
.include $ROOT/benches/transient.inc
meas tran level find v(vdd) at=1u
let threshold = level/2
meas tran phase2_start when v(xdut.phi2)=$&threshold rise=1 td=20.4u
let t_reset = phase2_start - 20n
let t_400 = phase2_start + 400n
let t_settled = phase2_start + 2u
meas tran v_reset find output at=$&t_reset
meas tran v_400 find output at=$&t_400
meas tran v_settled find output at=$&t_settled
let step = v_settled - v_reset
if abs(step) < 0.1
  echo "settling step of $&step V is too small to judge"
  quit 1
end
let settling = abs(v_400 - v_settled)/abs(step)*100

let offset_mv = before*1000
let step_mv = step*1000
echo "offset_at_trim_mv = $&offset_mv"
echo "scale_factor_mv_per_ff = $&scale"
echo "supply_current_ua = $&current"
echo "settling_signal_ff = $&amplitude"
echo "settling_step_mv = $&step_mv"
echo "settling_error_pct = $&settling"
.endc
.end
