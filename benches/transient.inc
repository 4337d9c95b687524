* Transient of the whole circuit to $stop, inlined in the control section of a deck.
* XSPICE cuts trtol to 1 for the logic; 4 halves the run time. A run that stops early on a
* timestep failure is repeated at the cautious setting.
set xtrtol=4
tran 20n $stop
let t_end = time[length(time) - 1]
let t_want = $stop
if t_end < t_want*0.9999
  echo "transient stopped at $&t_end, repeated with trtol 1"
  unset xtrtol
  tran 5n $stop
end
let output = v(out_p) - v(out_n)
