semicap-trim curve: differential output against a staircase of signal, one level a cycle
.include $ROOT/benches/fixture.inc
.option method=gear

* Run by scripts/curves.py, which places mismatch_ff, trim_sign, trim_code and the signal source
* ahead of this deck, and the control variables stop, first_cycle and levels. The signal moves in
* phase 1 and every phase 1 resets the integrator, so each cycle reads one level.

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

Vclock clock_source 0 pulse({vdd} 0 0 2n 2n 498n 1u)

.save v(out_p) v(out_n)

.control
.include $ROOT/benches/transient.inc

* output at the end of phase 2 of each level's cycle
let level = 0
while level < $levels
  let t_sample = ($first_cycle + level + 1)*1u - 15n
  meas tran sample find output at=$&t_sample
  echo "level{$&level}_v = $&sample"
  let level = level + 1
end
.endc
.end
