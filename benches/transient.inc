* Transient of the whole circuit to $stop, inlined in the control section of a deck. The 20 ns
* step caps the internal step in the long settled stretches. The logic's co-simulation cannot
* start a second time in one session, so a run that stops early is not repeated: it fails.
* ngspice's own cost of the run follows, for benches/cost.py.
* With the logic's XSPICE devices in the circuit ngspice keeps trtol at 1. Raising it back with
* xtrtol stopped the transient with a timestep too small at clock edges and strobes in some
* mismatch samples, and the trapezoidal rule rang at trtol 7, so it stays at 1.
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
