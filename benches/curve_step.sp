semicap-trim curve: differential output around a 30 fF step, stretched phase 2 for settling
.include $ROOT/benches/fixture.inc
.option method=gear

* Run by scripts/curves.py, which places mismatch_ff, trim_sign, trim_code and signal_amplitude ahead of
* this deck, and the control variables stop and waveform.

.func eights(c) = floor(c/8)
.func group(c, g) = g == 0 ? c - 2*floor(c/2) : g == 1 ? floor(c/2) - 2*floor(c/4) :
+ g == 2 ? floor(c/4) - 2*floor(c/8) : g == 3 ? min(1, eights(c)) : g == 4 ? floor(eights(c)/2) : floor(eights(c)/3)
.func select_p(g) = vdd*trim_sign*group(trim_code, g)
.func select_n(g) = vdd*(1 - trim_sign)*group(trim_code, g)

Xdut mass sense_p sense_n out_p out_n vref ibias clk
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold lclk decision vdd 0 semicap_trim_analog

Vdd vdd 0 pwl(0 0 1u {vdd})

* fixed code through kit buffers
Vsel_p0 code_p0 0 pwl(0 0 1u {select_p(0)})
Vsel_p1 code_p1 0 pwl(0 0 1u {select_p(1)})
Vsel_p2 code_p2 0 pwl(0 0 1u {select_p(2)})
Vsel_p3 code_p3 0 pwl(0 0 1u {select_p(3)})
Vsel_p4 code_p4 0 pwl(0 0 1u {select_p(4)})
Vsel_p5 code_p5 0 pwl(0 0 1u {select_p(5)})
Vsel_n0 code_n0 0 pwl(0 0 1u {select_n(0)})
Vsel_n1 code_n1 0 pwl(0 0 1u {select_n(1)})
Vsel_n2 code_n2 0 pwl(0 0 1u {select_n(2)})
Vsel_n3 code_n3 0 pwl(0 0 1u {select_n(3)})
Vsel_n4 code_n4 0 pwl(0 0 1u {select_n(4)})
Vsel_n5 code_n5 0 pwl(0 0 1u {select_n(5)})
Xbuf_p0 sel_p0 code_p0 vdd 0 sg13g2_buf_2
Xbuf_p1 sel_p1 code_p1 vdd 0 sg13g2_buf_2
Xbuf_p2 sel_p2 code_p2 vdd 0 sg13g2_buf_2
Xbuf_p3 sel_p3 code_p3 vdd 0 sg13g2_buf_2
Xbuf_p4 sel_p4 code_p4 vdd 0 sg13g2_buf_2
Xbuf_p5 sel_p5 code_p5 vdd 0 sg13g2_buf_2
Xbuf_n0 sel_n0 code_n0 vdd 0 sg13g2_buf_2
Xbuf_n1 sel_n1 code_n1 vdd 0 sg13g2_buf_2
Xbuf_n2 sel_n2 code_n2 vdd 0 sg13g2_buf_2
Xbuf_n3 sel_n3 code_n3 vdd 0 sg13g2_buf_2
Xbuf_n4 sel_n4 code_n4 vdd 0 sg13g2_buf_2
Xbuf_n5 sel_n5 code_n5 vdd 0 sg13g2_buf_2

* readout mode
Xbuf_cal cal 0 vdd 0 sg13g2_buf_2
Xbuf_wrst wrst 0 vdd 0 sg13g2_buf_2
Xbuf_hold hold 0 vdd 0 sg13g2_buf_2

* phase 2 of cycle 20 stretched to 2.5 us, as in the readout bench
Vclock_pulse clock_pulse 0 pulse({vdd} 0 0 2n 2n 498n 1u)
Vclock_hold clock_hold 0 pwl(0 0 20.6u 0 20.61u {vdd} 22.6u {vdd} 22.61u 0)
Bclock clock_source 0 v = max(v(clock_pulse), v(clock_hold))

* signal steps in phase 1 of cycle 14
Vsignal signal_ff 0 pwl(0 0 14.1u 0 14.11u {signal_amplitude})

.save v(out_p) v(out_n) v(vdd) v(xdut.phi2)

.control
.include $ROOT/benches/transient.inc

* settling of the stretched phase 2, the same reading as the readout bench
meas tran level find v(vdd) at=1u
let threshold = level/2
meas tran phase2_start when v(xdut.phi2)=$&threshold rise=1 td=20.4u
let t_reset = phase2_start - 20n
let t_400 = phase2_start + 400n
let t_settled = phase2_start + 2u
meas tran v_reset find output at=$&t_reset
meas tran v_400 find output at=$&t_400
meas tran v_settled find output at=$&t_settled
let step = v_settled - v_reset
let settling = abs(v_400 - v_settled)/abs(step)*100
let phase2_us = phase2_start*1e6
echo "phase2_start_us = $&phase2_us"
echo "settling_error_pct = $&settling"

set wr_singlescale
set wr_vecnames
wrdata $waveform output v(xdut.phi2)
.endc
.end
