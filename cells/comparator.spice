* Comparator: PMOS preamplifier with rppd loads, PMOS-input StrongARM latch and set-reset output latch
.subckt comparator inp inn strobe out vdd vss

* bias, about 10 uA at typical from the rppd resistor; a diode and a resistor have one operating point only
XMbias bias bias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRbias bias vss vss rppd w=0.5u l=115u

* preamplifier, 20 uA tail
* The loads are the same rppd as the bias resistor at half its length, so the output common mode
* (0.3 V at typical) tracks the resistor corner and stays low enough for the PMOS latch inputs.
XMtail tail bias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pair in weak inversion (gm/ID near 20, gain about 6), area set by the 3 mV offset target
XMinp an inp tail tail sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMinn ap inn tail tail sg13_lv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRloadp an vss vss rppd w=0.5u l=58u
XRloadn ap vss vss rppd w=0.5u l=58u

* StrongARM latch, all nodes cleared to vss while strobe is low
Xstrobeb strobeb strobe vdd vss sg13g2_inv_1
XMfoot top strobeb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlatinp xp an top vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlatinn xn ap top vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMupp outp outn xp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMupn outn outp xn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdownp outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdownn outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclrp outp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclrn outn strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclrxp xp strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclrxn xn strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set-reset latch, holds the decision while the StrongARM is cleared
* Equal inverters isolate the latch, because the inputs of the set-reset gates load it according to the
* stored state and would otherwise favour the previous decision.
Xisop setb outp vdd vss sg13g2_inv_1
Xison resetb outn vdd vss sg13g2_inv_1
Xset q setb qb vdd vss sg13g2_nand2_1
Xreset qb resetb q vdd vss sg13g2_nand2_1
Xout out q vdd vss sg13g2_buf_1
.ends
