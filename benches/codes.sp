semicap-trim fixed code pairs and duties against the interpolated charge, 16-cycle averages
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=10p
.option method=gear

* each pair runs with the mismatch that its codes trim, so the output stays near zero
.func bitof(c, w) = floor(c/w) - 2*floor(c/(2*w))
.param pair_code = 3
.param pair_sign = 0
.param mismatch_ff = {(1 - 2*pair_sign)*(pair_code + 0.5)*9.3}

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
let worst = 0
let scale = 0
let pair = 0
while pair < 3
  if pair = 0
    alterparam pair_code = 3
    alterparam pair_sign = 0
  end
  if pair = 1
    alterparam pair_code = 15
    alterparam pair_sign = 1
  end
  if pair = 2
    alterparam pair_code = 27
    alterparam pair_sign = 0
  end
  reset
  if pair = 0
    set stop = 110e-6
    .include $ROOT/benches/transient.inc
  else
    set stop = 98e-6
    .include $ROOT/benches/transient.inc
  end

  * 16-cycle averages of each setting
  let average = vector(5)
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
    let average[setting] = total/16
    let setting = setting + 1
  end

  if pair = 0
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
    meas tran unit_charge integ i(Vunit_top) from=0.9u to=1.5u
    let unit_kit = abs(unit_charge)/0.6*1e15
    echo "scale_factor_mv_per_ff = $&scale"
    echo "unit_kit_ff = $&unit_kit"
  end

  * each duty against the straight line between the pair's end codes
  let step = average[4] - average[0]
  let duty_index = 1
  while duty_index < 4
    let expected = average[0] + step*duty_index*4/16
    let error = abs(average[duty_index] - expected)*1000/scale
    if error > worst
      let worst = error
    end
    echo "pair{$&pair}_duty{$&duty_index}_error_ff = $&error"
    let duty_index = duty_index + 1
  end
  let step_ff = abs(step)*1000/scale
  echo "pair{$&pair}_step_ff = $&step_ff"
  let pair = pair + 1
end
echo "duty_error_ff = $&worst"
.endc
.end
