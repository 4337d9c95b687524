* Calibration logic in Icarus through d_cosim, with bridges and kit buffers on its outputs
* The deck defines the model trim_ctrl_rtl. ngspice lowercases the path in sim_args, so the runner
* places the compiled logic in the run folder and the deck names it there:
* .model trim_ctrl_rtl d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"] delay=10p
* The node alive goes high as soon as Icarus runs the logic.
.subckt trim_ctrl_cosim clk rst_n start decision load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 duty_in0 duty_in1 duty_in2 duty_in3
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold done out_of_range code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 vdd vss

* inputs, one threshold at half the supply
Ainputs [clk rst_n start decision load code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 duty_in0 duty_in1 duty_in2 duty_in3]
+ [d_clk d_rst_n d_start d_decision d_load d_code_in0 d_code_in1 d_code_in2 d_code_in3 d_code_in4 d_code_in5 d_duty_in0 d_duty_in1 d_duty_in2 d_duty_in3] trim_ctrl_sense
.model trim_ctrl_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* logic, bits in pin order
Alogic [d_clk d_rst_n d_start d_decision d_load d_code_in0 d_code_in1 d_code_in2 d_code_in3 d_code_in4 d_code_in5 d_duty_in0 d_duty_in1 d_duty_in2 d_duty_in3]
+ [q_sel_p0 q_sel_p1 q_sel_p2 q_sel_p3 q_sel_p4 q_sel_p5 q_sel_n0 q_sel_n1 q_sel_n2 q_sel_n3 q_sel_n4 q_sel_n5
+ q_cal q_wrst q_hold q_done q_out_of_range q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_duty0 q_duty1 q_duty2 q_duty3 q_alive] trim_ctrl_rtl

* outputs; the lines that reach switches go through kit buffers for real edges and drive, the status
* lines only reach the testbench
Aoutputs [q_sel_p0 q_sel_p1 q_sel_p2 q_sel_p3 q_sel_p4 q_sel_p5 q_sel_n0 q_sel_n1 q_sel_n2 q_sel_n3 q_sel_n4 q_sel_n5
+ q_cal q_wrst q_hold q_done q_out_of_range q_code0 q_code1 q_code2 q_code3 q_code4 q_code5 q_duty0 q_duty1 q_duty2 q_duty3 q_alive]
+ [a_sel_p0 a_sel_p1 a_sel_p2 a_sel_p3 a_sel_p4 a_sel_p5 a_sel_n0 a_sel_n1 a_sel_n2 a_sel_n3 a_sel_n4 a_sel_n5
+ a_cal a_wrst a_hold done out_of_range code0 code1 code2 code3 code4 code5 duty0 duty1 duty2 duty3 alive] trim_ctrl_drive
.model trim_ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
Xbuf_sel_p0 sel_p0 a_sel_p0 vdd vss sg13g2_buf_2
Xbuf_sel_p1 sel_p1 a_sel_p1 vdd vss sg13g2_buf_2
Xbuf_sel_p2 sel_p2 a_sel_p2 vdd vss sg13g2_buf_2
Xbuf_sel_p3 sel_p3 a_sel_p3 vdd vss sg13g2_buf_2
Xbuf_sel_p4 sel_p4 a_sel_p4 vdd vss sg13g2_buf_2
Xbuf_sel_p5 sel_p5 a_sel_p5 vdd vss sg13g2_buf_2
Xbuf_sel_n0 sel_n0 a_sel_n0 vdd vss sg13g2_buf_2
Xbuf_sel_n1 sel_n1 a_sel_n1 vdd vss sg13g2_buf_2
Xbuf_sel_n2 sel_n2 a_sel_n2 vdd vss sg13g2_buf_2
Xbuf_sel_n3 sel_n3 a_sel_n3 vdd vss sg13g2_buf_2
Xbuf_sel_n4 sel_n4 a_sel_n4 vdd vss sg13g2_buf_2
Xbuf_sel_n5 sel_n5 a_sel_n5 vdd vss sg13g2_buf_2
Xbuf_cal cal a_cal vdd vss sg13g2_buf_2
Xbuf_wrst wrst a_wrst vdd vss sg13g2_buf_2
Xbuf_hold hold a_hold vdd vss sg13g2_buf_2
.ends
