* Transient of the whole circuit to $stop, inlined in the control section of a deck. The 20 ns
* step caps the internal step in the long settled stretches. The logic's co-simulation cannot
* start a second time in one session, so a run that stops early is not repeated: it fails.
* ngspice's own cost of the run follows, for benches/cost.py.
* With the logic's XSPICE devices in the circuit ngspice cuts trtol to 1, which doubles the time
* points. We set it back to the default of 7. Together with Gear integration and the 20 ns step
* limit this runs the trim; the trapezoidal rule rang at trtol 7, and a 100 ns step limit stopped
* the transient at clock edges.
set xtrtol=7
tran 20n $stop
rusage accept rejected traniter trantime
let t_end = time[length(time) - 1]
let t_want = $stop
let transient_us = t_end*1e6
echo "transient_us = $&transient_us"
if t_end < t_want*0.9999
  echo "transient stopped at $&t_end"
  quit 1
end
let output = v(out_p) - v(out_n)
