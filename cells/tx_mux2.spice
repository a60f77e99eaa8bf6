* Half-rate 2:1 mux on ck1g
.subckt tx_mux2 in_a in_b ck ck_b out out_b vdd vss

* inverter
.subckt tx_mux2_inv a y vdd vss wn=0.5u wp=1u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

* clocked inverter, drives y while en is high
.subckt tx_mux2_clkinv a y en en_b vdd vss wn=0.8u wp=1.6u
XMN1 y en sn vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMN2 sn a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
XMP1 y en_b sp vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
XMP2 sp a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends

* local clocks
* Each phase is made from the opposite input so both see one inverter.
XCK ck_b ckl vdd vss tx_mux2_inv wn=1u wp=2u $ 1u: 15 fF of clocked gates in 30 ps
XCKB ck ckl_b vdd vss tx_mux2_inv wn=1u wp=2u $ 1u: matches XCK

* in_a complement
XAN in_a a_n vdd vss tx_mux2_inv wn=0.6u wp=1.2u $ 0.6u: one clocked gate

* retiming latch on in_b, open while ck is low
XLB1 in_b b_n ckl_b ckl vdd vss tx_mux2_clkinv wn=0.8u wp=1.6u $ 0.8u: settles in the low half
XLB2 b_n b_p vdd vss tx_mux2_inv wn=0.6u wp=1.2u $ 0.6u: two clocked gates
XLB3 b_p b_n ckl ckl_b vdd vss tx_mux2_clkinv wn=0.3u wp=0.3u $ 0.3u: holder only

* select in_a while ck is low and the latched in_b while ck is high
XMA in_a m_p ckl_b ckl vdd vss tx_mux2_clkinv wn=1.2u wp=2.4u $ 1.2u: 20 ps into the output stage
XMB b_p m_p ckl ckl_b vdd vss tx_mux2_clkinv wn=1.2u wp=2.4u $ 1.2u: matches XMA
XNA a_n m_n ckl_b ckl vdd vss tx_mux2_clkinv wn=1.2u wp=2.4u $ 1.2u: matches XMA
XNB b_n m_n ckl ckl_b vdd vss tx_mux2_clkinv wn=1.2u wp=2.4u $ 1.2u: matches XMA

* hold the two rails complementary across the clock edge
XKP m_p m_n vdd vss tx_mux2_inv wn=0.3u wp=0.3u $ 0.3u: weak, aligns the rails only
XKN m_n m_p vdd vss tx_mux2_inv wn=0.3u wp=0.3u $ 0.3u: weak, aligns the rails only

* outputs
XOP m_p out vdd vss tx_mux2_inv wn=1.5u wp=3u $ 1.5u: 12 fF of pre-driver gates and wire
XON m_n out_b vdd vss tx_mux2_inv wn=1.5u wp=3u $ 1.5u: matches XOP
.ends
