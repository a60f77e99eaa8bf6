* TX clock receiver
.subckt tx_clock_input ckref_p ckref_n ck1g ck1g_b vdd vss

* bias both inputs at the trip point of a replica inverter
XMRN vm vm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of stage 1, same trip point
XMRP vm vm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of stage 1, same trip point
XRP vm inp vss rppd w=0.5u l=40u b=0 $ 80 squares, 20 kohm: 2 ns with the coupling cap
XRN vm inn vss rppd w=0.5u l=40u b=0 $ 80 squares, 20 kohm: 2 ns with the coupling cap

* couple the bench clock in
XCP inp ckref_p cap_cmim w=8u l=8u $ 97 fF, large against the stage 1 gate
XCN inn ckref_n cap_cmim w=8u l=8u $ 97 fF, large against the stage 1 gate

* amplify each side around the trip point
XM1PN x1p inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u/2u: nearly rail to rail from 0.3 Vpp
XM1PP x1p inp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1u/2u: trip point near 0.6 V
XM1NN x1n inn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the p side
XM1NP x1n inn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the p side

XM2PN x2p x1p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same ratio as stage 1, so the same threshold
XM2PP x2p x1p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same ratio as stage 1, so the same threshold
XM2NN x2n x1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the p side
XM2NP x2n x1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the p side

* pull the two sides into step, which sets the duty
XMXPN x2n x2p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of stage 2: aligns edges, never latches
XMXPP x2n x2p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of stage 2
XMXNN x2p x2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of stage 2
XMXNP x2p x2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of stage 2

XM3PN x3p x2p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fanout of 3 into the drivers
XM3PP x3p x2p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ fanout of 3 into the drivers
XM3NN x3n x2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the p side
XM3NP x3n x2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the p side

XMYPN x3n x3p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of stage 3: second alignment, halves the duty error
XMYPP x3n x3p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of stage 3
XMYNN x3p x3n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half of stage 3
XMYNP x3p x3n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half of stage 3

* drive the divider, two tx_mux2 clock inputs and 60 um of wire
XM4PN ck1g x3p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ 3u/6u: 40 ps edges into about 40 fF
XM4PP ck1g x3p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ 3u/6u: 40 ps edges into about 40 fF
XM4NN ck1g_b x3n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ matches ck1g
XM4NP ck1g_b x3n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u $ matches ck1g
.ends tx_clock_input
