* 12 mm coupled package stripline
.subckt channel_12mm txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n ref

* conductor series impedance, 0.5 mm
* Rdc times sqrt(1 + jf/2MHz) as R||L pairs at half-decade corners, within 0.6% to 20 GHz
* rdc: scaled so the data pair loses 5.0 dB at 1 GHz between 100 ohm ports
.subckt conductor_skin a b rdc=0.198
R0 a n0 {rdc}
R1 n0 n1 {rdc*0.224}
L1 n0 n1 {rdc*1.127e-08}
R2 n1 n2 {rdc*0.775}
L2 n1 n2 {rdc*1.233e-08}
R3 n2 n3 {rdc*1.37}
L3 n2 n3 {rdc*6.895e-09}
R4 n3 n4 {rdc*2.61}
L4 n3 n4 {rdc*4.154e-09}
R5 n4 n5 {rdc*4.52}
L5 n4 n5 {rdc*2.275e-09}
R6 n5 n6 {rdc*8.34}
L6 n5 n6 {rdc*1.327e-09}
R7 n6 n7 {rdc*14.1}
L7 n6 n7 {rdc*7.096e-10}
R8 n7 n8 {rdc*28.6}
L8 n7 n8 {rdc*4.552e-10}
R9 n8 n9 {rdc*19.7}
L9 n8 n9 {rdc*9.915e-11}
R10 n9 b {rdc*251}
L10 n9 b {rdc*3.995e-10}
.ends conductor_skin

* lossy dielectric, c at 1 GHz
* three Debye poles at 0.1, 1 and 10 GHz give tan delta about 0.02 from 0.3 to 3 GHz
.subckt dielectric a b c=1f
C0 a b {0.955*c}
C1 a r1 {0.03*c}
R1 r1 b {1/(2*3.14159265*1e8*0.03*c)}
C2 a r2 {0.03*c}
R2 r2 b {1/(2*3.14159265*1e9*0.03*c)}
C3 a r3 {0.03*c}
R3 r3 b {1/(2*3.14159265*1e10*0.03*c)}
.ends dielectric

* one section of four lines in a row: d_p d_n c_p c_n
* 3.33 ps of flight, 0.5 mm
.subckt channel_section a1 a2 a3 a4 b1 b2 b3 b4 ref
Xr1 a1 m1 conductor_skin
Xr2 a2 m2 conductor_skin
Xr3 a3 m3 conductor_skin
Xr4 a4 m4 conductor_skin

* external inductance, the inverse of the capacitance matrix times (3.33 ps)^2
L1 m1 b1 185.2p
L2 m2 b2 185.2p
L3 m3 b3 185.2p
L4 m4 b4 185.2p
K12 L1 L2 0.100
K13 L1 L3 0.00202
K14 L1 L4 0.000202
K23 L2 L3 0.0202
K24 L2 L4 0.00202
K34 L3 L4 0.100

* ground capacitance, equal self capacitance of 60.6 fF on every line
Xg1 b1 ref dielectric c=54.6f
Xg2 b2 ref dielectric c=53.3f
Xg3 b3 ref dielectric c=53.3f
Xg4 b4 ref dielectric c=54.6f

* coupling within a pair (0.10, 100 ohm differential) and between pairs (0.02)
Xm12 b1 b2 dielectric c=6.06f
Xm34 b3 b4 dielectric c=6.06f
Xm23 b2 b3 dielectric c=1.21f
.ends channel_section

* 24 sections, transmit end first
Xs1 txd_p txd_n txc_p txc_n n1_1 n1_2 n1_3 n1_4 ref channel_section
Xs2 n1_1 n1_2 n1_3 n1_4 n2_1 n2_2 n2_3 n2_4 ref channel_section
Xs3 n2_1 n2_2 n2_3 n2_4 n3_1 n3_2 n3_3 n3_4 ref channel_section
Xs4 n3_1 n3_2 n3_3 n3_4 n4_1 n4_2 n4_3 n4_4 ref channel_section
Xs5 n4_1 n4_2 n4_3 n4_4 n5_1 n5_2 n5_3 n5_4 ref channel_section
Xs6 n5_1 n5_2 n5_3 n5_4 n6_1 n6_2 n6_3 n6_4 ref channel_section
Xs7 n6_1 n6_2 n6_3 n6_4 n7_1 n7_2 n7_3 n7_4 ref channel_section
Xs8 n7_1 n7_2 n7_3 n7_4 n8_1 n8_2 n8_3 n8_4 ref channel_section
Xs9 n8_1 n8_2 n8_3 n8_4 n9_1 n9_2 n9_3 n9_4 ref channel_section
Xs10 n9_1 n9_2 n9_3 n9_4 n10_1 n10_2 n10_3 n10_4 ref channel_section
Xs11 n10_1 n10_2 n10_3 n10_4 n11_1 n11_2 n11_3 n11_4 ref channel_section
Xs12 n11_1 n11_2 n11_3 n11_4 n12_1 n12_2 n12_3 n12_4 ref channel_section
Xs13 n12_1 n12_2 n12_3 n12_4 n13_1 n13_2 n13_3 n13_4 ref channel_section
Xs14 n13_1 n13_2 n13_3 n13_4 n14_1 n14_2 n14_3 n14_4 ref channel_section
Xs15 n14_1 n14_2 n14_3 n14_4 n15_1 n15_2 n15_3 n15_4 ref channel_section
Xs16 n15_1 n15_2 n15_3 n15_4 n16_1 n16_2 n16_3 n16_4 ref channel_section
Xs17 n16_1 n16_2 n16_3 n16_4 n17_1 n17_2 n17_3 n17_4 ref channel_section
Xs18 n17_1 n17_2 n17_3 n17_4 n18_1 n18_2 n18_3 n18_4 ref channel_section
Xs19 n18_1 n18_2 n18_3 n18_4 n19_1 n19_2 n19_3 n19_4 ref channel_section
Xs20 n19_1 n19_2 n19_3 n19_4 n20_1 n20_2 n20_3 n20_4 ref channel_section
Xs21 n20_1 n20_2 n20_3 n20_4 n21_1 n21_2 n21_3 n21_4 ref channel_section
Xs22 n21_1 n21_2 n21_3 n21_4 n22_1 n22_2 n22_3 n22_4 ref channel_section
Xs23 n22_1 n22_2 n22_3 n22_4 n23_1 n23_2 n23_3 n23_4 ref channel_section
Xs24 n23_1 n23_2 n23_3 n23_4 rxd_p rxd_n rxc_p rxc_n ref channel_section
.ends channel_12mm
