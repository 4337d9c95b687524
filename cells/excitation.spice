* Excitation network: mass and replica drivers, sense switches, vcm divider
.subckt excitation mass sense_p sense_n sum_p sum_n vref vcm phi1 phi1d phi2 phi2d vdd vss

* phase complements
* The NMOS drivers take their gates about 0.2 ns after the PMOS ones, so that on both
* edges the rising plate starts first and the sense nodes kick upwards. The PMOS gates
* get strong inverters because a slow gate edge alone delays them by half a nanosecond.
Xinv1 phi1d_b phi1d vdd vss sg13g2_inv_4
Xdly1 phi1d_dly phi1d_b vdd vss sg13g2_dlygate4sd1_1
Xinv2 phi1d_late phi1d_dly vdd vss sg13g2_inv_1
Xinv3 phi2d_b phi2d vdd vss sg13g2_inv_4
Xdly2 phi2d_dly phi2d_b vdd vss sg13g2_dlygate4sd1_1
Xinv4 phi2d_late phi2d_dly vdd vss sg13g2_inv_1

* plate drivers
* Every driver settles its plate with the same time constant, about 0.8 ns typical.
* A faster pull-down would drag the sense node down while the mass still floats, the
* mass and every selected bottom plate would follow it below ground, and each selected
* group would leak 0.3 fF through its sense short fast and hot.
* The pull-up PMOS sit in wells tied to vref, so they keep VSG = 0.6 V with no body
* effect and reach vref slow and cold (20 kohm um at L = 0.3 um). The pull-down NMOS
* start from 0.7 kohm um.

* mass driver, 1.3 pF: 24 um PMOS (0.62 kohm) and 1.3 um NMOS (0.54 kohm)
XMmp mass phi2d_b vref vref sg13_lv_pmos w=24u l=0.3u ng=4 as=3.2p ad=2.4p ps=22u pd=16u
XMmn mass phi1d_late vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.3u pd=2.3u

* replica drivers, 0.57 pF, opposite phase: 12 um PMOS (1.24 kohm) and 0.5 um NMOS (1.4 kohm)
XMrpp rep_p phi1d_b vref vref sg13_lv_pmos w=12u l=0.3u ng=2 as=2.4p ad=2p ps=16u pd=13u
XMrpn rep_p phi2d_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrnp rep_n phi1d_b vref vref sg13_lv_pmos w=12u l=0.3u ng=2 as=2.4p ad=2p ps=16u pd=13u
XMrnn rep_n phi2d_late vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* replicas, 0.57 pF each
* They cancel the sensor and half of the full array, so the sense nodes move by no more
* than 25 mV in phase 2 at any code (40 mV at the capacitor corners).
XCrp sense_p rep_p cap_cmim w=19.4u l=19.4u
XCrn sense_n rep_n cap_cmim w=19.4u l=19.4u

* sense-node switches
* NMOS alone at L = 0.3 um, where VT is lowest, passes 0.45 V at 6 kohm um slow and cold.
* The PMOS of a gate would not conduct there. The transfer switch is 3 um (2 kohm slow
* and cold, a 43 MHz pole with the sense node) and no wider, because its gate current
* reaches 0.4 nA/um2 fast and hot and flows into the summing node in phase 2.
XMs1p sense_p phi1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMs1n sense_n phi1 vcm vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMs2p sense_p phi2 sum_p vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XMs2n sense_n phi2 sum_n vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u

* vcm at 3/4 of vref, four equal 15 kohm rppd segments, 10 uA
XR1 vref vcm vss rppd w=1u l=58u
XR2 vcm div1 vss rppd w=1u l=58u
XR3 div1 div2 vss rppd w=1u l=58u
XR4 div2 vss vss rppd w=1u l=58u

* vcm decoupling, 10 pF
* Kept small so that vcm recovers within phase 1 (tau 110 ns) after the array code changes.
XCd vcm vss cap_cmim w=81.6u l=81.6u
.ends excitation
