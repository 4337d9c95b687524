* Feedback capacitors with T-switch resets and calibration connect switches
.subckt feedback sum_p sum_n out_p out_n vcm rst1 rst2 cal vdd vss

* control complements
XI1 rst1b rst1 vdd vss sg13g2_inv_1
XI2 rst2b rst2 vdd vss sg13g2_inv_1
XI3 calb cal vdd vss sg13g2_inv_1

* readout capacitors
XCF1 sum_p out_n cap_cmim w=5.7u l=5.7u  $ 50 fF
XCF2 sum_n out_p cap_cmim w=5.7u l=5.7u

* rst1 T-switches, middle node on vcm while open
* Every switch on this side only ever passes about 0.45 V, so NMOS with L = 1 um (VT below 0.45 V at slow and cold) is enough.
XR1A sum_p rst1 mid1p vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1B mid1p rst1 out_n vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1M mid1p rst1b vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1C sum_n rst1 mid1n vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1D mid1n rst1 out_p vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR1N mid1n rst1b vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* calibration capacitors
XCG1 capp_s capp_o cap_cmim w=11.5u l=11.5u  $ 200 fF
XCG2 capn_s capn_o cap_cmim w=11.5u l=11.5u

* connect switches; the output side swings 0.19 to 0.71 V, so it gets transmission gates
XK1 sum_p cal capp_s vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK2 sum_n cal capn_s vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XK3N capp_o cal out_n vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3P capp_o calb out_n vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK4N capn_o cal out_p vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK4P capn_o calb out_p vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* both plates on vcm while calibration is off
XD1 capp_s calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2 capp_o calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3 capn_s calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD4 capn_o calb vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rst2 T-switches across the 200 fF
XR2A capp_s rst2 mid2p vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2B mid2p rst2 capp_o vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2M mid2p rst2b vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2C capn_s rst2 mid2n vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2D mid2n rst2 capn_o vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2N mid2n rst2b vcm vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends feedback
