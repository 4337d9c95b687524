* Calibration capacitor array, two sides of 31 unit cap_cmim
.subckt cal_array sense_p sense_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 vss
* 2.39 um square unit, 8.57 fF area plus 0.38 fF perimeter, and about 0.35 fF of fringe from the
* top plate over the Metal5 plate ring in the layout: 9.3 fF
* every unit is its own instance so each one draws its own mismatch

* side p
XCp0_0 sense_p bp_p0 cap_cmim w=2.39u l=2.39u
XCp1_0 sense_p bp_p1 cap_cmim w=2.39u l=2.39u
XCp1_1 sense_p bp_p1 cap_cmim w=2.39u l=2.39u
XCp2_0 sense_p bp_p2 cap_cmim w=2.39u l=2.39u
XCp2_1 sense_p bp_p2 cap_cmim w=2.39u l=2.39u
XCp2_2 sense_p bp_p2 cap_cmim w=2.39u l=2.39u
XCp2_3 sense_p bp_p2 cap_cmim w=2.39u l=2.39u
XCp3_0 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp3_1 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp3_2 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp3_3 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp3_4 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp3_5 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp3_6 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp3_7 sense_p bp_p3 cap_cmim w=2.39u l=2.39u
XCp4_0 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp4_1 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp4_2 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp4_3 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp4_4 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp4_5 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp4_6 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp4_7 sense_p bp_p4 cap_cmim w=2.39u l=2.39u
XCp5_0 sense_p bp_p5 cap_cmim w=2.39u l=2.39u
XCp5_1 sense_p bp_p5 cap_cmim w=2.39u l=2.39u
XCp5_2 sense_p bp_p5 cap_cmim w=2.39u l=2.39u
XCp5_3 sense_p bp_p5 cap_cmim w=2.39u l=2.39u
XCp5_4 sense_p bp_p5 cap_cmim w=2.39u l=2.39u
XCp5_5 sense_p bp_p5 cap_cmim w=2.39u l=2.39u
XCp5_6 sense_p bp_p5 cap_cmim w=2.39u l=2.39u
XCp5_7 sense_p bp_p5 cap_cmim w=2.39u l=2.39u

* side n
XCn0_0 sense_n bp_n0 cap_cmim w=2.39u l=2.39u
XCn1_0 sense_n bp_n1 cap_cmim w=2.39u l=2.39u
XCn1_1 sense_n bp_n1 cap_cmim w=2.39u l=2.39u
XCn2_0 sense_n bp_n2 cap_cmim w=2.39u l=2.39u
XCn2_1 sense_n bp_n2 cap_cmim w=2.39u l=2.39u
XCn2_2 sense_n bp_n2 cap_cmim w=2.39u l=2.39u
XCn2_3 sense_n bp_n2 cap_cmim w=2.39u l=2.39u
XCn3_0 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn3_1 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn3_2 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn3_3 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn3_4 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn3_5 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn3_6 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn3_7 sense_n bp_n3 cap_cmim w=2.39u l=2.39u
XCn4_0 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn4_1 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn4_2 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn4_3 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn4_4 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn4_5 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn4_6 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn4_7 sense_n bp_n4 cap_cmim w=2.39u l=2.39u
XCn5_0 sense_n bp_n5 cap_cmim w=2.39u l=2.39u
XCn5_1 sense_n bp_n5 cap_cmim w=2.39u l=2.39u
XCn5_2 sense_n bp_n5 cap_cmim w=2.39u l=2.39u
XCn5_3 sense_n bp_n5 cap_cmim w=2.39u l=2.39u
XCn5_4 sense_n bp_n5 cap_cmim w=2.39u l=2.39u
XCn5_5 sense_n bp_n5 cap_cmim w=2.39u l=2.39u
XCn5_6 sense_n bp_n5 cap_cmim w=2.39u l=2.39u
XCn5_7 sense_n bp_n5 cap_cmim w=2.39u l=2.39u

* two dummies fill the 8 x 8 unit grid
XCD0 vss vss cap_cmim w=2.39u l=2.39u
XCD1 vss vss cap_cmim w=2.39u l=2.39u
.ends cal_array
