* clock polyphase filter with CML driver
.subckt rx_polyphase in_p in_n ib i_p i_n q_p q_n vdd vss

* bias reference
XMB ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 50 uA at about 0.56 V on the pin
XMT tail ib vss vss sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.08p as=6.12p pd=25.4u ps=38u $ x12: 0.6 mA driver tail

* gate re-bias at pair Vgs plus 0.25 V of tail headroom
XMN1 pbias ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ x0.5: 25 uA
XMP1 pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ 25 uA at about 0.55 V
XMP2 rebias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u $ copy of XMP1
XRS rebias pairvgs vss rppd w=0.5u l=19u b=0 $ 10 kohm: 0.25 V at 25 uA
XMR pairvgs pairvgs vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u $ pair density, 1/12 of XM1
XCR rebias vss cap_cmim w=10u l=10u $ 150 fF: quiet node for the gate resistors

* input coupling, 3.3 ns so it settles well inside 50 ns
XCCP in_p gate_p cap_cmim w=11.55u l=11.55u $ 200 fF: 10x the pair gate
XCCN in_n gate_n cap_cmim w=11.55u l=11.55u
XRBP gate_p rebias vss rppd w=0.5u l=28.4u b=0 $ 15 kohm
XRBN gate_n rebias vss rppd w=0.5u l=28.4u b=0

* CML driver
XM1 drive_n gate_p tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u $ 0.3 mA at about 0.2 V overdrive
XM2 drive_p gate_n tail vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u
XRLP vdd drive_p vss rppd w=1u l=4.4u b=0 $ 1.2 kohm: output common mode 0.84 V, twice the filter's input impedance
XRLN vdd drive_n vss rppd w=1u l=4.4u b=0

* stage 1, pole at 1.25 GHz
XR10 drive_p ph0 vss rppd w=1u l=4.65u b=0 $ 1.27 kohm with 100 fF
XR11 drive_p ph1 vss rppd w=1u l=4.65u b=0
XR12 drive_n ph2 vss rppd w=1u l=4.65u b=0
XR13 drive_n ph3 vss rppd w=1u l=4.65u b=0
XC10 drive_n ph0 cap_cmim w=8.16u l=8.16u $ 100 fF
XC11 drive_p ph1 cap_cmim w=8.16u l=8.16u
XC12 drive_p ph2 cap_cmim w=8.16u l=8.16u
XC13 drive_n ph3 cap_cmim w=8.16u l=8.16u

* stage 2, pole at 0.8 GHz, at twice the impedance of stage 1
XR20 ph0 i_p vss rppd w=0.5u l=7.5u b=0 $ 4.0 kohm with 50 fF
XR21 ph1 q_n vss rppd w=0.5u l=7.5u b=0
XR22 ph2 i_n vss rppd w=0.5u l=7.5u b=0
XR23 ph3 q_p vss rppd w=0.5u l=7.5u b=0
XC20 ph3 i_p cap_cmim w=5.77u l=5.77u $ 50 fF, 2.5x the buffer input
XC21 ph0 q_n cap_cmim w=5.77u l=5.77u
XC22 ph1 i_n cap_cmim w=5.77u l=5.77u
XC23 ph2 q_p cap_cmim w=5.77u l=5.77u
.ends
