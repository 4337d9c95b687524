* Transient of the whole circuit to $stop, inlined in the control section of a deck. The 20 ns
* step caps the internal step in the long settled stretches; a run that stops early on a
* timestep failure is repeated with Gear integration, the tighter tolerance and step.
tran 20n $stop
let t_end = time[length(time) - 1]
let t_want = $stop
if t_end < t_want*0.9999
  echo "transient stopped at $&t_end, repeated with Gear, reltol 1e-4 and a 5 ns step"
  option method=gear reltol=1e-4
  tran 5n $stop
end
let output = v(out_p) - v(out_n)
