* semicap_trim: readout top, the analog leaves and the calibration logic
.subckt semicap_trim mass sense_p sense_n out_p out_n vref ibias clk rst_n start load
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 duty_in0 duty_in1 duty_in2 duty_in3
+ decision done out_of_range code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd vss

Xanalog mass sense_p sense_n out_p out_n vref ibias clk
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold lclk decision vdd vss semicap_trim_analog

Xcontrol lclk rst_n start decision load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ duty_in0 duty_in1 duty_in2 duty_in3 sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5
+ sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 cal wrst hold done out_of_range
+ code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd vss trim_ctrl_cosim
.ends semicap_trim
