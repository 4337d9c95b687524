* Loop gain of one gain booster by Tian's two injections at its cascode gate, inlined in the control
* section after the frozen operating point. In: the variable side (n or p). Out: margin and
* crossing_mhz in the current plot, and the variable failures raised by one when the gain never
* crosses 0 dB.
alter @v.xota.vprobe_{$side}[acmag] = 1
ac dec 20 1 10g
let tv_run = -v(xota.gb$side)/v(xota.gb{$side}_probe)
set voltage_plot = $curplot
alter @v.xota.vprobe_{$side}[acmag] = 0

alter @i.xota.iprobe_{$side}[acmag] = 1
ac dec 20 1 10g
let tv = {$voltage_plot}.tv_run
let x = i(v.xota.vprobe_$side)
.include $ROOT/benches/tian.inc
alter @i.xota.iprobe_{$side}[acmag] = 0

let crossing_mhz = crossing/1e6
if margin < 0
  echo "no loop-gain crossing of booster $side"
  let count = $failures + 1
  set failures = $&count
end
