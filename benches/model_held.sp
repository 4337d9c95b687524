semicap-trim model held run: the model's code and duty held in fixed-code mode, averaged over the dither
.include $ROOT/benches/fixture.inc
.model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"] delay=10p
.include $ROOT/benches/cosim.inc

* The codes pair deck with the summing nodes' common-mode move beside the averages. The model bench
* places mismatch_ff, the code, duty and signal sources and the control variables of
* benches/pair_measure.inc ahead of this deck.

Xdut mass sense_p sense_n out_p out_n vref ibias clk rst_n start load
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 duty_in0 duty_in1 duty_in2 duty_in3
+ decision done out_of_range code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd 0
+ semicap_trim

Vdd vdd 0 pwl(0 0 1u {vdd})
Vclock clock_source 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vreset rst_n 0 pwl(0 0 2.2u 0 2.21u {vdd})
Vstart start 0 0
Vload load 0 {vdd}

.save v(out_p) v(out_n) v(sense_p) v(sense_n) v(vdd) v(xdut.xcontrol.alive)

.control
set logic_alive = xdut.xcontrol.alive
.include $ROOT/benches/transient.inc

.include $ROOT/benches/pair_measure.inc

* common-mode move over phase 2 in the cycles of the first average
let common = (v(sense_p) + v(sense_n))/2
let first = $first_cycle + 1
let count = 0
foreach cycles $average_cycles
  if count eq 0
    let count = $cycles
  end
end
let move = 0
let cycle = 0
while cycle < count
  let t1 = (first + cycle + 0.49)*1u
  let t2 = (first + cycle + 1)*1u - 15n
  meas tran start_level find common at=$&t1
  meas tran end_level find common at=$&t2
  let move = move + (end_level - start_level)/count
  let cycle = cycle + 1
end
let movement_mv = move*1000
echo "movement0_mv = $&movement_mv"
.endc
.end
