semicap-trim noise: input-referred noise from .noise in frozen phase 2, plus sampled kT/C
.option method=gear reltol=1e-4
.param hold_loop = 0 sum_p_gap = 0.45 sum_n_gap = 0.45 cmc_gap = 0.4

Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 50
Ibias vdd ibias 10u

* clock runs ten cycles, then rests in phase 2, which is also its level at t = 0
Vclock clock_source 0 pulse({vdd} 0 0.5u 2n 2n 0.498u 1u 10)
Xclock_buffer clk clock_source vdd 0 sg13g2_inv_2

* mode and array: 16 units on sense_n balance 149 fF of electrode mismatch
Vcal cal 0 0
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
Xota sum_p sum_n out_p out_n vcm ibias phi1 phi2 vdd 0 ota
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

* test charge: 1 V across 10 fF on each side in antiphase is 10 fF of electrode difference at 1 V
Vtest_p test_p 0 dc 0 ac 0.5
Vtest_n test_n 0 dc 0 ac 0.5 180
Ctest_p test_p sense_p 10f
Ctest_n test_n sense_n 10f

Btemperature temperature 0 v = temper

* Holds for the nodes that phase 2 leaves floating. Off-switch leakage of tens of pA would pull a
* 1 Tohm hold by volts, so each is an inductor of 1e15 H: a DC short and noiseless. Against the 50 fF
* feedback capacitor it resonates at 0.02 Hz, well below the band. Holding the summing nodes on fixed
* sources would leave the OTA open loop at DC, where tens of microvolts move the outputs by volts and
* the operating point fails slow and cold. So each summing node follows the opposite output with its
* transient difference, as in the reset, and cmc follows the output common mode with its transient
* offset. The holds stay open (hold_loop = 0) through the transient, where inductors between two
* moving nodes stall the time step.
Lhold_sum_p sum_p hold_sum_p 1e15
Lhold_sum_n sum_n hold_sum_n 1e15
Lhold_cmc xota.cmc hold_cmc 1e15
Vhold_sum_p gap_sum_p 0 {sum_p_gap}
Vhold_sum_n gap_sum_n 0 {sum_n_gap}
Vhold_cmc gap_cmc 0 {cmc_gap}
Ehold_sum_p hold_sum_p gap_sum_p out_n 0 {hold_loop}
Ehold_sum_n hold_sum_n gap_sum_n out_p 0 {hold_loop}
Ehold_cmc_p half_cmc gap_cmc out_p 0 {hold_loop/2}
Ehold_cmc_n hold_cmc half_cmc out_n 0 {hold_loop/2}

* the comparator's output latch is bistable with the strobe low
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd}

.save v(sum_p) v(sum_n) v(xota.cmc) v(out_p) v(out_n) v(temperature)

* ngspice has no periodic noise analysis, so input_noise_ff is an estimate: .noise of the circuit
* frozen in phase 2, divided by the scale factor, with the sampled kT/C of the summing nodes added.
.control
set failures = 0

* switched operating point
tran 5n 14u uic
meas tran tran_sum_p find v(sum_p) at=14u
meas tran tran_sum_n find v(sum_n) at=14u
meas tran tran_cmc find v(xota.cmc) at=14u
meas tran tran_out_p find v(out_p) at=14u
meas tran tran_out_n find v(out_n) at=14u
set t_sum_p = $&tran_sum_p
set t_sum_n = $&tran_sum_n
set t_cmc = $&tran_cmc
set t_out_p = $&tran_out_p
set t_out_n = $&tran_out_n
let gap_sum_p = tran_sum_p - tran_out_n
let gap_sum_n = tran_sum_n - tran_out_p
let gap_cmc = tran_cmc - (tran_out_p + tran_out_n)/2
set gap_sum_p = $&gap_sum_p
set gap_sum_n = $&gap_sum_n
set gap_cmc = $&gap_cmc

* hold the floating nodes at their transient values
alterparam sum_p_gap = $gap_sum_p
alterparam sum_n_gap = $gap_sum_n
alterparam cmc_gap = $gap_cmc
alterparam hold_loop = 1
reset
op
let diffs = vector(5)
let diffs[0] = v(sum_p) - $t_sum_p
let diffs[1] = v(sum_n) - $t_sum_n
let diffs[2] = v(xota.cmc) - $t_cmc
let diffs[3] = v(out_p) - $t_out_p
let diffs[4] = v(out_n) - $t_out_n
let error_mv = 1000*vecmax(abs(diffs))
echo "op against transient (V): sum_p $&v(sum_p) $t_sum_p sum_n $&v(sum_n) $t_sum_n cmc $&v(xota.cmc) $t_cmc"
echo "op against transient (V): out_p $&v(out_p) $t_out_p out_n $&v(out_n) $t_out_n"
echo "hold_error_mv = $&error_mv"
if error_mv > 1
  let count = $failures + 1
  set failures = $&count
end

* Sampled kT/C of both summing nodes (1.85 pF each in phase 2), as charge per volt of excitation,
* spread evenly up to 500 kHz by the 1 MHz sampling, of which 10 kHz is in band.
let kelvin = v(temperature) + 273.15
let boltzmann = 1.380649e-23
let node_cap = 1.85e-12
let ktc = 1e15*sqrt(2*boltzmann*kelvin*node_cap)/0.6*sqrt(10e3/500e3)
set ktc_value = $&ktc

* Results are carried in variables, because each analysis opens a plot of its own and a vector
* is not seen from the next one. A figure left at -1 means that its analysis failed.
set scale_value = -1
set output_value = -1

* scale factor at 0.6 V of excitation
ac dec 10 1 1k
let transfer = mag(v(out_p) - v(out_n))
let transfer_10hz = -1
meas ac transfer_10hz find transfer at=10
let scale = 1000*0.6*transfer_10hz/10
set scale_value = $&scale

* differential output noise, 1 Hz to 10 kHz
* The saves above keep the transient small, but with any save in force .noise stores nothing and
* stops, so they are dropped first.
delete all
noise v(out_p, out_n) vtest_p dec 20 1 10k
setplot noise2
let output_uv = 1e6*onoise_total
set output_value = $&output_uv

if $scale_value < 1
  let count = $failures + 1
  set failures = $&count
end
if $output_value < 0
  let count = $failures + 1
  set failures = $&count
end
if $failures > 0
  echo "noise bench failed: $failures checks"
  quit 1
end
let input_ff = sqrt((1e-3*$output_value/$scale_value)^2 + $ktc_value^2)
echo "scale_factor_mv_per_ff = $scale_value"
echo "output_noise_uv = $output_value"
echo "ktc_ff = $ktc_value"
echo "input_noise_ff = $&input_ff"
.endc
.end
