semicap-trim model block run: comparator offset by bisection, one strobe from the cleared state per transient
.param input_mv = 0

* inputs at the output common mode, 3/4 of vref, through 5 kohm each, as the OTA outputs would drive them
Vdd vdd 0 pwl(0 0 0.2u {vdd})
Vsource_p source_p 0 {0.75*vref + input_mv*0.5m}
Vsource_n source_n 0 {0.75*vref - input_mv*0.5m}
Rsource_p source_p inp 5k
Rsource_n source_n inn 5k
Cload_p inp 0 50f
Cload_n inn 0 50f

* one strobe at 0.5 us for 0.3 us, through a kit inverter
Vstrobe strobe_b 0 pwl(0 0 0.2u {vdd} 0.5u {vdd} 0.501u 0 0.8u 0 0.801u {vdd})
Xstrobe strobe strobe_b vdd 0 sg13g2_inv_1

Xdut inp inn strobe decision vdd 0 comparator

.save v(decision) v(vdd)

.control
* Every strobe starts from a fresh operating point, because strobes a microsecond apart read the
* previous decision back through the preamplifier's loads. Results live in the const plot.
let low = -10
let high = 10
let ends = vector(2)
let bound = 0
let step = 0
let reading = 0
let threshold = 0

while step < 14
  if step eq 0
    let middle = low
  else
    if step eq 1
      let middle = high
    else
      let middle = (low + high)/2
    end
  end
  alterparam input_mv = $&middle
  reset
  tran 1n 1u 0 10n
  rusage accept rejected traniter trantime
  let transient_us = time[length(time) - 1]*1e6
  echo "transient_us = $&transient_us"
  meas tran level find v(vdd) at=0.95u
  meas tran reading find v(decision) at=0.95u
  let threshold = level/2
  if step < 2
    let ends[step] = reading
  else
    if reading > threshold
      let high = middle
    else
      let low = middle
    end
  end
  let step = step + 1
end

* the ends must read low and high, or the offset lies outside +/-10 mV or the polarity is wrong
if ends[0] > threshold
  echo "the comparator reads high at -10 mV"
  quit 1
end
if ends[1] < threshold
  echo "the comparator reads low at +10 mV"
  quit 1
end
let comparator_offset_mv = (low + high)/2
echo "comparator_offset_mv = $&comparator_offset_mv"
.endc
.end
