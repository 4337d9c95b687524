* semicap_trim_analog: the analog leaves wired, the array driven from its select lines
.subckt semicap_trim_analog mass sense_p sense_n out_p out_n vref ibias clk
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5
+ cal wrst hold lclk decision vdd vss

* front end: the stators are the summing nodes
Xexcitation mass sense_p sense_n vref vcm phi1 phi2 vdd vss excitation
Xarray sense_p sense_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 vss
+ cal_array
Xswitches bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 sense_p sense_n mass
+ sel_p0 sel_p1 sel_p2 sel_p3 sel_p4 sel_p5 sel_n0 sel_n1 sel_n2 sel_n3 sel_n4 sel_n5 vdd vss cal_switches

* charge amplifier
Xota sense_p sense_n out_p out_n vcm ibias phi1 phi2 vdd vss ota
Xfeedback sense_p sense_n out_p out_n vcm az fbc cal rst2 vdd vss feedback

* decision and clocking
Xcomparator out_p out_n strobe decision vdd vss comparator
Xphases clk hold cal wrst phi1 phi2 az fbc rst2 strobe lclk vdd vss phases

* estimated wire loads
* The drawn array carries its own summing-node buses. What is left is the run from its pins to
* the OTA inputs, about 50 um on Metal5.
Cwire_sense_p sense_p vss 12f
Cwire_sense_n sense_n vss 12f
Cwire_out_p out_p vss 15f
Cwire_out_n out_n vss 15f
Cwire_mass mass vss 30f
.ends semicap_trim_analog
