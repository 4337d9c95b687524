Two single-ended loops with known phase margins, through the booster arithmetic of the loop bench
.param gm1=1m r1=100k c1=10p cb=6p g2=1m rm=10k cmn=0.1p cmp=0.4p

* Each side stands for one booster: the driver drives gb, the Tian probe sits between gb and the
* cascode gate gb_probe, and the inverting return closes the loop. Side p has the lower second pole.
.subckt ota
G1n 0 gbn fbn 0 {gm1}
R1n gbn 0 {r1}
C1n gbn 0 {c1}
Vprobe_n gbn_probe gbn dc 0 ac 0
Iprobe_n 0 gbn_probe dc 0 ac 0
Cbn gbn_probe 0 {cb}
G2n 0 mn gbn_probe 0 {g2}
Rmn mn 0 {rm}
Cmn mn 0 {cmn}
E1n fbn 0 0 mn 1

G1p 0 gbp fbp 0 {gm1}
R1p gbp 0 {r1}
C1p gbp 0 {c1}
Vprobe_p gbp_probe gbp dc 0 ac 0
Iprobe_p 0 gbp_probe dc 0 ac 0
Cbp gbp_probe 0 {cb}
G2p 0 mp gbp_probe 0 {g2}
Rmp mp 0 {rm}
Cmp mp 0 {cmp}
E1p fbp 0 0 mp 1
.ends ota
Xota ota

.control
set failures = 0
set side = n
.include ../../benches/booster_tian.inc
set margin_n = $&margin
set side = p
.include ../../benches/booster_tian.inc
set margin_p = $&margin
if $failures > 0
  quit 1
end
echo "margin_n_deg = $margin_n"
echo "margin_p_deg = $margin_p"
.endc
.end
