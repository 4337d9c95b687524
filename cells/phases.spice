* Two-phase clock with phase-1 skip, switch controls and the logic clock, kit cells
.subckt phases clk hold cal wrst phi1 phi2 az fbc rst2 strobe lclk vdd vss

* hold latch, transparent while clk and its late copy are both low
* It is closed through every phase-1 request, so a hold that moves late cannot cut phase 1 short.
* It opens only after the late copy has fallen, so that the strobe, which needs clk high, is off
* well before held can move.
Xlatch held hold latch_closed vdd vdd vss sg13g2_dllrq_1
Xheldb heldb held vdd vss sg13g2_inv_1
Xclosed latch_closed clkb clk_lateb vdd vss sg13g2_nand2_1

* phase requests
Xask1 ask1b clk heldb vdd vss sg13g2_nand2_1
Xask2 ask2 ask1b vdd vss sg13g2_inv_1

* non-overlap latch, each phase waits for a delayed copy of the other
Xgate1 phi1 ask1b phi2d vdd vss sg13g2_nor2_2
Xgate2 phi2 ask2 phi1d vdd vss sg13g2_nor2_2

* delayed copies
* An RC per phase replaces a chain of delay cells, because every cell of a chain adds its own
* sharp edge to each clock edge and costs the simulator time points. The RC node drives the other
* phase's gate directly, so a copy that rises changes nothing and makes no edge of its own.
* 18 kohm and 200 fF keep the gap between the phases at about 3.3 ns typical.
XR1 phi1 phi1d vss rppd w=0.5u l=35u
XC1 phi1d vss cap_cmim w=11.5u l=11.5u
XR2 phi2 phi2d vss rppd w=0.5u l=35u
XC2 phi2d vss cap_cmim w=11.5u l=11.5u

* switch controls
* S_u conducts in phase 1 and through the reset cycle of a window. S_o conducts always in readout,
* and in a window everywhere but phase 1 and the gaps, so that fb holds the integrated charge.
Xaz az phi1 wrst vdd vss sg13g2_or2_1
Xopen fb_open phi2 wrst vdd vss sg13g2_nor2_1
Xfbc fbc fb_open cal vdd vss sg13g2_nand2_1
Xwrstb wrstb wrst vdd vss sg13g2_inv_1
Xrst2 rst2 cal wrstb vdd vss sg13g2_nand2_1

* strobe in the skipped phase 1 of a decision cycle
* It waits for a late copy of clk, so that the logic clock that it also gives comes about as late
* as phi1 does in other cycles, well after the hold latch has closed on the old hold.
Xclkb clkb clk vdd vss sg13g2_inv_1
XR3 clk ramp3 vss rppd w=0.5u l=35u
XC3 ramp3 vss cap_cmim w=11.5u l=11.5u
Xlateb clk_lateb ramp3 vdd vss sg13g2_inv_1
Xstrobe strobe clkb heldb clk_lateb vdd vss sg13g2_nor3_1

* logic clock, free running: phi1, or the strobe where phase 1 is skipped
* It comes about 25 ns after phase 1 starts, once the plates and the OTA have settled from the edge,
* so the select lines move into a quiet summing node. A logic clock right on the edge put the
* co-simulated logic's events among the edge's own time points and stopped whole-circuit
* transients with a timestep too small. 90 kohm and 400 fF, then two inverters to square it.
Xstart lclk_start phi1 strobe vdd vss sg13g2_or2_1
XR4 lclk_start lclk_ramp vss rppd w=0.5u l=175u
XC4 lclk_ramp vss cap_cmim w=16.3u l=16.3u
Xlclkb lclkb lclk_ramp vdd vss sg13g2_inv_1
Xlclk lclk lclkb vdd vss sg13g2_inv_1
.ends phases
