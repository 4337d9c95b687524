* Differential loop gain at the OTA outputs by Tian's two injections, inlined in the control
* section after the frozen operating point. Out: margin and crossing_mhz in the current plot, and
* the variable failures raised by one when the gain never crosses 0 dB.
alter @vdiff_p[acmag] = 0.5
alter @vdiff_n[acmag] = 0.5
ac dec 20 1 10g
let tv_run = -(v(pin_p) - v(pin_n))/(v(out_p) - v(out_n))
set voltage_plot = $curplot
alter @vdiff_p[acmag] = 0
alter @vdiff_n[acmag] = 0

alter @idiff_p[acmag] = 0.5
alter @idiff_n[acmag] = 0.5
ac dec 20 1 10g
let tv = {$voltage_plot}.tv_run
let x = i(vdiff_p) - i(vdiff_n)
.include $ROOT/benches/tian.inc
alter @idiff_p[acmag] = 0
alter @idiff_n[acmag] = 0

let crossing_mhz = crossing/1e6
if margin < 0
  echo "no differential loop-gain crossing"
  let count = $failures + 1
  set failures = $&count
end
