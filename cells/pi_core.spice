* phase interpolator core
.subckt pi_core i_p i_n q_p q_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ sign_i sign_q ib out_p out_n vdd vss

* bias reference
* 4u/1u: 50 uA at about 0.51 V, twice the unit source so each unit side mirrors 25 uA
XMB ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sign buffers
* Each sign line drives 64 cascode gates, so both polarities are rebuilt here.
XMSIN sign_i_b sign_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSIP sign_i_b sign_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTIN sign_i_t sign_i_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTIP sign_i_t sign_i_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSQN sign_q_b sign_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSQP sign_q_b sign_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTQN sign_q_t sign_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTQP sign_q_t sign_q_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* unit array, w0 nearest the bias
XU0 i_p i_n q_p q_n w0 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU1 i_p i_n q_p q_n w1 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU2 i_p i_n q_p q_n w2 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU3 i_p i_n q_p q_n w3 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU4 i_p i_n q_p q_n w4 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU5 i_p i_n q_p q_n w5 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU6 i_p i_n q_p q_n w6 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU7 i_p i_n q_p q_n w7 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU8 i_p i_n q_p q_n w8 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU9 i_p i_n q_p q_n w9 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU10 i_p i_n q_p q_n w10 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU11 i_p i_n q_p q_n w11 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU12 i_p i_n q_p q_n w12 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU13 i_p i_n q_p q_n w13 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU14 i_p i_n q_p q_n w14 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit
XU15 i_p i_n q_p q_n w15 ib sign_i_t sign_i_b sign_q_t sign_q_b out_p out_n vdd vss pi_core_unit

* loads
* 4u x 12.7u (about 840 ohm): 16 x 22 uA per side puts the output common mode near 0.9 V
XRLP vdd out_p vss rppd w=4u l=12.7u b=0
XRLN vdd out_n vss rppd w=4u l=12.7u b=0

* array routes, about 100 um each
XWIP i_p vss cparasitic c=15f
XWIN i_n vss cparasitic c=15f
XWQP q_p vss cparasitic c=15f
XWQN q_n vss cparasitic c=15f
XWOP out_p vss cparasitic c=15f
XWON out_n vss cparasitic c=15f
.ends pi_core

.subckt pi_core_unit i_p i_n q_p q_n w vb si si_b sq sq_b out_p out_n vdd vss

* select complement
XMWN w_b w vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMWP w_b w vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* source gate switches
* Each pair's sources are switched at the gate, so no switch sits under the pair and the
* sources keep their headroom. The gates only charge, so minimum devices settle in a few ns.
XMGIN vb w gi vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMGIP vb w_b gi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMGIO gi w_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMGQN vb w_b gq vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMGQP vb w gq vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMGQO gq w vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* I pair
* 2u/0.13u with 10 kohm between the sources: within 4 % of linear at 250 mV differential,
* and small gates, because the input pins see 300 ohm and 16 pairs each
XMIP xia i_p sia vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIN xib i_n sib vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRI sia sib vss rppd w=0.5u l=20u b=0
* 2u/1u: 22 uA each, 0.1 V saturation voltage under sources near 0.3 V
XMSIA sia gi vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSIB sib gi vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* I sign cascodes
* The sign is chosen at the drains, so the inputs carry no switch and the pair sees a fixed
* low-impedance drain that keeps the load off its gates.
XMIAN out_n si xia vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIAP out_p si_b xia vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIBP out_p si xib vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIBN out_n si_b xib vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Q pair
XMQP xqa q_p sqa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQN xqb q_n sqb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRQ sqa sqb vss rppd w=0.5u l=20u b=0
XMSQA sqa gq vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSQB sqb gq vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Q sign cascodes
XMQAN out_n sq xqa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQAP out_p sq_b xqa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQBP out_p sq xqb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQBN out_n sq_b xqb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends pi_core_unit
