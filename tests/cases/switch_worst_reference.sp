switch on-resistance stand-ins with one known peak each
* S_o peaks at 5 kohm at 0.3 V, S_u at 8 kohm at 0.55 V, over a sweep of 0.2 V to 0.7 V.
.param o_peak=5 o_level=0.3 u_peak=8 u_level=0.55
Vlevel level 0 0.45
Bo s_o 0 v = o_peak - 10*abs(v(level) - o_level)
Bu s_u 0 v = u_peak - 10*abs(v(level) - u_level)

.control
dc vlevel 0.2 0.7 0.05
let s_o_kohm = v(s_o)
let s_u_kohm = v(s_u)
let sweep = v(level)
.include ../../benches/switch_worst.inc
.endc
.end
