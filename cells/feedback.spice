* Feedback network: 50 fF and 200 fF to fb, S_o, S_u, calibration connect and reset switches
.subckt feedback sense_p sense_n out_p out_n vcm az fbc cal rst2 vdd vss

* control complements
XI1 azb az vdd vss sg13g2_inv_1
XI2 fbcb fbc vdd vss sg13g2_inv_1
XI3 calb cal vdd vss sg13g2_inv_1
XI4 rst2b rst2 vdd vss sg13g2_inv_1

* readout capacitors, summing node to fb
XCF1 sense_p fb_n cap_cmim w=5.7u l=5.7u  $ 50 fF
XCF2 sense_n fb_p cap_cmim w=5.7u l=5.7u

* S_u: summing node to the opposite output, unity gain in phase 1
* T-switch with its middle on vcm, so the inner device sees no drain-source voltage in phase 2
* and leaks nothing into the summing node. Each half is a transmission gate: after a saturated
* window the output starts phase 1 anywhere in 0.19 to 0.71 V, and above 0.5 V an NMOS alone is
* off slow and cold (1.7 Mohm at 0.71 V). The sizes are the smallest gate area that keeps the
* series pair at or below 5 kohm over the whole swing slow and cold (4.3 kohm near 0.6 V).
XU1A sense_p az mid_up vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ L = 0.5 um, lower VT than 0.35 um for the same area
XU1AP sense_p azb mid_up vdd sg13_lv_pmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=13.52u  $ L = 0.2 um, least resistance per gate area near 0.6 V
XU1B mid_up az out_n vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU1BP mid_up azb out_n vdd sg13_lv_pmos w=12u l=0.2u ng=2 as=2.28p ad=4.08p ps=13.52u pd=25.36u
XU1M mid_up azb vcm vss sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XU2A sense_n az mid_un vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU2AP sense_n azb mid_un vdd sg13_lv_pmos w=12u l=0.2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=13.52u
XU2B mid_un az out_p vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU2BP mid_un azb out_p vdd sg13_lv_pmos w=12u l=0.2u ng=2 as=2.28p ad=4.08p ps=13.52u pd=25.36u
XU2M mid_un azb vcm vss sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* S_o: fb to the output, transmission gate over the whole 0.19 to 0.71 V swing
* At mid-swing and 1.08 V both devices have little overdrive, so both are wide at L = 0.35 um.
* The switches bench reads 3.6 kohm at worst slow and cold (near 0.62 V), against 10 kohm, so its
* pole with 250 fF sits near 180 MHz, far above the calibration crossover of about 8 MHz.
XO1N fb_n fbc out_n vss sg13_lv_nmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XO1P fb_n fbcb out_n vdd sg13_lv_pmos w=8u l=0.35u ng=2 as=1.52p ad=2.72p ps=9.52u pd=17.36u
XO2N fb_p fbc out_p vss sg13_lv_nmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XO2P fb_p fbcb out_p vdd sg13_lv_pmos w=8u l=0.35u ng=2 as=1.52p ad=2.72p ps=9.52u pd=17.36u

* half-size dummies on fb, shorted, driven in antiphase
* fb floats in the phase 1 of a window, so the channel charge that S_o leaves there stays on the
* capacitors; the dummies take it back.
XO1ND fb_n fbcb fb_n vss sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO1PD fb_n fbc fb_n vdd sg13_lv_pmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XO2ND fb_p fbcb fb_p vss sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XO2PD fb_p fbc fb_p vdd sg13_lv_pmos w=4u l=0.35u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* calibration capacitors
XCG1 capp_s capp_o cap_cmim w=11.5u l=11.5u  $ 200 fF
XCG2 capn_s capn_o cap_cmim w=11.5u l=11.5u

* connect switches; the summing-node side sits near 0.45 V, the fb side swings with the output
XK1 sense_p cal capp_s vss sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XK2 sense_n cal capn_s vss sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XK3N capp_o cal fb_n vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3P capp_o calb fb_n vdd sg13_lv_pmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK4N capn_o cal fb_p vss sg13_lv_nmos w=1u l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK4P capn_o calb fb_p vdd sg13_lv_pmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* both plates on vcm while calibration is off
XD1 capp_s calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 capp_o calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3 capn_s calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD4 capn_o calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rst2 T-switches across the 200 fF, held off through a window
XR2A capp_s rst2 mid2p vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2B mid2p rst2 capp_o vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2M mid2p rst2b vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2C capn_s rst2 mid2n vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2D mid2n rst2 capn_o vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2N mid2n rst2b vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends feedback
