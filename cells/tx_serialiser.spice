* 4:1 serialiser tree
.subckt tx_serialiser d0 d1 d2 d3 ck250 ck250_b ck500 ck500_b out vdd vss

* inverter
.subckt tx_serialiser_inv a y vdd vss wn=0.5u wp=1u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

* clocked inverter, drives y while en is high
.subckt tx_serialiser_clkinv a y en en_b vdd vss wn=0.6u wp=1.2u
XMN1 y en sn vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 sn a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 y en_b sp vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 sp a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

* static latch, q follows d while en is high
.subckt tx_serialiser_latch d q en en_b vdd vss
XI d q_n en en_b vdd vss tx_serialiser_clkinv wn=0.6u wp=1.2u $ 0.6u: settles well inside a 1 ns half period
XO q_n q vdd vss tx_serialiser_inv wn=0.5u wp=1u $ 0.5u: one or two small gates
XF q q_n en_b en vdd vss tx_serialiser_clkinv wn=0.3u wp=0.3u $ 0.3u: holder only
.ends

* local clocks
* Each phase is made from the opposite input so both see one inverter.
X4 ck250_b c4 vdd vss tx_serialiser_inv wn=1u wp=2u $ 1u: 25 fF of clocked gates
X4B ck250 c4_b vdd vss tx_serialiser_inv wn=1u wp=2u $ 1u: matches X4
X2 ck500_b c2 vdd vss tx_serialiser_inv wn=0.6u wp=1.2u $ 0.6u: one latch and one mux
X2B ck500 c2_b vdd vss tx_serialiser_inv wn=0.6u wp=1.2u $ 0.6u: matches X2

* retime d[3:0] on falling ck250
XM0 d0 m0 c4 c4_b vdd vss tx_serialiser_latch
XS0 m0 q0 c4_b c4 vdd vss tx_serialiser_latch
XM1 d1 m1 c4 c4_b vdd vss tx_serialiser_latch
XS1 m1 q1 c4_b c4 vdd vss tx_serialiser_latch
XM2 d2 m2 c4 c4_b vdd vss tx_serialiser_latch
XS2 m2 q2 c4_b c4 vdd vss tx_serialiser_latch
XM3 d3 m3 c4 c4_b vdd vss tx_serialiser_latch
XS3 m3 q3 c4_b c4 vdd vss tx_serialiser_latch

* hold d2 and d3 through the next low half of ck250
XH2 q2 h2 c4 c4_b vdd vss tx_serialiser_latch
XH3 q3 h3 c4 c4_b vdd vss tx_serialiser_latch

* first 2:1 at ck250: d0 then d2, and d1 then d3, 2 ns each
XA0 q0 a_n c4 c4_b vdd vss tx_serialiser_clkinv wn=0.6u wp=1.2u $ 0.6u: one inverter load
XA2 h2 a_n c4_b c4 vdd vss tx_serialiser_clkinv wn=0.6u wp=1.2u $ 0.6u: matches XA0
XA a_n a vdd vss tx_serialiser_inv wn=0.5u wp=1u $ 0.5u: also adds hold margin at the ck500 edge
XB1 q1 b_n c4 c4_b vdd vss tx_serialiser_clkinv wn=0.6u wp=1.2u $ 0.6u: matches XA0
XB3 h3 b_n c4_b c4 vdd vss tx_serialiser_clkinv wn=0.6u wp=1.2u $ 0.6u: matches XA0
XB b_n b vdd vss tx_serialiser_inv wn=0.5u wp=1u $ 0.5u: matches XA

* delay the odd stream by half a ck500 period
XLB b bl c2_b c2 vdd vss tx_serialiser_latch

* second 2:1 at ck500, even stream while ck500 is low
XOA a o_n c2_b c2 vdd vss tx_serialiser_clkinv wn=0.8u wp=1.6u $ 0.8u: 20 ps into the output stage
XOB bl o_n c2 c2_b vdd vss tx_serialiser_clkinv wn=0.8u wp=1.6u $ 0.8u: matches XOA
XO o_n out vdd vss tx_serialiser_inv wn=1u wp=2u $ 1u: mux input and 20 um of wire
.ends
