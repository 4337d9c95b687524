semicap-trim start-up: supply ramp with the clock running, output common mode 10 us after the ramp
.include $ROOT/benches/fixture.inc
.option method=gear
.param mismatch_ff = 0

Xdut mass sense_p sense_n out_p out_n vref ibias clk
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold lclk decision vdd 0 semicap_trim_analog

* 10 us supply ramp, the clock follows it from the start
Vdd vdd 0 pwl(0 0 10u {vdd})
Vclock_pulse clock_pulse 0 pulse(1 0 0 2n 2n 498n 1u)
Bclock clock_source 0 v = v(vdd)*v(clock_pulse)

* code 0 in readout, every control line from a kit buffer
Xbuf_p0 sel_p0 0 vdd 0 sg13g2_buf_2
Xbuf_p1 sel_p1 0 vdd 0 sg13g2_buf_2
Xbuf_p2 sel_p2 0 vdd 0 sg13g2_buf_2
Xbuf_p3 sel_p3 0 vdd 0 sg13g2_buf_2
Xbuf_p4 sel_p4 0 vdd 0 sg13g2_buf_2
Xbuf_p5 sel_p5 0 vdd 0 sg13g2_buf_2
Xbuf_n0 sel_n0 0 vdd 0 sg13g2_buf_2
Xbuf_n1 sel_n1 0 vdd 0 sg13g2_buf_2
Xbuf_n2 sel_n2 0 vdd 0 sg13g2_buf_2
Xbuf_n3 sel_n3 0 vdd 0 sg13g2_buf_2
Xbuf_n4 sel_n4 0 vdd 0 sg13g2_buf_2
Xbuf_n5 sel_n5 0 vdd 0 sg13g2_buf_2
Xbuf_cal cal 0 vdd 0 sg13g2_buf_2
Xbuf_wrst wrst 0 vdd 0 sg13g2_buf_2
Xbuf_hold hold 0 vdd 0 sg13g2_buf_2

Vsignal signal_ff 0 0

.save v(out_p) v(out_n) v(xdut.vcm)

.control
set stop = 20e-6
.include $ROOT/benches/transient.inc

* end of phase 2 of the cycle that ends 10 us after the ramp
meas tran out_p_level find v(out_p) at=19.985u
meas tran out_n_level find v(out_n) at=19.985u
meas tran vcm_level find v(xdut.vcm) at=19.985u
let common = (out_p_level + out_n_level)/2
let error = abs(common - vcm_level)*1000
echo "output_cm_v = $&common"
echo "vcm_v = $&vcm_level"
echo "cm_error_mv = $&error"
.endc
.end
