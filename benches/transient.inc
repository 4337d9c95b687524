* Transient of the whole circuit to $stop, inlined in the control section of a deck. The 20 ns
* step caps the internal step in the long settled stretches. The logic's co-simulation cannot
* start a second time in one session, so a run that stops early is not repeated: it fails.
* ngspice's own cost of the run follows, for benches/cost.py.
* With the logic's XSPICE devices in the circuit ngspice keeps trtol at 1. Raising it back with
* xtrtol stopped the transient with a timestep too small at clock edges and strobes in some
* mismatch samples, and the trapezoidal rule rang at trtol 7, so it stays at 1.
* A co-simulated deck sets logic_alive to the node that the logic holds high. The run pauses at
* 1.5 us and fails there when the logic is not running, instead of simulating on without it.
if $?logic_alive
  stop when time > 1.5u
end
tran 20n $stop
if $?logic_alive
  let t_pause = time[length(time) - 1]
  if t_pause >= 1.5u
    let alive_level = v($logic_alive)[length(time) - 1]
    let half_supply = v(vdd)[length(time) - 1]/2
    if alive_level < half_supply
      echo "the logic is not running: $logic_alive is $&alive_level V at 1.5 us"
      quit 1
    end
    delete all
    resume
  end
end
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
