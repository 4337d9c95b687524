* Array bottom-plate switches, each group to mass or to its own sense node
.subckt cal_switches bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 sense_p sense_n mass sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd vss

* Mass switch: transmission gate with the NMOS at L = 0.5 um and the PMOS at 0.3 um,
* where VT is lowest slow and cold; each passes 0.6 V at about 40 kohm um there.
* Sense short: minimum NMOS alone. It only carries the 0.45 V reset of an idle
* bottom plate (10 ns slow and cold), and its gate area is kept small because the
* thin-oxide gate current of an on switch (0.4 nA/um2 fast and hot) flows into
* the summing node in phase 2.

* side p group 0, 1 unit
Xp0inv sel_p0_b sel_p0 vdd vss sg13g2_inv_1
XMp0mn bp_p0 sel_p0 mass vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp0mp bp_p0 sel_p0_b mass vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp0sn bp_p0 sel_p0_b sense_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side p group 1, 2 units
Xp1inv sel_p1_b sel_p1 vdd vss sg13g2_inv_1
XMp1mn bp_p1 sel_p1 mass vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1mp bp_p1 sel_p1_b mass vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1sn bp_p1 sel_p1_b sense_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side p group 2, 4 units
Xp2inv sel_p2_b sel_p2 vdd vss sg13g2_inv_1
XMp2mn bp_p2 sel_p2 mass vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2mp bp_p2 sel_p2_b mass vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2sn bp_p2 sel_p2_b sense_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side p group 3, 8 units
Xp3inv sel_p3_b sel_p3 vdd vss sg13g2_inv_1
XMp3mn bp_p3 sel_p3 mass vss sg13_lv_nmos w=1.0u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp3mp bp_p3 sel_p3_b mass vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp3sn bp_p3 sel_p3_b sense_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side p group 4, 8 units
Xp4inv sel_p4_b sel_p4 vdd vss sg13g2_inv_1
XMp4mn bp_p4 sel_p4 mass vss sg13_lv_nmos w=1.0u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp4mp bp_p4 sel_p4_b mass vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp4sn bp_p4 sel_p4_b sense_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side p group 5, 8 units
Xp5inv sel_p5_b sel_p5 vdd vss sg13g2_inv_1
XMp5mn bp_p5 sel_p5 mass vss sg13_lv_nmos w=1.0u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp5mp bp_p5 sel_p5_b mass vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp5sn bp_p5 sel_p5_b sense_p vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side n group 0, 1 unit
Xn0inv sel_n0_b sel_n0 vdd vss sg13g2_inv_1
XMn0mn bp_n0 sel_n0 mass vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn0mp bp_n0 sel_n0_b mass vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn0sn bp_n0 sel_n0_b sense_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side n group 1, 2 units
Xn1inv sel_n1_b sel_n1 vdd vss sg13g2_inv_1
XMn1mn bp_n1 sel_n1 mass vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn1mp bp_n1 sel_n1_b mass vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn1sn bp_n1 sel_n1_b sense_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side n group 2, 4 units
Xn2inv sel_n2_b sel_n2 vdd vss sg13g2_inv_1
XMn2mn bp_n2 sel_n2 mass vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2mp bp_n2 sel_n2_b mass vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn2sn bp_n2 sel_n2_b sense_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side n group 3, 8 units
Xn3inv sel_n3_b sel_n3 vdd vss sg13g2_inv_1
XMn3mn bp_n3 sel_n3 mass vss sg13_lv_nmos w=1.0u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3mp bp_n3 sel_n3_b mass vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3sn bp_n3 sel_n3_b sense_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side n group 4, 8 units
Xn4inv sel_n4_b sel_n4 vdd vss sg13g2_inv_1
XMn4mn bp_n4 sel_n4 mass vss sg13_lv_nmos w=1.0u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn4mp bp_n4 sel_n4_b mass vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn4sn bp_n4 sel_n4_b sense_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* side n group 5, 8 units
Xn5inv sel_n5_b sel_n5 vdd vss sg13g2_inv_1
XMn5mn bp_n5 sel_n5 mass vss sg13_lv_nmos w=1.0u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn5mp bp_n5 sel_n5_b mass vdd sg13_lv_pmos w=1.0u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn5sn bp_n5 sel_n5_b sense_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cal_switches
