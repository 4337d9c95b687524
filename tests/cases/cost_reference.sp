RC step with the simulator cost of its transient
V1 in 0 pulse(0 1 1u 10n 10n 5u 10u)
R1 in out 1k
C1 out 0 1n
.control
tran 10n 20u
rusage accept rejected traniter trantime
let t_end = time[length(time) - 1]
let transient_us = t_end*1e6
echo "transient_us = $&transient_us"
let rows = length(time)
echo "rows = $&rows"
.endc
.end
