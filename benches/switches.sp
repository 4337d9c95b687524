semicap-trim switches: on-resistance of S_o and S_u across the output swing
* Each switch carries 1 mV centred on a common level that sweeps the output swing, with every
* control at its conducting level. fb_n is reached inside the cell.

Vdd vdd 0 {vdd}
Vcm vcm 0 {0.75*vref}

* controls: readout phase 1, S_u and S_o both closed, calibration off
Vaz az 0 {vdd}
Vfbc fbc 0 {vdd}
Vcal cal 0 0
Vrst2 rst2 0 0

* common level and the 1 mV across each switch
Vlevel level 0 0.45
Vhalf_o level fb_drive 0.5m
Vhalf_o2 out_n_drive level 0.5m
Vhalf_u level sense_drive 0.5m
Vhalf_u2 out_p_drive level 0.5m

* S_o: fb_n to out_n, S_u: sense_n to out_p, each through its own ammeter
Vmeter_o fb_drive xfb.fb_n 0
Vmeter_o2 out_n_drive out_n 0
Vmeter_u sense_drive sense_n 0
Vmeter_u2 out_p_drive out_p 0

Xfb sense_p sense_n out_p out_n vcm az fbc cal rst2 vdd 0 feedback

.control
dc vlevel 0.19 0.71 5m
let s_o_kohm = 1e-3/abs(i(vmeter_o))/1e3
let s_u_kohm = 1e-3/abs(i(vmeter_u))/1e3
let sweep = v(level)
.include $ROOT/benches/switch_worst.inc

* simulator time of the run, for the README
rusage time
.endc
.end
