semicap-trim loop: differential loop gain by Tian's injection at the OTA outputs, common-mode loop gain at cmc, phase 2 frozen
.option method=gear reltol=1e-4
.param cal_mode = 0
.param sum_p_mv = 0 sum_n_mv = 0 cmc_mv = 0

Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 50
Ibias vdd ibias 10u

* clock runs ten cycles, then rests in phase 2, which is also its level at t = 0
Vclock clock_source 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u 10)
Xclock_buffer clk clock_source vdd 0 sg13g2_inv_2

* mode and array: 16 units on sense_n balance 149 fF of electrode mismatch
Vcal cal 0 {cal_mode*vdd}
Vwrst wrst 0 0
Vdec dec 0 0
Vsel_p0 sel_p0 0 0
Vsel_p1 sel_p1 0 0
Vsel_p2 sel_p2 0 0
Vsel_p3 sel_p3 0 0
Vsel_p4 sel_p4 0 0
Vsel_p5 sel_p5 0 0
Vsel_n0 sel_n0 0 0
Vsel_n1 sel_n1 0 0
Vsel_n2 sel_n2 0 0
Vsel_n3 sel_n3 0 {vdd}
Vsel_n4 sel_n4 0 {vdd}
Vsel_n5 sel_n5 0 0

* sensor
Csensor_p mass sense_p 574.4f
Csensor_n mass sense_n 425.6f
Cparasitic_p sense_p 0 0.5p
Cparasitic_n sense_n 0 0.5p

* leaf cells wired as in the top
Xexcitation mass sense_p sense_n sum_p sum_n vref vcm phi1 phi1d phi2 phi2d vdd 0 excitation
Xarray sense_p sense_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 0
+ cal_array
Xswitches bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 sense_p sense_n mass
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd 0 cal_switches
Xota sum_p sum_n pin_p pin_n vcm ibias phi1 phi2 vdd 0 ota
Xfeedback sum_p sum_n out_p out_n vcm rst1 rst2 cal vdd 0 feedback
Xcomparator out_p out_n strobe decision vdd 0 comparator
Xphases clk cal wrst dec phi1 phi1d phi2 phi2d rst1 rst2 strobe vdd 0 phases

* estimated wire loads, as in the top
Cwire_sense_p sense_p 0 25f
Cwire_sense_n sense_n 0 25f
Cwire_sum_p sum_p 0 10f
Cwire_sum_n sum_n 0 10f
Cwire_out_p out_p 0 15f
Cwire_out_n out_n 0 15f
Cwire_mass mass 0 30f

* ADC load
Cadc_p out_p 0 0.5p
Cadc_n out_n 0 0.5p

* differential injection between each OTA output pin and the rest of its net
Vdiff_p out_p pin_p dc 0 ac 0
Vdiff_n out_n pin_n dc 0 ac 0 180
Idiff_p 0 out_p dc 0 ac 0
Idiff_n 0 out_n dc 0 ac 0 180

* The CMFB senses the outputs inside the OTA, on the driver side of any break at the pins, so its
* loop is opened at cmc instead. cmc is driven only through the sense caps, so one run with current
* into the outputs gives out to cmc, and one with current into cmc gives cmc to out.
Icommon_p 0 out_p dc 0 ac 0
Icommon_n 0 out_n dc 0 ac 0
Icmc 0 xota.cmc dc 0 ac 0

* Holds for the nodes that phase 2 leaves floating. Off-switch leakage of tens of pA would pull a
* 1 Tohm hold by volts, so each is an inductor of 1e12 H to its transient value: a DC short,
* open above a microhertz, and noiseless.
Lhold_sum_p sum_p hold_sum_p 1e12
Lhold_sum_n sum_n hold_sum_n 1e12
Lhold_cmc xota.cmc hold_cmc 1e12
* The held values are passed as offsets in mV, because a control variable keeps only six digits and
* the OTA gain turns 1 uV at the summing nodes into millivolts at the outputs.
Vhold_sum_p hold_sum_p 0 {0.45 + sum_p_mv/1000}
Vhold_sum_n hold_sum_n 0 {0.45 + sum_n_mv/1000}
Vhold_cmc hold_cmc 0 {0.4 + cmc_mv/1000}

.save v(sum_p) v(sum_n) v(xota.cmc) v(out_p) v(out_n) v(vcm) v(pin_p) v(pin_n)
+ i(vdiff_p) i(vdiff_n)

.control
let failures = 0
let mode = 0
while mode < 2
  alterparam cal_mode = $&mode
  alterparam sum_p_mv = 0
  alterparam sum_n_mv = 0
  alterparam cmc_mv = 0
  reset

  * switched operating point. The transient starts from zero (uic), so the hold inductors carry
  * no current and stay inert through it.
  tran 5n 14u uic
  meas tran tran_sum_p find v(sum_p) at=14u
  meas tran tran_sum_n find v(sum_n) at=14u
  meas tran tran_cmc find v(xota.cmc) at=14u
  meas tran tran_out_p find v(out_p) at=14u
  meas tran tran_out_n find v(out_n) at=14u
  meas tran tran_vcm find v(vcm) at=14u
  set t_sum_p = $&tran_sum_p
  set t_sum_n = $&tran_sum_n
  set t_cmc = $&tran_cmc
  let offset_sum_p = 1000*(tran_sum_p - 0.45)
  let offset_sum_n = 1000*(tran_sum_n - 0.45)
  let offset_cmc = 1000*(tran_cmc - 0.4)
  set mv_sum_p = $&offset_sum_p
  set mv_sum_n = $&offset_sum_n
  set mv_cmc = $&offset_cmc
  set t_out_p = $&tran_out_p
  set t_out_n = $&tran_out_n
  set t_vcm = $&tran_vcm

  * hold the floating nodes at their transient values
  alterparam sum_p_mv = $mv_sum_p
  alterparam sum_n_mv = $mv_sum_n
  alterparam cmc_mv = $mv_cmc
  reset
  op
  let op_out_cm = (v(out_p) + v(out_n))/2
  let tran_out_cm = ($t_out_p + $t_out_n)/2
  let diffs = vector(4)
  let diffs[0] = v(sum_p) - $t_sum_p
  let diffs[1] = v(sum_n) - $t_sum_n
  let diffs[2] = v(xota.cmc) - $t_cmc
  let diffs[3] = (v(out_p) - v(out_n)) - ($t_out_p - $t_out_n)
  let error_mv = 1000*vecmax(abs(diffs))
  let out_cm_shift_mv = 1000*(op_out_cm - tran_out_cm)
  echo "mode $&mode op against transient (V): sum_p $&v(sum_p) $t_sum_p sum_n $&v(sum_n) $t_sum_n cmc $&v(xota.cmc) $t_cmc"
  echo "mode $&mode op against transient (V): out_p $&v(out_p) $t_out_p out_n $&v(out_n) $t_out_n vcm $&v(vcm) $t_vcm"
  echo "hold_error_mv_mode$&mode = $&error_mv"
  echo "out_cm_shift_mv_mode$&mode = $&out_cm_shift_mv"
  if error_mv > 1
    let failures = failures + 1
  end

  * differential loop
  alter @vdiff_p[acmag] = 0.5
  alter @vdiff_n[acmag] = 0.5
  ac dec 20 1 10g
  let tv_run = -(v(pin_p) - v(pin_n))/(v(out_p) - v(out_n))
  set voltage_plot = $curplot
  alter @vdiff_p[acmag] = 0
  alter @vdiff_n[acmag] = 0
  alter @idiff_p[acmag] = 0.5
  alter @idiff_n[acmag] = 0.5
  ac dec 20 1 10g
  let tv = {$voltage_plot}.tv_run
  let x = i(vdiff_p) - i(vdiff_n)
  .include $ROOT/benches/tian.inc
  alter @idiff_p[acmag] = 0
  alter @idiff_n[acmag] = 0
  * set variables, because vectors stay behind in the plot that made them
  if mode = 0
    set margin_normal = $&margin
  else
    set margin_calibrate = $&margin
  end
  if margin < 0
    let failures = failures + 1
  end

  * common-mode loop, readout feedback only
  if mode = 0
    alter @icommon_p[acmag] = 0.5
    alter @icommon_n[acmag] = 0.5
    ac dec 20 1 10g
    let sense_run = v(xota.cmc)/((v(out_p) + v(out_n))/2)
    set sense_plot = $curplot
    alter @icommon_p[acmag] = 0
    alter @icommon_n[acmag] = 0
    alter @icmc[acmag] = 1
    ac dec 20 1 10g
    let loop_gain = -{$sense_plot}.sense_run*(v(out_p) + v(out_n))/(2*v(xota.cmc))
    alter @icmc[acmag] = 0
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    let crossing = -1
    let margin = -1
    let crossing_deg = 0
    meas ac crossing when loop_db=0 fall=1
    meas ac crossing_deg find loop_deg at=crossing
    if crossing > 0
      let margin = 180 + crossing_deg
    end
    let crossing_mhz = crossing/1e6
    set margin_cm = $&margin
    set crossing_cm_mhz = $&crossing_mhz
    if margin < 0
      let failures = failures + 1
    end
  end
  let mode = mode + 1
end

if failures > 0
  echo "loop bench failed: $&failures checks"
  quit 1
end
echo "phase_margin_normal_deg = $margin_normal"
echo "phase_margin_calibrate_deg = $margin_calibrate"
echo "phase_margin_cm_deg = $margin_cm"
echo "crossing_cm_mhz = $crossing_cm_mhz"
.endc
.end
