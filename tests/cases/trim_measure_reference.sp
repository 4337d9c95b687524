trim figures from known waveforms
* Stand-ins for the trim outputs: sign 1, code 21, duty 5, readout residual -1 fF at 12 mV/fF.
* The last window reads 76.8 mV (2 fF on 250 fF over 16 transfers) from 50 ns after its strobe,
* 38.4 mV (1 fF) before that, so a wrong edge or an early read gives 1 fF.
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
Vout_p out_p 0 pwl(0 0.4692 185.05u 0.4692 185.06u 0.4884 190u 0.4884 190.01u 0.444 217.5u 0.444 217.51u 0.624)
Vout_n out_n 0 pwl(0 0.4308 185.05u 0.4308 185.06u 0.4116 190u 0.4116 190.01u 0.456 217.5u 0.456 217.51u 0.276)

* strobe inside the analog half of the circuit, as xdut.xanalog.strobe
Xdut dut_strobe top
.subckt top port
Xanalog port analog
.ends
.subckt analog port
* ten decision cycles, 18 us apart, the last at 185 us
Vstrobe strobe 0 pwl(0 0 23u 0 23.01u 1.2 23.91u 1.2 23.92u 0 41u 0 41.01u 1.2 41.91u 1.2 41.92u 0
+ 59u 0 59.01u 1.2 59.91u 1.2 59.92u 0 77u 0 77.01u 1.2 77.91u 1.2 77.92u 0
+ 95u 0 95.01u 1.2 95.91u 1.2 95.92u 0 113u 0 113.01u 1.2 113.91u 1.2 113.92u 0
+ 131u 0 131.01u 1.2 131.91u 1.2 131.92u 0 149u 0 149.01u 1.2 149.91u 1.2 149.92u 0
+ 167u 0 167.01u 1.2 167.91u 1.2 167.92u 0 185u 0 185.01u 1.2 185.91u 1.2 185.92u 0)
Rport strobe port 1k
.ends

.control
tran 20n 234u
let output = v(out_p) - v(out_n)
.include ../../benches/trim_measure.inc
.endc
.end
