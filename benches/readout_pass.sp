semicap-trim readout pass: fixed code, 240 fF of mismatch, optional 30 fF step and a stretched phase 2
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=10p
* Gear integration: the trapezoidal rule put a numerical tail on the settling of the stretched
* phase 2 (0.58% at slow_cold against 0.04% with Gear).
.option method=gear

* Run by benches/runner.py, which sets mismatch_ff, code_magnitude, signal_amplitude and stop.

Vdd vdd 0 pwl(0 0 1u {vdd})

* phase 2 of cycle 20 is stretched to 2.5 us for the settled value; the hold moves only while
* the clock is already in phase 2, so the clock source itself has no extra edge
Vclock_pulse clock_pulse 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vhold clock_hold 0 pwl(0 0 20.6u 0 20.61u {vdd} 22.6u {vdd} 22.61u 0)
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
.include $ROOT/benches/transient.inc
meas tran level find v(vdd) at=1u
let threshold = level/2
let t_want = $stop

* end of phase 2 of cycles 10 to 13, without signal
let before = 0
let cycle = 0
while cycle < 4
  let t_sample = (10 + cycle)*1u - 15n
  meas tran sample find output at=$&t_sample
  let before = before + sample/4
  let cycle = cycle + 1
end
echo "offset_v = $&before"

* cycles 15 to 18, with signal
if t_want > 18.9e-6
  let after = 0
  let cycle = 0
  while cycle < 4
    let t_sample = (15 + cycle)*1u - 15n
    meas tran sample find output at=$&t_sample
    let after = after + sample/4
    let cycle = cycle + 1
  end
  meas tran supply avg i(Vdd) from=9u to=13u
  let current = -supply*1e6
  echo "signal_v = $&after"
  echo "supply_current_ua = $&current"
end

* stretched phase 2 of cycle 20
if t_want > 22.9e-6
  meas tran phase2_start when v(xdut.phi2)=$&threshold rise=1 td=20.4u
  let t_reset = phase2_start - 20n
  let t_400 = phase2_start + 400n
  let t_settled = phase2_start + 2u
  meas tran v_reset find output at=$&t_reset
  meas tran v_400 find output at=$&t_400
  meas tran v_settled find output at=$&t_settled
  echo "reset_v = $&v_reset"
  echo "at_400ns_v = $&v_400"
  echo "settled_v = $&v_settled"
end
.endc
.end
