* Excitation network: mass and replica drivers, replicas, vcm divider
.subckt excitation mass sense_p sense_n vref vcm phi1 phi2 vdd vss

* phase complements
* The plates follow the phases themselves: each phase starts only after the non-overlap gap, so a
* plate always moves after S_u has changed.
* The NMOS drivers take their gates one inverter after the PMOS ones (phi_late is phi delayed by
* two stages, the same polarity), so that on both edges the rising plate starts first and the
* summing nodes kick upwards. The PMOS gates get strong inverters because a slow gate edge alone
* delays them by half a nanosecond.
Xinv1 phi1_b phi1 vdd vss sg13g2_inv_4
Xinv1a phi1_late phi1_b vdd vss sg13g2_inv_1
Xinv2 phi2_b phi2 vdd vss sg13g2_inv_4
Xinv2a phi2_late phi2_b vdd vss sg13g2_inv_1

* plate drivers
* Every driver settles its plate with the same time constant, about 0.8 ns typical.
* A faster pull-down would drag the summing node down while the mass still floats, the
* mass and every selected bottom plate would follow it below ground, and each selected
* group would leak 0.3 fF through its idle short fast and hot.
* The pull-up PMOS sit in wells tied to vref, so they keep VSG = 0.6 V with no body
* effect and reach vref slow and cold (20 kohm um at L = 0.3 um). The pull-down NMOS
* start from 0.7 kohm um.

* mass driver, 1.3 pF: 24 um PMOS (0.62 kohm) and 1.3 um NMOS (0.54 kohm)
XMmp mass phi2_b vref vref sg13_lv_pmos w=24u l=0.3u ng=4 as=3.2p ad=2.4p ps=22u pd=16u
XMmn mass phi1_late vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u

* replica drivers, 0.57 pF, opposite phase: 12 um PMOS (1.24 kohm) and 0.5 um NMOS (1.4 kohm)
XMrpp rep_p phi1_b vref vref sg13_lv_pmos w=12u l=0.3u ng=2 as=2.4p ad=2p ps=16u pd=13u
XMrpn rep_p phi2_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrnp rep_n phi1_b vref vref sg13_lv_pmos w=12u l=0.3u ng=2 as=2.4p ad=2p ps=16u pd=13u
XMrnn rep_n phi2_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* replicas, 0.57 pF each
* They cancel the sensor and half of the full array, so the summing-node common mode moves little
* in phase 2 at any code.
XCrp sense_p rep_p cap_cmim w=19.4u l=19.4u
XCrn sense_n rep_n cap_cmim w=19.4u l=19.4u

* vcm at 3/4 of vref, four equal 15 kohm rppd segments, 10 uA
XR1 vref vcm vss rppd w=1u l=58u
XR2 vcm div1 vss rppd w=1u l=58u
XR3 div1 div2 vss rppd w=1u l=58u
XR4 div2 vss vss rppd w=1u l=58u

* vref decoupling, 10 pF
* The plate drivers draw about 1 mA from vref at each edge. Without a local capacitor vref is a
* 10 ps node behind the 50 ohm of its source, and the transient stopped on it at clock edges.
* With 10 pF it dips about 80 mV and recovers in 0.5 ns, long before the phase ends.
XCr vref vss cap_cmim w=81.6u l=81.6u

* vcm decoupling, 10 pF
* It feeds only the CMFB reference and the switch middles, so 10 pF is plenty.
XCd vcm vss cap_cmim w=81.6u l=81.6u
.ends excitation
