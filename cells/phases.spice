* Two-phase non-overlapping clock with delayed copies and reset gating, kit standard cells
.subckt phases clk cal wrst dec phi1 phi1d phi2 phi2d rst1 rst2 strobe vdd vss

* non-overlap latch
Xclkb clkb clk vdd vss sg13g2_inv_1
Xgate1 early1 clkb back2 vdd vss sg13g2_nor2_1
Xgate2 early2 clk back1 vdd vss sg13g2_nor2_1

* phase 1 and its delayed copy
Xdrive1 phi1 early1 vdd vss sg13g2_buf_8
Xdelay1 slow1 phi1 vdd vss sg13g2_dlygate4sd3_1
Xdelay1b later1 slow1 vdd vss sg13g2_dlygate4sd3_1
Xdelay1c late1 later1 vdd vss sg13g2_dlygate4sd3_1
Xdrive1d phi1d late1 vdd vss sg13g2_buf_8

* phase 2 and its delayed copy
Xdrive2 phi2 early2 vdd vss sg13g2_buf_8
Xdelay2 slow2 phi2 vdd vss sg13g2_dlygate4sd3_1
Xdelay2b later2 slow2 vdd vss sg13g2_dlygate4sd3_1
Xdelay2c late2 later2 vdd vss sg13g2_dlygate4sd3_1
Xdrive2d phi2d late2 vdd vss sg13g2_buf_8

* The feedback is taken from the delayed phases and delayed again, so that a phase rises only after the
* other delayed phase has fallen. Three delay cells keep the gap above 3 ns at the slow corner.
Xback1a hold1 phi1d vdd vss sg13g2_dlygate4sd3_1
Xback1b held1 hold1 vdd vss sg13g2_dlygate4sd3_1
Xback1 back1 held1 vdd vss sg13g2_dlygate4sd3_1
Xback2a hold2 phi2d vdd vss sg13g2_dlygate4sd3_1
Xback2b held2 hold2 vdd vss sg13g2_dlygate4sd3_1
Xback2 back2 held2 vdd vss sg13g2_dlygate4sd3_1

* reset gating
* In a window, wrst holds both resets through its whole cycle, phase 2 included, so that the window
* integrates exactly the 16 transfers of cycles 1 to 16.
Xcalb calb cal vdd vss sg13g2_inv_1
Xwrstb wrstb wrst vdd vss sg13g2_inv_1
Xreadout reset1b phi1 calb vdd vss sg13g2_nand2_1
Xrst1 rst1i reset1b wrstb vdd vss sg13g2_nand2_1
Xrst2 rst2i cal wrstb vdd vss sg13g2_nand2_1
Xdrive_rst1 rst1 rst1i vdd vss sg13g2_buf_4
Xdrive_rst2 rst2 rst2i vdd vss sg13g2_buf_4

* The strobe follows the late copy of phi1d because dec falls only after the next phi1d edge, and a strobe
* taken from phi1d itself would fire again for that moment at the start of the next cycle.
Xstrobeb strobeb dec back1 vdd vss sg13g2_nand2_1
Xstrobe strobe strobeb vdd vss sg13g2_inv_2
.ends
