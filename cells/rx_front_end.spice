* current-sense receiver front end
.subckt rx_front_end in_p in_n en ib out_p out_n vdd vss

* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives two switch gates only
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias input and gating
XMib ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 50 uA at 0.47 V, low overdrive so the sinks stay saturated at 0.2 V
XMpass ib en nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries no DC current
XMnoff nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS mirror
XMpfeed pbias nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ one 50 uA unit
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u

* common-gate replica
XMprep vgate pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u $ 50 uA
XMrep vgate vgate srep vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u $ 1/8 of the pair, same current density
XRrep srep vss vss rppd w=0.5u l=7.4u b=0 $ 4 kohm: 0.2 V at 50 uA sets the pair's sources
XCgate vgate vss cap_cmim w=5u l=5u $ 40 fF holds the gates through line common-mode steps

* termination
XRtp in_p ct vss rppd w=10u l=1.85u b=0 $ 55 ohm with contacts, 10u for current and matching
XRtn in_n ct vss rppd w=10u l=1.85u b=0
XCct ct vss cap_cmim w=36u l=36u $ 2 pF center tap

* sense resistors
XRsp in_p src_p vss rppd w=2u l=7.4u b=0 $ 1 kohm, 0.36 mA of line current at 0.6 V
XRsn in_n src_n vss rppd w=2u l=7.4u b=0

* source sinks
XMsp src_p nbias vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=10.9p as=12.2p pd=69.4u ps=78.1u $ 16 units, 0.71 mA at 0.23 V: line current plus 0.35 mA for the pair
XMsn src_n nbias vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=10.9p as=12.2p pd=69.4u ps=78.1u

* common-gate pair
XMcp out_p vgate src_p vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u $ 3 mS, 1/gm small against 1 kohm
XMcn out_n vgate src_n vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u

* cross-coupled pair
XMxp out_p out_n tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u $ -0.6 mS per side against 2.2 mS of load, +3 dB low-frequency gain
XMxn out_n out_p tail vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
XMtail tail nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=21.4u ps=32u $ 5 units, 0.24 mA

* active-inductor loads
XMlp out_p gp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.4u ps=17.4u $ 0.55 mA at 0.83 V source-gate, gm 2.2 mS
XMln out_n gn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XRgp out_p gp vss rppd w=0.5u l=14u b=0 $ 7.4 kohm: with the gate capacitance, 4.7 dB of peaking at 1 GHz
XRgn out_n gn vss rppd w=0.5u l=14u b=0

* level shift
* The shift current flows through the gate resistors, so each gate sits about 0.54 V below its output.
XMlsp gp nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u $ 125 uA, of which the trim returns 25 to 75 uA
XMlsn gn nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u

* common-mode reference
* The diode adds a threshold to the divider, so vref stays within 0.89 to 0.94 V over the corners.
XRref1 vdd vref vss rppd w=0.5u l=22.8u b=0 $ 12 kohm
XRref2 vref vrefd vss rppd w=0.5u l=32.8u b=0 $ 17.2 kohm, 25 uA
XMrefd vrefd vrefd vrefs vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMref vrefs en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* common-mode sense
XRcmp out_p cm vss rppd w=0.5u l=38.2u b=0 $ 20 kohm, 40 times the load
XRcmn out_n cm vss rppd w=0.5u l=38.2u b=0

* common-mode amplifier
XMota ota cm otail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ low overdrive keeps the pair out of triode at ss_cold
XMotb otb vref otail vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMopa ota otb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMopb otb otb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMot otail nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 25 uA
XMooff ota en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCota vdd ota cap_cmim w=18u l=18u $ 0.5 pF dominant pole, settles in about 30 ns

* level-shift trim
XMinjp gp ota vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u $ 50 uA at balance, 4 times the amplifier's branch
XMinjn gn ota vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
.ends rx_front_end
