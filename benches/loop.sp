semicap-trim loop: loop gain by Tian's injection at the OTA outputs and at each booster, frozen in phase 2 and phase 1
.include $ROOT/benches/frozen.inc
.option method=gear reltol=1e-4

* Run by benches/loop_bench.py on a netlist whose ota parts each booster's output (gbn, gbp) from
* its cascode's gate (gbn_probe, gbp_probe) with a Tian voltage source, and injects current at the
* gate side. Both sources are zero outside the booster runs.
.save v(sense_p) v(sense_n) v(xota.cmc) v(out_p) v(out_n) v(pin_p) v(pin_n) v(vdd)
+ i(vdiff_p) i(vdiff_n)
+ v(xota.gbn) v(xota.gbn_probe) v(xota.gbp) v(xota.gbp_probe) i(v.xota.vprobe_n) i(v.xota.vprobe_p)

.control
set failures = 0

* readout: six cycles, phase 1 of the last one ends at 7.5 us and its phase 2 at 8 us
tran 5n 7.99u uic

* phase 2 frozen: differential loop
let t_freeze = 7.99u
set phase = 2
.include $ROOT/benches/freeze.inc
set error_normal = $&hold_error_mv
.include $ROOT/benches/tian_runs.inc
set margin_normal = $&margin
set crossing_normal = $&crossing_mhz

* phase 2 frozen: each gain booster's own loop
set side = n
.include $ROOT/benches/booster_tian.inc
set booster_n_margin_phase2 = $&margin
set booster_n_crossing_phase2 = $&crossing_mhz
set side = p
.include $ROOT/benches/booster_tian.inc
set booster_p_margin_phase2 = $&margin
set booster_p_crossing_phase2 = $&crossing_mhz

* phase 2 frozen: common-mode loop
* The CMFB senses the outputs inside the OTA, on the driver side of the break at the pins, so its
* loop is opened at cmc. cmc is driven only through the sense caps, so one run with current into
* the outputs gives out to cmc, and one with current into cmc gives cmc to out. Their product
* leaves out the current that the second run pushes through the sense caps, a few percent at the
* crossover because the sink gates load cmc far more than the sense caps do.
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
set crossing_cm = $&crossing_mhz
if margin < 0
  echo "no common-mode loop-gain crossing"
  let count = $failures + 1
  set failures = $&count
end

* phase 1 frozen: unity-gain loop through S_u
setplot $tran_plot
let t_freeze = 7.495u
set phase = 1
.include $ROOT/benches/freeze.inc
set error_unity = $&hold_error_mv
.include $ROOT/benches/tian_runs.inc
set margin_unity = $&margin
set crossing_unity = $&crossing_mhz
set side = n
.include $ROOT/benches/booster_tian.inc
set booster_n_margin_phase1 = $&margin
set booster_n_crossing_phase1 = $&crossing_mhz
set side = p
.include $ROOT/benches/booster_tian.inc
set booster_p_margin_phase1 = $&margin
set booster_p_crossing_phase1 = $&crossing_mhz

* calibration: 250 fF of feedback, phase 2 frozen
alterparam cal_mode = 1
reset
tran 5n 7.99u uic
let t_freeze = 7.99u
set phase = 2
.include $ROOT/benches/freeze.inc
set error_calibrate = $&hold_error_mv
.include $ROOT/benches/tian_runs.inc
set margin_calibrate = $&margin
set crossing_calibrate = $&crossing_mhz

if $failures > 0
  echo "loop bench failed: $failures checks"
  quit 1
end
echo "hold_error_normal_mv = $error_normal"
echo "hold_error_calibrate_mv = $error_calibrate"
echo "hold_error_unity_mv = $error_unity"
echo "phase_margin_normal_deg = $margin_normal"
echo "crossover_normal_mhz = $crossing_normal"
echo "phase_margin_calibrate_deg = $margin_calibrate"
echo "crossover_calibrate_mhz = $crossing_calibrate"
echo "phase_margin_cm_deg = $margin_cm"
echo "crossover_cm_mhz = $crossing_cm"
echo "phase_margin_unity_deg = $margin_unity"
echo "crossover_unity_mhz = $crossing_unity"
echo "booster_n_margin_phase2_deg = $booster_n_margin_phase2"
echo "booster_n_crossover_phase2_mhz = $booster_n_crossing_phase2"
echo "booster_p_margin_phase2_deg = $booster_p_margin_phase2"
echo "booster_p_crossover_phase2_mhz = $booster_p_crossing_phase2"
echo "booster_n_margin_phase1_deg = $booster_n_margin_phase1"
echo "booster_n_crossover_phase1_mhz = $booster_n_crossing_phase1"
echo "booster_p_margin_phase1_deg = $booster_p_margin_phase1"
echo "booster_p_crossover_phase1_mhz = $booster_p_crossing_phase1"

* simulator time of the run, for the README
rusage time
.endc
.end
