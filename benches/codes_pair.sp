semicap-trim codes pass: one code pair, duties 0, 4, 8 and 12 and the next code, 16-cycle averages
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=10p
.option method=trap

* Run by benches/runner.py once per pair, which sets pair_code, pair_sign, mismatch_ff and stop.
* The mismatch is the one the pair's codes trim, so the output stays near zero.
.func bitof(c, w) = floor(c/w) - 2*floor(c/(2*w))

Vdd vdd 0 pwl(0 0 1u {vdd})
Vclock clock_source 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vreset rst_n 0 pwl(0 0 2.2u 0 2.21u {vdd})
Vstart start 0 0
Vload load 0 {vdd}

* settings of 18 cycles from cycle 8: (c,0) (c,4) (c,8) (c,12) (c+1,0), then (c,0) with the 30 fF step
Vcode0 code_in0 0 pwl(0 {vdd*bitof(pair_code,1)} 80.1u {vdd*bitof(pair_code,1)} 80.11u {vdd*bitof(pair_code+1,1)} 98.1u {vdd*bitof(pair_code+1,1)} 98.11u {vdd*bitof(pair_code,1)})
Vcode1 code_in1 0 pwl(0 {vdd*bitof(pair_code,2)} 80.1u {vdd*bitof(pair_code,2)} 80.11u {vdd*bitof(pair_code+1,2)} 98.1u {vdd*bitof(pair_code+1,2)} 98.11u {vdd*bitof(pair_code,2)})
Vcode2 code_in2 0 pwl(0 {vdd*bitof(pair_code,4)} 80.1u {vdd*bitof(pair_code,4)} 80.11u {vdd*bitof(pair_code+1,4)} 98.1u {vdd*bitof(pair_code+1,4)} 98.11u {vdd*bitof(pair_code,4)})
Vcode3 code_in3 0 pwl(0 {vdd*bitof(pair_code,8)} 80.1u {vdd*bitof(pair_code,8)} 80.11u {vdd*bitof(pair_code+1,8)} 98.1u {vdd*bitof(pair_code+1,8)} 98.11u {vdd*bitof(pair_code,8)})
Vcode4 code_in4 0 pwl(0 {vdd*bitof(pair_code,16)} 80.1u {vdd*bitof(pair_code,16)} 80.11u {vdd*bitof(pair_code+1,16)} 98.1u {vdd*bitof(pair_code+1,16)} 98.11u {vdd*bitof(pair_code,16)})
Vcode5 code_in5 0 {vdd*pair_sign}
Vduty0 duty_in0 0 0
Vduty1 duty_in1 0 0
Vduty2 duty_in2 0 pwl(0 0 26.1u 0 26.11u {vdd} 44.1u {vdd} 44.11u 0 62.1u 0 62.11u {vdd} 80.1u {vdd} 80.11u 0)
Vduty3 duty_in3 0 pwl(0 0 44.1u 0 44.11u {vdd} 80.1u {vdd} 80.11u 0)
Vsignal signal_ff 0 pwl(0 0 104.1u 0 104.11u 30)

* one kit unit of the array alone, for the computed charge per step
Xunits unit_top 0 unit_bottom 0 0 0 0 0 0 0 0 0 0 0 0 cal_array
Vunit_top unit_top 0 0
Vunit_step unit_bottom 0 pwl(0 0 1u 0 1.1u {vref})

.save v(out_p) v(out_n) v(vdd) i(Vunit_top)

.control
.include $ROOT/benches/transient.inc

* 16-cycle averages of each setting
let setting = 0
while setting < 5
  let total = 0
  let cycle = 0
  while cycle < 16
    let t_sample = (11 + 18*setting + cycle)*1u - 15n
    meas tran sample find output at=$&t_sample
    let total = total + sample
    let cycle = cycle + 1
  end
  let average = total/16
  echo "average{$&setting}_v = $&average"
  let setting = setting + 1
end

* scale factor from the 30 fF step at code c
let before = 0
let after = 0
let cycle = 0
while cycle < 4
  let t_before = (100 + cycle)*1u - 15n
  let t_after = (106 + cycle)*1u - 15n
  meas tran sample find output at=$&t_before
  let before = before + sample/4
  meas tran sample find output at=$&t_after
  let after = after + sample/4
  let cycle = cycle + 1
end
let scale = (after - before)/30*1000
echo "scale_factor_mv_per_ff = $&scale"

* one kit unit of the array alone
meas tran unit_charge integ i(Vunit_top) from=0.9u to=1.5u
let unit_kit = abs(unit_charge)/0.6*1e15
echo "unit_kit_ff = $&unit_kit"
.endc
.end
