semicap-trim array steps: equivalent capacitance of every code of cal_array alone
* One copy of the array for each side and code, wired as the switches wire it while the mass
* steps: the selected groups' pins take the drive, the idle groups' pins of that side sit on
* its summing node, and the other side's pins sit on the other summing node. Each summing node
* returns to ground through an ammeter of its own.

Vdrive drive 0 dc 0 ac 1

* groups 0 to 2 follow bits 0 to 2 of the code, groups 3 to 5 are a thermometer of code / 8

* side p, codes 0 to 31
Vown_p0 own_p0 0 0
Vother_p0 other_p0 0 0
Xp0 own_p0 other_p0 own_p0 own_p0 own_p0 own_p0 own_p0 own_p0 other_p0 other_p0 other_p0 other_p0 other_p0 other_p0 0 cal_array
Vown_p1 own_p1 0 0
Vother_p1 other_p1 0 0
Xp1 own_p1 other_p1 drive own_p1 own_p1 own_p1 own_p1 own_p1 other_p1 other_p1 other_p1 other_p1 other_p1 other_p1 0 cal_array
Vown_p2 own_p2 0 0
Vother_p2 other_p2 0 0
Xp2 own_p2 other_p2 own_p2 drive own_p2 own_p2 own_p2 own_p2 other_p2 other_p2 other_p2 other_p2 other_p2 other_p2 0 cal_array
Vown_p3 own_p3 0 0
Vother_p3 other_p3 0 0
Xp3 own_p3 other_p3 drive drive own_p3 own_p3 own_p3 own_p3 other_p3 other_p3 other_p3 other_p3 other_p3 other_p3 0 cal_array
Vown_p4 own_p4 0 0
Vother_p4 other_p4 0 0
Xp4 own_p4 other_p4 own_p4 own_p4 drive own_p4 own_p4 own_p4 other_p4 other_p4 other_p4 other_p4 other_p4 other_p4 0 cal_array
Vown_p5 own_p5 0 0
Vother_p5 other_p5 0 0
Xp5 own_p5 other_p5 drive own_p5 drive own_p5 own_p5 own_p5 other_p5 other_p5 other_p5 other_p5 other_p5 other_p5 0 cal_array
Vown_p6 own_p6 0 0
Vother_p6 other_p6 0 0
Xp6 own_p6 other_p6 own_p6 drive drive own_p6 own_p6 own_p6 other_p6 other_p6 other_p6 other_p6 other_p6 other_p6 0 cal_array
Vown_p7 own_p7 0 0
Vother_p7 other_p7 0 0
Xp7 own_p7 other_p7 drive drive drive own_p7 own_p7 own_p7 other_p7 other_p7 other_p7 other_p7 other_p7 other_p7 0 cal_array
Vown_p8 own_p8 0 0
Vother_p8 other_p8 0 0
Xp8 own_p8 other_p8 own_p8 own_p8 own_p8 drive own_p8 own_p8 other_p8 other_p8 other_p8 other_p8 other_p8 other_p8 0 cal_array
Vown_p9 own_p9 0 0
Vother_p9 other_p9 0 0
Xp9 own_p9 other_p9 drive own_p9 own_p9 drive own_p9 own_p9 other_p9 other_p9 other_p9 other_p9 other_p9 other_p9 0 cal_array
Vown_p10 own_p10 0 0
Vother_p10 other_p10 0 0
Xp10 own_p10 other_p10 own_p10 drive own_p10 drive own_p10 own_p10 other_p10 other_p10 other_p10 other_p10 other_p10 other_p10 0 cal_array
Vown_p11 own_p11 0 0
Vother_p11 other_p11 0 0
Xp11 own_p11 other_p11 drive drive own_p11 drive own_p11 own_p11 other_p11 other_p11 other_p11 other_p11 other_p11 other_p11 0 cal_array
Vown_p12 own_p12 0 0
Vother_p12 other_p12 0 0
Xp12 own_p12 other_p12 own_p12 own_p12 drive drive own_p12 own_p12 other_p12 other_p12 other_p12 other_p12 other_p12 other_p12 0 cal_array
Vown_p13 own_p13 0 0
Vother_p13 other_p13 0 0
Xp13 own_p13 other_p13 drive own_p13 drive drive own_p13 own_p13 other_p13 other_p13 other_p13 other_p13 other_p13 other_p13 0 cal_array
Vown_p14 own_p14 0 0
Vother_p14 other_p14 0 0
Xp14 own_p14 other_p14 own_p14 drive drive drive own_p14 own_p14 other_p14 other_p14 other_p14 other_p14 other_p14 other_p14 0 cal_array
Vown_p15 own_p15 0 0
Vother_p15 other_p15 0 0
Xp15 own_p15 other_p15 drive drive drive drive own_p15 own_p15 other_p15 other_p15 other_p15 other_p15 other_p15 other_p15 0 cal_array
Vown_p16 own_p16 0 0
Vother_p16 other_p16 0 0
Xp16 own_p16 other_p16 own_p16 own_p16 own_p16 drive drive own_p16 other_p16 other_p16 other_p16 other_p16 other_p16 other_p16 0 cal_array
Vown_p17 own_p17 0 0
Vother_p17 other_p17 0 0
Xp17 own_p17 other_p17 drive own_p17 own_p17 drive drive own_p17 other_p17 other_p17 other_p17 other_p17 other_p17 other_p17 0 cal_array
Vown_p18 own_p18 0 0
Vother_p18 other_p18 0 0
Xp18 own_p18 other_p18 own_p18 drive own_p18 drive drive own_p18 other_p18 other_p18 other_p18 other_p18 other_p18 other_p18 0 cal_array
Vown_p19 own_p19 0 0
Vother_p19 other_p19 0 0
Xp19 own_p19 other_p19 drive drive own_p19 drive drive own_p19 other_p19 other_p19 other_p19 other_p19 other_p19 other_p19 0 cal_array
Vown_p20 own_p20 0 0
Vother_p20 other_p20 0 0
Xp20 own_p20 other_p20 own_p20 own_p20 drive drive drive own_p20 other_p20 other_p20 other_p20 other_p20 other_p20 other_p20 0 cal_array
Vown_p21 own_p21 0 0
Vother_p21 other_p21 0 0
Xp21 own_p21 other_p21 drive own_p21 drive drive drive own_p21 other_p21 other_p21 other_p21 other_p21 other_p21 other_p21 0 cal_array
Vown_p22 own_p22 0 0
Vother_p22 other_p22 0 0
Xp22 own_p22 other_p22 own_p22 drive drive drive drive own_p22 other_p22 other_p22 other_p22 other_p22 other_p22 other_p22 0 cal_array
Vown_p23 own_p23 0 0
Vother_p23 other_p23 0 0
Xp23 own_p23 other_p23 drive drive drive drive drive own_p23 other_p23 other_p23 other_p23 other_p23 other_p23 other_p23 0 cal_array
Vown_p24 own_p24 0 0
Vother_p24 other_p24 0 0
Xp24 own_p24 other_p24 own_p24 own_p24 own_p24 drive drive drive other_p24 other_p24 other_p24 other_p24 other_p24 other_p24 0 cal_array
Vown_p25 own_p25 0 0
Vother_p25 other_p25 0 0
Xp25 own_p25 other_p25 drive own_p25 own_p25 drive drive drive other_p25 other_p25 other_p25 other_p25 other_p25 other_p25 0 cal_array
Vown_p26 own_p26 0 0
Vother_p26 other_p26 0 0
Xp26 own_p26 other_p26 own_p26 drive own_p26 drive drive drive other_p26 other_p26 other_p26 other_p26 other_p26 other_p26 0 cal_array
Vown_p27 own_p27 0 0
Vother_p27 other_p27 0 0
Xp27 own_p27 other_p27 drive drive own_p27 drive drive drive other_p27 other_p27 other_p27 other_p27 other_p27 other_p27 0 cal_array
Vown_p28 own_p28 0 0
Vother_p28 other_p28 0 0
Xp28 own_p28 other_p28 own_p28 own_p28 drive drive drive drive other_p28 other_p28 other_p28 other_p28 other_p28 other_p28 0 cal_array
Vown_p29 own_p29 0 0
Vother_p29 other_p29 0 0
Xp29 own_p29 other_p29 drive own_p29 drive drive drive drive other_p29 other_p29 other_p29 other_p29 other_p29 other_p29 0 cal_array
Vown_p30 own_p30 0 0
Vother_p30 other_p30 0 0
Xp30 own_p30 other_p30 own_p30 drive drive drive drive drive other_p30 other_p30 other_p30 other_p30 other_p30 other_p30 0 cal_array
Vown_p31 own_p31 0 0
Vother_p31 other_p31 0 0
Xp31 own_p31 other_p31 drive drive drive drive drive drive other_p31 other_p31 other_p31 other_p31 other_p31 other_p31 0 cal_array

* side n, codes 0 to 31
Vown_n0 own_n0 0 0
Vother_n0 other_n0 0 0
Xn0 other_n0 own_n0 other_n0 other_n0 other_n0 other_n0 other_n0 other_n0 own_n0 own_n0 own_n0 own_n0 own_n0 own_n0 0 cal_array
Vown_n1 own_n1 0 0
Vother_n1 other_n1 0 0
Xn1 other_n1 own_n1 other_n1 other_n1 other_n1 other_n1 other_n1 other_n1 drive own_n1 own_n1 own_n1 own_n1 own_n1 0 cal_array
Vown_n2 own_n2 0 0
Vother_n2 other_n2 0 0
Xn2 other_n2 own_n2 other_n2 other_n2 other_n2 other_n2 other_n2 other_n2 own_n2 drive own_n2 own_n2 own_n2 own_n2 0 cal_array
Vown_n3 own_n3 0 0
Vother_n3 other_n3 0 0
Xn3 other_n3 own_n3 other_n3 other_n3 other_n3 other_n3 other_n3 other_n3 drive drive own_n3 own_n3 own_n3 own_n3 0 cal_array
Vown_n4 own_n4 0 0
Vother_n4 other_n4 0 0
Xn4 other_n4 own_n4 other_n4 other_n4 other_n4 other_n4 other_n4 other_n4 own_n4 own_n4 drive own_n4 own_n4 own_n4 0 cal_array
Vown_n5 own_n5 0 0
Vother_n5 other_n5 0 0
Xn5 other_n5 own_n5 other_n5 other_n5 other_n5 other_n5 other_n5 other_n5 drive own_n5 drive own_n5 own_n5 own_n5 0 cal_array
Vown_n6 own_n6 0 0
Vother_n6 other_n6 0 0
Xn6 other_n6 own_n6 other_n6 other_n6 other_n6 other_n6 other_n6 other_n6 own_n6 drive drive own_n6 own_n6 own_n6 0 cal_array
Vown_n7 own_n7 0 0
Vother_n7 other_n7 0 0
Xn7 other_n7 own_n7 other_n7 other_n7 other_n7 other_n7 other_n7 other_n7 drive drive drive own_n7 own_n7 own_n7 0 cal_array
Vown_n8 own_n8 0 0
Vother_n8 other_n8 0 0
Xn8 other_n8 own_n8 other_n8 other_n8 other_n8 other_n8 other_n8 other_n8 own_n8 own_n8 own_n8 drive own_n8 own_n8 0 cal_array
Vown_n9 own_n9 0 0
Vother_n9 other_n9 0 0
Xn9 other_n9 own_n9 other_n9 other_n9 other_n9 other_n9 other_n9 other_n9 drive own_n9 own_n9 drive own_n9 own_n9 0 cal_array
Vown_n10 own_n10 0 0
Vother_n10 other_n10 0 0
Xn10 other_n10 own_n10 other_n10 other_n10 other_n10 other_n10 other_n10 other_n10 own_n10 drive own_n10 drive own_n10 own_n10 0 cal_array
Vown_n11 own_n11 0 0
Vother_n11 other_n11 0 0
Xn11 other_n11 own_n11 other_n11 other_n11 other_n11 other_n11 other_n11 other_n11 drive drive own_n11 drive own_n11 own_n11 0 cal_array
Vown_n12 own_n12 0 0
Vother_n12 other_n12 0 0
Xn12 other_n12 own_n12 other_n12 other_n12 other_n12 other_n12 other_n12 other_n12 own_n12 own_n12 drive drive own_n12 own_n12 0 cal_array
Vown_n13 own_n13 0 0
Vother_n13 other_n13 0 0
Xn13 other_n13 own_n13 other_n13 other_n13 other_n13 other_n13 other_n13 other_n13 drive own_n13 drive drive own_n13 own_n13 0 cal_array
Vown_n14 own_n14 0 0
Vother_n14 other_n14 0 0
Xn14 other_n14 own_n14 other_n14 other_n14 other_n14 other_n14 other_n14 other_n14 own_n14 drive drive drive own_n14 own_n14 0 cal_array
Vown_n15 own_n15 0 0
Vother_n15 other_n15 0 0
Xn15 other_n15 own_n15 other_n15 other_n15 other_n15 other_n15 other_n15 other_n15 drive drive drive drive own_n15 own_n15 0 cal_array
Vown_n16 own_n16 0 0
Vother_n16 other_n16 0 0
Xn16 other_n16 own_n16 other_n16 other_n16 other_n16 other_n16 other_n16 other_n16 own_n16 own_n16 own_n16 drive drive own_n16 0 cal_array
Vown_n17 own_n17 0 0
Vother_n17 other_n17 0 0
Xn17 other_n17 own_n17 other_n17 other_n17 other_n17 other_n17 other_n17 other_n17 drive own_n17 own_n17 drive drive own_n17 0 cal_array
Vown_n18 own_n18 0 0
Vother_n18 other_n18 0 0
Xn18 other_n18 own_n18 other_n18 other_n18 other_n18 other_n18 other_n18 other_n18 own_n18 drive own_n18 drive drive own_n18 0 cal_array
Vown_n19 own_n19 0 0
Vother_n19 other_n19 0 0
Xn19 other_n19 own_n19 other_n19 other_n19 other_n19 other_n19 other_n19 other_n19 drive drive own_n19 drive drive own_n19 0 cal_array
Vown_n20 own_n20 0 0
Vother_n20 other_n20 0 0
Xn20 other_n20 own_n20 other_n20 other_n20 other_n20 other_n20 other_n20 other_n20 own_n20 own_n20 drive drive drive own_n20 0 cal_array
Vown_n21 own_n21 0 0
Vother_n21 other_n21 0 0
Xn21 other_n21 own_n21 other_n21 other_n21 other_n21 other_n21 other_n21 other_n21 drive own_n21 drive drive drive own_n21 0 cal_array
Vown_n22 own_n22 0 0
Vother_n22 other_n22 0 0
Xn22 other_n22 own_n22 other_n22 other_n22 other_n22 other_n22 other_n22 other_n22 own_n22 drive drive drive drive own_n22 0 cal_array
Vown_n23 own_n23 0 0
Vother_n23 other_n23 0 0
Xn23 other_n23 own_n23 other_n23 other_n23 other_n23 other_n23 other_n23 other_n23 drive drive drive drive drive own_n23 0 cal_array
Vown_n24 own_n24 0 0
Vother_n24 other_n24 0 0
Xn24 other_n24 own_n24 other_n24 other_n24 other_n24 other_n24 other_n24 other_n24 own_n24 own_n24 own_n24 drive drive drive 0 cal_array
Vown_n25 own_n25 0 0
Vother_n25 other_n25 0 0
Xn25 other_n25 own_n25 other_n25 other_n25 other_n25 other_n25 other_n25 other_n25 drive own_n25 own_n25 drive drive drive 0 cal_array
Vown_n26 own_n26 0 0
Vother_n26 other_n26 0 0
Xn26 other_n26 own_n26 other_n26 other_n26 other_n26 other_n26 other_n26 other_n26 own_n26 drive own_n26 drive drive drive 0 cal_array
Vown_n27 own_n27 0 0
Vother_n27 other_n27 0 0
Xn27 other_n27 own_n27 other_n27 other_n27 other_n27 other_n27 other_n27 other_n27 drive drive own_n27 drive drive drive 0 cal_array
Vown_n28 own_n28 0 0
Vother_n28 other_n28 0 0
Xn28 other_n28 own_n28 other_n28 other_n28 other_n28 other_n28 other_n28 other_n28 own_n28 own_n28 drive drive drive drive 0 cal_array
Vown_n29 own_n29 0 0
Vother_n29 other_n29 0 0
Xn29 other_n29 own_n29 other_n29 other_n29 other_n29 other_n29 other_n29 other_n29 drive own_n29 drive drive drive drive 0 cal_array
Vown_n30 own_n30 0 0
Vother_n30 other_n30 0 0
Xn30 other_n30 own_n30 other_n30 other_n30 other_n30 other_n30 other_n30 other_n30 own_n30 drive drive drive drive drive 0 cal_array
Vown_n31 own_n31 0 0
Vother_n31 other_n31 0 0
Xn31 other_n31 own_n31 other_n31 other_n31 other_n31 other_n31 other_n31 other_n31 drive drive drive drive drive drive 0 cal_array

.control
ac lin 1 1meg 1meg
let to_ff = 1e15 / (2 * pi * 1e6)

* charge into its own summing node less the charge into the other one, in fF
let ceq_p = vector(32)
let ceq_n = vector(32)
let ceq_p[0] = (imag(i(vown_p0)) - imag(i(vother_p0))) * to_ff
let ceq_p[1] = (imag(i(vown_p1)) - imag(i(vother_p1))) * to_ff
let ceq_p[2] = (imag(i(vown_p2)) - imag(i(vother_p2))) * to_ff
let ceq_p[3] = (imag(i(vown_p3)) - imag(i(vother_p3))) * to_ff
let ceq_p[4] = (imag(i(vown_p4)) - imag(i(vother_p4))) * to_ff
let ceq_p[5] = (imag(i(vown_p5)) - imag(i(vother_p5))) * to_ff
let ceq_p[6] = (imag(i(vown_p6)) - imag(i(vother_p6))) * to_ff
let ceq_p[7] = (imag(i(vown_p7)) - imag(i(vother_p7))) * to_ff
let ceq_p[8] = (imag(i(vown_p8)) - imag(i(vother_p8))) * to_ff
let ceq_p[9] = (imag(i(vown_p9)) - imag(i(vother_p9))) * to_ff
let ceq_p[10] = (imag(i(vown_p10)) - imag(i(vother_p10))) * to_ff
let ceq_p[11] = (imag(i(vown_p11)) - imag(i(vother_p11))) * to_ff
let ceq_p[12] = (imag(i(vown_p12)) - imag(i(vother_p12))) * to_ff
let ceq_p[13] = (imag(i(vown_p13)) - imag(i(vother_p13))) * to_ff
let ceq_p[14] = (imag(i(vown_p14)) - imag(i(vother_p14))) * to_ff
let ceq_p[15] = (imag(i(vown_p15)) - imag(i(vother_p15))) * to_ff
let ceq_p[16] = (imag(i(vown_p16)) - imag(i(vother_p16))) * to_ff
let ceq_p[17] = (imag(i(vown_p17)) - imag(i(vother_p17))) * to_ff
let ceq_p[18] = (imag(i(vown_p18)) - imag(i(vother_p18))) * to_ff
let ceq_p[19] = (imag(i(vown_p19)) - imag(i(vother_p19))) * to_ff
let ceq_p[20] = (imag(i(vown_p20)) - imag(i(vother_p20))) * to_ff
let ceq_p[21] = (imag(i(vown_p21)) - imag(i(vother_p21))) * to_ff
let ceq_p[22] = (imag(i(vown_p22)) - imag(i(vother_p22))) * to_ff
let ceq_p[23] = (imag(i(vown_p23)) - imag(i(vother_p23))) * to_ff
let ceq_p[24] = (imag(i(vown_p24)) - imag(i(vother_p24))) * to_ff
let ceq_p[25] = (imag(i(vown_p25)) - imag(i(vother_p25))) * to_ff
let ceq_p[26] = (imag(i(vown_p26)) - imag(i(vother_p26))) * to_ff
let ceq_p[27] = (imag(i(vown_p27)) - imag(i(vother_p27))) * to_ff
let ceq_p[28] = (imag(i(vown_p28)) - imag(i(vother_p28))) * to_ff
let ceq_p[29] = (imag(i(vown_p29)) - imag(i(vother_p29))) * to_ff
let ceq_p[30] = (imag(i(vown_p30)) - imag(i(vother_p30))) * to_ff
let ceq_p[31] = (imag(i(vown_p31)) - imag(i(vother_p31))) * to_ff
let ceq_n[0] = (imag(i(vown_n0)) - imag(i(vother_n0))) * to_ff
let ceq_n[1] = (imag(i(vown_n1)) - imag(i(vother_n1))) * to_ff
let ceq_n[2] = (imag(i(vown_n2)) - imag(i(vother_n2))) * to_ff
let ceq_n[3] = (imag(i(vown_n3)) - imag(i(vother_n3))) * to_ff
let ceq_n[4] = (imag(i(vown_n4)) - imag(i(vother_n4))) * to_ff
let ceq_n[5] = (imag(i(vown_n5)) - imag(i(vother_n5))) * to_ff
let ceq_n[6] = (imag(i(vown_n6)) - imag(i(vother_n6))) * to_ff
let ceq_n[7] = (imag(i(vown_n7)) - imag(i(vother_n7))) * to_ff
let ceq_n[8] = (imag(i(vown_n8)) - imag(i(vother_n8))) * to_ff
let ceq_n[9] = (imag(i(vown_n9)) - imag(i(vother_n9))) * to_ff
let ceq_n[10] = (imag(i(vown_n10)) - imag(i(vother_n10))) * to_ff
let ceq_n[11] = (imag(i(vown_n11)) - imag(i(vother_n11))) * to_ff
let ceq_n[12] = (imag(i(vown_n12)) - imag(i(vother_n12))) * to_ff
let ceq_n[13] = (imag(i(vown_n13)) - imag(i(vother_n13))) * to_ff
let ceq_n[14] = (imag(i(vown_n14)) - imag(i(vother_n14))) * to_ff
let ceq_n[15] = (imag(i(vown_n15)) - imag(i(vother_n15))) * to_ff
let ceq_n[16] = (imag(i(vown_n16)) - imag(i(vother_n16))) * to_ff
let ceq_n[17] = (imag(i(vown_n17)) - imag(i(vother_n17))) * to_ff
let ceq_n[18] = (imag(i(vown_n18)) - imag(i(vother_n18))) * to_ff
let ceq_n[19] = (imag(i(vown_n19)) - imag(i(vother_n19))) * to_ff
let ceq_n[20] = (imag(i(vown_n20)) - imag(i(vother_n20))) * to_ff
let ceq_n[21] = (imag(i(vown_n21)) - imag(i(vother_n21))) * to_ff
let ceq_n[22] = (imag(i(vown_n22)) - imag(i(vother_n22))) * to_ff
let ceq_n[23] = (imag(i(vown_n23)) - imag(i(vother_n23))) * to_ff
let ceq_n[24] = (imag(i(vown_n24)) - imag(i(vother_n24))) * to_ff
let ceq_n[25] = (imag(i(vown_n25)) - imag(i(vother_n25))) * to_ff
let ceq_n[26] = (imag(i(vown_n26)) - imag(i(vother_n26))) * to_ff
let ceq_n[27] = (imag(i(vown_n27)) - imag(i(vother_n27))) * to_ff
let ceq_n[28] = (imag(i(vown_n28)) - imag(i(vother_n28))) * to_ff
let ceq_n[29] = (imag(i(vown_n29)) - imag(i(vother_n29))) * to_ff
let ceq_n[30] = (imag(i(vown_n30)) - imag(i(vother_n30))) * to_ff
let ceq_n[31] = (imag(i(vown_n31)) - imag(i(vother_n31))) * to_ff

* steps between neighbouring codes, both sides
let steps_p = ceq_p[1,31] - ceq_p[0,30]
let steps_n = ceq_n[1,31] - ceq_n[0,30]
let low_p = vecmin(steps_p)
let low_n = vecmin(steps_n)
let high_p = vecmax(steps_p)
let high_n = vecmax(steps_n)
let step_min_ff = (low_p + low_n - abs(low_p - low_n)) / 2
let step_max_ff = (high_p + high_n + abs(high_p - high_n)) / 2
* the row judges the smallest and the largest step alike
echo "step_ff = $&step_min_ff"
echo "step_ff = $&step_max_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"

let total_p_ff = ceq_p[31]
let total_n_ff = ceq_n[31]
let total_mismatch_ff = abs(total_p_ff - total_n_ff)
echo "total_p_ff = $&total_p_ff"
echo "total_n_ff = $&total_n_ff"
echo "total_mismatch_ff = $&total_mismatch_ff"

* simulator time of the run, for the README
rusage time
.endc
.end
