* semicap_trim: readout top, wires the leaf cells
.subckt semicap_trim mass sense_p sense_n out_p out_n vref ibias clk rst_n start load
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 duty_in0 duty_in1 duty_in2 duty_in3
+ decision done out_of_range code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd vss

* front end
Xexcitation mass sense_p sense_n sum_p sum_n vref vcm phi1 phi1d phi2 phi2d vdd vss excitation
Xarray sense_p sense_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 vss
+ cal_array
Xswitches bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 sense_p sense_n mass
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd vss cal_switches

* charge amplifier
Xota sum_p sum_n out_p out_n vcm ibias phi1 phi2 vdd vss ota
Xfeedback sum_p sum_n out_p out_n vcm rst1 rst2 cal vdd vss feedback

* decision and clocking
Xcomparator out_p out_n strobe decision vdd vss comparator
Xphases clk cal wrst dec phi1 phi1d phi2 phi2d rst1 rst2 strobe vdd vss phases
Xcontrol phi1d rst_n start decision load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ duty_in0 duty_in1 duty_in2 duty_in3 sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 cal wrst dec done out_of_range
+ code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd vss trim_ctrl_cosim

* estimated wire loads until the array is drawn
* sense buses run along the array edge (about 150 um on Metal5), summing nodes are short
Cwire_sense_p sense_p vss 25f
Cwire_sense_n sense_n vss 25f
Cwire_sum_p sum_p vss 10f
Cwire_sum_n sum_n vss 10f
Cwire_out_p out_p vss 15f
Cwire_out_n out_n vss 15f
Cwire_mass mass vss 30f
.ends semicap_trim
