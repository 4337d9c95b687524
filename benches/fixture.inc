* readout fixture: reference, bias, sensor model, clock buffer and ADC load; the deck places the top
.include ../cells/semicap_trim_analog.spice
.include ../cells/semicap_trim.spice

* reference through its source impedance
Vref_source vref_source 0 pwl(0 0 1u {vref})
Rref vref_source vref 50

* bias current from vdd, falling to zero as its headroom drops below 0.2 V
Bbias vdd ibias i = 10u*min(1, max(0, v(vdd) - v(ibias))/0.2)

* sensor: mismatch is static, the signal follows the mass through a scaled copy so it can step
* in phase 1 (mass at 0 V) without charge. v(signal_ff) is the signal in fF; the span sets the
* largest signal the model can take.
.param signal_span_ff = 100
Csensor_p mass sense_p {0.5p + (mismatch_ff/2 - signal_span_ff/2)*1f}
Csensor_n mass sense_n {0.5p - (mismatch_ff/2 + signal_span_ff/2)*1f}
Bsignal_p signal_mass_p 0 v = v(mass)*(0.5 + v(signal_ff)/(2*signal_span_ff))
Bsignal_n signal_mass_n 0 v = v(mass)*(0.5 - v(signal_ff)/(2*signal_span_ff))
Csignal_p signal_mass_p sense_p {signal_span_ff*1f}
Csignal_n signal_mass_n sense_n {signal_span_ff*1f}
Cparasitic_p sense_p 0 0.5p
Cparasitic_n sense_n 0 0.5p

* clock through a kit inverter for real edges
Xclock_buffer clk clock_source vdd 0 sg13g2_inv_2

* ADC sampling load
Cadc_p out_p 0 0.5p
Cadc_n out_n 0 0.5p
