* Folded-cascode OTA, PMOS input, switched-capacitor CMFB, 10 uA into ibias
.subckt ota inp inn outp outn vcm ibias phi1 phi2 vdd vss

* bias
XNB nref ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 10 uA, density of the sinks
XNBC ibias vbnc nref vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ density of the cascodes, so nref matches the folding nodes
XNB1 vbp ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPB vbp vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u  $ density of the tail and top sources
XNB2 vbpc ibias vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPC vbpc vbpc vdd vdd sg13_lv_pmos w=3u l=2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ dense diode, top sources get about 0.2 V
XPB2 vbnc vbp vdd vdd sg13_lv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XNC vbnc vbnc vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sets nref, the sink VDS

* input pair, own well on the tail
XP0 tail vbp vdd vdd sg13_lv_pmos w=192u l=2u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u  $ 60 uA, VSD about 0.17 V at slow and cold
* Settling in phase 2 is a single main-pole exponential, so it goes with the pair's gm. Fast and hot
* the 80/1 um pair had 0.44 mS and left 1.59% at 400 ns. At the same 30 uA and the same gate area,
* 160/0.5 um sits deeper in weak inversion: the gm/ID tables give 23.7 typical, 29.1 slow_cold and
* 20.5 fast_hot (16.3, 19.1 and 14.6 at L = 1 um), so gm is 0.61 mS fast and hot for no extra current.
* Offset: the kit's 2.2 mV um over sqrt(80 um2) gives 0.35 mV for the pair. With the sinks (0.50 mV
* at the input) and the top sources (0.15 mV) sigma is about 0.65 mV, inside the 1.5 mV target.
XP1 foldn inp tail tail sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u  $ gm for settling fast and hot, area kept
XP2 foldp inn tail tail sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* folding sinks, all of the current steered by the CMFB
XN1 foldn cmc vss vss sg13_lv_nmos w=40u l=4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ about 58 uA, large area for offset (3.9 mV um, gm 0.58 mS), fingers as in XRS
XN2 foldp cmc vss vss sg13_lv_nmos w=40u l=4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* CMFB reference: one eighth of a half circuit, so cmref is the gate voltage that balances the branch currents
* Its input device sits at vcm and its sink at the folding node voltage, so the output common mode lands on vcm
* at every corner instead of following the mismatch between the bias mirrors.
XRT rtail vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u  $ one finger of XP0, an eighth of one side's share
XR1 rsink vcm rtail rtail sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ two fingers of XP1, at the pair's current density
XR3 rtop vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ one finger of XP3
XR5 cmref vbpc rtop vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRSC cmref vbnc rsink vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ density of XNBC, so rsink sits at nref
XRS rsink cmref vss vss sg13_lv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ one finger of XN1

* cascodes
XN3 outn gbn foldn vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ short, its gate load sets the booster bandwidth
XN4 outp gbp foldp vss sg13_lv_nmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XP5 outn vbpc topn vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XP6 outp vbpc topp vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XP3 topn vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ 20 uA per output branch
XP4 topp vbp vdd vdd sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* gain boosters on the NMOS cascodes, foldn and foldp held at nref
* The kit NMOS has an Early voltage of only 2 to 4 V at these VDS, so the sinks and cascodes alone
* give about 57 dB. A narrow PMOS pair keeps its sources high enough to drive gbn near 0.55 V slow and cold.
XAT1 atn vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 6 uA
XA1 adn nref atn atn sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ its sources must sit well above gbn, 0.5 V slow and cold
XA2 gbn foldn atn atn sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA3 asn adn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ L = 1 um, so the mirror pole at adn sits above the booster crossover
XA4 aon adn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA3C adn vbnc asn vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ cascoded load, the booster needs a gain near 40
XA4C gbn vbnc aon vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XAT2 atp vbp vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XA5 adp nref atp atp sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA6 gbp foldp atp atp sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA7 asp adp vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA8 aop adp vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA7C adp vbnc asp vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XA8C gbp vbnc aop vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* clock complements
XI1 phi1b phi1 vdd vss sg13g2_inv_1
XI2 phi2b phi2 vdd vss sg13g2_inv_1

* SC CMFB, sense caps
XCC1 outp cmc cap_cmim w=8u l=8u
XCC2 outn cmc cap_cmim w=8u l=8u

* SC CMFB, refresh caps: across out and cmc in phase 1, on vcm and cmref in phase 2
* They are four times the sense caps because the sink gates load cmc with about 4 pF, and smaller
* refresh caps left the output common mode settling over tens of cycles after power-up.
XCS1 csp_t csp_b cap_cmim w=16u l=16u
XCS2 csn_t csn_b cap_cmim w=16u l=16u
XS1N outp phi1 csp_t vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1P outp phi1b csp_t vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2N outn phi1 csn_t vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2P outn phi1b csn_t vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3N cmc phi1 csp_b vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3P cmc phi1b csp_b vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4N cmc phi1 csn_b vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4P cmc phi1b csn_b vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5N vcm phi2 csp_t vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS5P vcm phi2b csp_t vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6N vcm phi2 csn_t vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS6P vcm phi2b csn_t vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7N cmref phi2 csp_b vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS7P cmref phi2b csp_b vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8N cmref phi2 csn_b vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS8P cmref phi2b csn_b vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ota
