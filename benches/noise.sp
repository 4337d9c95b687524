semicap-trim noise: OTA and switch noise from .noise frozen in phase 1 and phase 2, for an input-referred estimate
.include $ROOT/benches/frozen.inc
* KLU gives wrong .noise results, so the sparse solver is asked for by name.
.option method=gear reltol=1e-4 sparse

* test charge for the scale factor: 1 fF per side in antiphase
Vtest_p test_p 0 dc 0 ac 0
Vtest_n test_n 0 dc 0 ac 0 180
Ctest_p test_p sense_p 1f
Ctest_n test_n sense_n 1f

.save v(sense_p) v(sense_n) v(xota.cmc) v(out_p) v(out_n) v(vdd)

* ngspice has no periodic noise analysis. benches/noise_estimate.py combines the two spectra
* written here into input_noise_ff, which is therefore an estimate.
.control
set failures = 0
set wr_singlescale
set wr_vecnames

* readout: six cycles, phase 1 of the last one ends at 7.5 us and its phase 2 at 8 us
tran 5n 7.99u uic

* phase 1 frozen: OTA in unity gain through S_u
* With any save in force .noise stores nothing, so the saves are dropped first.
let t_freeze = 7.495u
set phase = 1
.include $ROOT/benches/freeze.inc
set error_phase1 = $&hold_error_mv
delete all
noise v(sense_p, sense_n) vinput_p dec 20 1 10g
setplot previous
wrdata noise_phase1.txt inoise_spectrum onoise_spectrum

* phase 2 frozen: integrating on the 50 fF
setplot $tran_plot
let t_freeze = 7.99u
set phase = 2
.include $ROOT/benches/freeze.inc
set error_phase2 = $&hold_error_mv

* scale factor at 0.6 V of excitation, from the test charge
alter @vtest_p[acmag] = 0.5
alter @vtest_n[acmag] = 0.5
ac dec 10 100 10k
let transfer = mag(v(out_p) - v(out_n))
let transfer_1khz = -1
meas ac transfer_1khz find transfer at=1k
let scale = 1000*0.6*transfer_1khz/1
set scale_value = $&scale
alter @vtest_p[acmag] = 0
alter @vtest_n[acmag] = 0
if transfer_1khz <= 0
  echo "no scale factor"
  let count = $failures + 1
  set failures = $&count
end

noise v(out_p, out_n) vinput_p dec 20 1 10g
setplot previous
wrdata noise_phase2.txt inoise_spectrum onoise_spectrum

if $failures > 0
  echo "noise bench failed: $failures checks"
  quit 1
end
echo "scale_factor_mv_per_ff = $scale_value" > noise_scale.txt
echo "scale_factor_mv_per_ff = $scale_value"
echo "hold_error_phase1_mv = $error_phase1"
echo "hold_error_phase2_mv = $error_phase2"

* simulator time of the run, for the README
rusage time
.endc
.end
