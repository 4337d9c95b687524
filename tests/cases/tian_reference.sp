Two-pole differential loop with a known phase margin, through the Tian arithmetic of the loop bench
.param gm1=1m r1=100k c1=10p cb=6p g2=1m rm=10k cm=0.1p

* first stage drives the break point a, its own output impedance on the driver side
G1p 0 ap fbp fbn {gm1}
G1n 0 an fbn fbp {gm1}
R1p ap 0 {r1}
R1n an 0 {r1}
C1p ap 0 {c1}
C1n an 0 {c1}

* injection between the driver pin a and the rest of the net b
Vinj_p bp ap dc 0 ac 0.5
Vinj_n bn an dc 0 ac 0.5 180
Iinj_p 0 bp dc 0 ac 0
Iinj_n 0 bn dc 0 ac 0 180

* load side: capacitance at b, second stage, inverting return
Cbp bp 0 {cb}
Cbn bn 0 {cb}
G2p 0 mp bp bn {g2}
G2n 0 mn bn bp {g2}
Rmp mp 0 {rm}
Rmn mn 0 {rm}
Cmp mp 0 {cm}
Cmn mn 0 {cm}
E1p fbp 0 mn mp 0.125
E1n fbn 0 mp mn 0.125

.control
ac dec 50 1k 10g
let tv_run = -(v(ap) - v(an))/(v(bp) - v(bn))
alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 0.5
alter @iinj_n[acmag] = 0.5
ac dec 50 1k 10g
let tv = ac1.tv_run
let x = i(vinj_p) - i(vinj_n)
.include ../../benches/tian.inc
if margin < 0
  echo "no loop-gain crossing"
  quit 1
end
echo "phase_margin_deg = $&margin"
echo "crossing_hz = $&crossing"
.endc
.end
