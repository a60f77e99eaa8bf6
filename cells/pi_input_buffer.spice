* interpolator input buffers
.subckt pi_input_buffer i_p i_n q_p q_n ib oi_p oi_n oq_p oq_n vdd vss

* bias reference
XMB ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 50 uA at about 0.56 V on the pin

* gate re-bias at pair Vgs plus 0.25 V of tail headroom
XMN1 pbias ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ x0.5: 25 uA
XMP1 pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ 25 uA at about 0.55 V
XMP2 rebias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ copy of XMP1
XRS rebias pairvgs vss rppd w=0.5u l=19u b=0 $ 10 kohm: 0.25 V at 25 uA
XMR pairvgs pairvgs vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u $ one pair finger at pair density
XCR rebias vss cap_cmim w=10u l=10u $ 150 fF: quiet node for the gate resistors

* common-mode reference at 0.76 vdd
XRT vdd cmref vss rppd w=0.5u l=38u b=0 $ 20 kohm, 15 uA in the divider
XRB cmref vss vss rppd w=0.5u l=120.9u b=0 $ 63 kohm

* replica half circuit at 1/8 scale
* The tail current follows the load resistors and vdd, so the output common
* mode holds 0.76 vdd over the rppd spread. Every device matches its main
* device finger for finger, because a single narrow tail runs 15 % low.
XRREP vdd replica vss rppd w=1u l=41.7u b=0 $ 8x RL, end resistance included
XMRP replica rebias repsrc vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u $ one pair finger
XMREP repsrc tailgate vss vss sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u $ one tail finger

* common-mode amplifier
XMOT otatail ib vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ x0.4: 20 uA
XMO1 otamir replica otatail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long for gain and offset
XMO2 tailgate cmref otatail vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO3 otamir otamir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 10 uA
XMO4 tailgate otamir vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCTG tailgate vss cap_cmim w=18u l=18u $ 490 fF: dominant pole of the loop

* input coupling, 3.3 ns so the path settles inside 50 ns
XCIP i_p gate_ip cap_cmim w=11.55u l=11.55u $ 200 fF: 10x the pair gate
XCIN i_n gate_in cap_cmim w=11.55u l=11.55u
XCQP q_p gate_qp cap_cmim w=11.55u l=11.55u
XCQN q_n gate_qn cap_cmim w=11.55u l=11.55u
XRIP gate_ip rebias vss rppd w=0.5u l=28.4u b=0 $ 15 kohm
XRIN gate_in rebias vss rppd w=0.5u l=28.4u b=0
XRQP gate_qp rebias vss rppd w=0.5u l=28.4u b=0
XRQN gate_qn rebias vss rppd w=0.5u l=28.4u b=0

* I buffer
XMTI tail_i tailgate vss vss sg13_lv_nmos w=20u l=0.5u ng=16 ad=3.4p as=3.83p pd=25.4u ps=28.6u $ 0.44 mA, 1.25u fingers as the replica
XMI1 oi_n gate_ip tail_i vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.7p as=2.12p pd=12.7u ps=15.9u $ gain 2.3 with 1.36 kohm
XMI2 oi_p gate_in tail_i vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.7p as=2.12p pd=12.7u ps=15.9u
XRLIP vdd oi_p vss rppd w=1u l=5u b=0 $ 1.36 kohm: pole near 1.7 GHz into 53 fF
XRLIN vdd oi_n vss rppd w=1u l=5u b=0

* Q buffer
XMTQ tail_q tailgate vss vss sg13_lv_nmos w=20u l=0.5u ng=16 ad=3.4p as=3.83p pd=25.4u ps=28.6u $ as XMTI
XMQ1 oq_n gate_qp tail_q vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.7p as=2.12p pd=12.7u ps=15.9u $ as XMI1
XMQ2 oq_p gate_qn tail_q vss sg13_lv_nmos w=10u l=0.13u ng=8 ad=1.7p as=2.12p pd=12.7u ps=15.9u
XRLQP vdd oq_p vss rppd w=1u l=5u b=0 $ as XRLIP
XRLQN vdd oq_n vss rppd w=1u l=5u b=0
.ends
