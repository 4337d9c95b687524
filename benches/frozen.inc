* Front end for frozen-phase analyses: leaf cells as in semicap_trim_analog, phases from sources
.param cal_mode = 0

* supply, reference and bias, ramped from zero for a transient with uic
* The dc values are what the frozen operating point sees.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vref_source vref_source 0 dc {vref} pwl(0 0 1u {vref})
Rref vref_source vref 50
Bbias vdd ibias i = 10u*min(1, max(0, v(vdd) - v(ibias))/0.2)

* phases, 1 MHz from 2 us on, through kit inverters
* Each source is the complement of its phase. Its dc value is the phase-2 state, and the control
* section alters it to freeze phase 1. The edges keep the phase generator's order: phi2 falls,
* phi2d falls, phi1 and az rise, phi1d rises, and the same way back at 500 ns.
Vphi2_b phi2_b 0 dc 0 pulse(0 {vdd} 2u 1n 1n 504n 1u)
Vphi2d_b phi2d_b 0 dc 0 pulse(0 {vdd} 2.0025u 1n 1n 504n 1u)
Vphi1_b phi1_b 0 dc {vdd} pulse({vdd} 0 2.005u 1n 1n 494n 1u)
Vaz_b az_b 0 dc {vdd} pulse({vdd} 0 2.005u 1n 1n 494n 1u)
Vphi1d_b phi1d_b 0 dc {vdd} pulse({vdd} 0 2.0075u 1n 1n 494n 1u)
Xphi2 phi2 phi2_b vdd 0 sg13g2_inv_2
Xphi2d phi2d phi2d_b vdd 0 sg13g2_inv_4
Xphi1 phi1 phi1_b vdd 0 sg13g2_inv_2
Xaz az az_b vdd 0 sg13g2_inv_1
Xphi1d phi1d phi1d_b vdd 0 sg13g2_inv_4

* static controls
* S_o stays closed in both phases. With cal high the 200 fF joins the 50 fF and S_u resets both
* in phase 1, which leaves phase 2 exactly as in an integrating cycle of a window.
Efbc fbc 0 vdd 0 1
Ecal cal 0 vdd 0 {cal_mode}
Erst2 rst2 0 vdd 0 {1 - cal_mode}
Vstrobe strobe 0 0

* sensor with 149 fF of electrode mismatch, balanced by 16 units on sense_n
Csensor_p mass sense_p 574.4f
Csensor_n mass sense_n 425.6f
Cparasitic_p sense_p 0 0.5p
Cparasitic_n sense_n 0 0.5p
Esel_n3 sel_n3 0 vdd 0 1
Esel_n4 sel_n4 0 vdd 0 1

* leaf cells wired as in the top
Xexcitation mass sense_p sense_n vref vcm phi1d phi2d vdd 0 excitation
Xarray sense_p sense_n bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 0
+ cal_array
Xswitches bp_p0 bp_p1 bp_p2 bp_p3 bp_p4 bp_p5 bp_n0 bp_n1 bp_n2 bp_n3 bp_n4 bp_n5 sense_p sense_n mass
+ 0 0 0 0 0 0 0 0 0 sel_n3 sel_n4 0 vdd 0 cal_switches
Xota ota_inp ota_inn pin_p pin_n vcm ibias phi1 phi2 vdd 0 ota
Xfeedback sense_p sense_n out_p out_n vcm az fbc cal rst2 vdd 0 feedback
Xcomparator out_p out_n strobe decision vdd 0 comparator

* estimated wire loads, as in the top, and the ADC
Cwire_sense_p sense_p 0 35f
Cwire_sense_n sense_n 0 35f
Cwire_out_p out_p 0 15f
Cwire_out_n out_n 0 15f
Cwire_mass mass 0 30f
Cadc_p out_p 0 0.5p
Cadc_n out_n 0 0.5p

* OTA input in series with a source, for input-referred noise
Vinput_p sense_p ota_inp dc 0 ac 0
Vinput_n sense_n ota_inn dc 0 ac 0

* Tian injection between each OTA output pin and the rest of its net
Vdiff_p out_p pin_p dc 0 ac 0
Vdiff_n out_n pin_n dc 0 ac 0 180
Idiff_p 0 out_p dc 0 ac 0
Idiff_n 0 out_n dc 0 ac 0 180
Icommon_p 0 out_p dc 0 ac 0
Icommon_n 0 out_n dc 0 ac 0
Icmc 0 xota.cmc dc 0 ac 0

* Holds for the nodes that phase 2 leaves floating, off (hold_on = 0) through the transient
* Each is a 1e15 H inductor: a DC short, noiseless, and open above a millihertz. Each summing node
* follows the opposite output and cmc the output common mode, each with its offset from the
* transient, so the OTA keeps a DC loop as through S_u. The control section sets the offsets and
* hold_on with alter, which keeps full precision (a parameter passes only six digits).
Vhold_on hold_on 0 0
Voffset_sense_p offset_sense_p 0 0
Voffset_sense_n offset_sense_n 0 0
Voffset_cmc offset_cmc 0 0
Bhold_sense_p hold_sense_p 0 v = v(offset_sense_p) + v(hold_on)*v(out_n)
Bhold_sense_n hold_sense_n 0 v = v(offset_sense_n) + v(hold_on)*v(out_p)
Bhold_cmc hold_cmc 0 v = v(offset_cmc) + v(hold_on)*(v(out_p) + v(out_n))/2
Lhold_sense_p sense_p hold_sense_p 1e15
Lhold_sense_n sense_n hold_sense_n 1e15
Lhold_cmc xota.cmc hold_cmc 1e15

* the comparator's output latch is bistable with the strobe low
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd}
