* Worst on-resistance of S_o and S_u over a sweep, inlined in the control section of a deck.
* It expects the vectors s_o_kohm, s_u_kohm and sweep (the common level) in the current plot.
* A missing or empty vector leaves its figure at -1 and the run quits before printing anything.
let s_o_max_kohm = -1
let s_u_max_kohm = -1
let points = -1
let s_o_max_kohm = vecmax(s_o_kohm)
let s_u_max_kohm = vecmax(s_u_kohm)
let points = length(sweep)
if points < 2
  echo "switch sweep: no sweep"
  quit 1
end
if length(s_o_kohm) <> points
  echo "switch sweep: S_o and the sweep differ in length"
  quit 1
end
if length(s_u_kohm) <> points
  echo "switch sweep: S_u and the sweep differ in length"
  quit 1
end
if s_o_max_kohm <= 0
  echo "switch sweep: no S_o resistance"
  quit 1
end
if s_u_max_kohm <= 0
  echo "switch sweep: no S_u resistance"
  quit 1
end

* common level of each worst point, the first where two are equal
let s_o_worst_v = -1
let s_u_worst_v = -1
let j = points - 1
while j >= 0
  if s_o_kohm[j] >= s_o_max_kohm
    let s_o_worst_v = sweep[j]
  end
  if s_u_kohm[j] >= s_u_max_kohm
    let s_u_worst_v = sweep[j]
  end
  let j = j - 1
end
echo "s_o_max_kohm = $&s_o_max_kohm"
echo "s_o_worst_v = $&s_o_worst_v"
echo "s_u_max_kohm = $&s_u_max_kohm"
echo "s_u_worst_v = $&s_u_worst_v"
