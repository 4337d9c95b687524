trim figures from known waveforms
* Stand-ins for the trim outputs: sign 1, code 21, duty 5, readout residual -1 fF at 12 mV/fF,
* last window 76.8 mV (2 fF on 250 fF over 16 transfers).
Vdd vdd 0 1.2
Vdone done 0 pwl(0 0 190u 0 190.01u 1.2)
Vcode0 code0 0 1.2
Vcode1 code1 0 0
Vcode2 code2 0 1.2
Vcode3 code3 0 0
Vcode4 code4 0 1.2
Vcode5 code5 0 1.2
Vduty0 duty0 0 1.2
Vduty1 duty1 0 0
Vduty2 duty2 0 1.2
Vduty3 duty3 0 0
Vrange out_of_range 0 0
Vout_p out_p 0 pwl(0 0.4884 190u 0.4884 190.01u 0.444 217.5u 0.444 217.51u 0.624)
Vout_n out_n 0 pwl(0 0.4116 190u 0.4116 190.01u 0.456 217.5u 0.456 217.51u 0.276)
Xdut dut_dec windows
.subckt windows port
* ten decision cycles, 18 us apart, the last at 185 us
Vdec dec 0 pulse(0 1.2 23u 10n 10n 900n 18u)
Rport dec port 1k
.ends
.control
tran 20n 234u
let output = v(out_p) - v(out_n)
.include ../../benches/trim_measure.inc
.endc
.end
