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
XMrep vgate vgate srep vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ the pair's current density at 0.54 mA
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
* Each sink carries the line's common-mode current, its full differential current
* in a long run of ones and the pair's own current, so neither device starves.
XMsp src_p nbias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 ad=15.0p as=16.3p pd=95.4u ps=104.1u $ 22 units, 0.96 mA at tt: 0.37 line, 0.2 differential, 0.39 for the common-gate device
XMsn src_n nbias vss vss sg13_lv_nmos w=88u l=0.5u ng=22 ad=15.0p as=16.3p pd=95.4u ps=104.1u

* common-gate pair
XMcp out_p vgate src_p vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u $ 0.4 to 0.8 mA over a long run, 1/gm small against 1 kohm
XMcn out_n vgate src_n vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u

* cross-coupled pair
* Each side has its own tail and the sources are joined through 2 kohm, so the pair
* stays linear at the full line swing and gives about -0.5 mS a side.
XMxp out_p out_n xs_p vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u $ 0.2 mA each
XMxn out_n out_p xs_n vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
XRx xs_p xs_n vss rppd w=1u l=7.6u b=0 $ 2 kohm degeneration
XMxtp xs_p nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u $ 4 units, 0.2 mA a side
XMxtn xs_n nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26u

* pair current from the PMOS mirror
XMbp out_p pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.7u ps=43.4u $ 4 units: the loads carry no more current than without the pair
XMbn out_n pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.7u ps=43.4u

* active-inductor loads
XMlp out_p gp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.4u ps=17.4u $ 0.6 mA, gm 2.7 mS
XMln out_n gn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XRgp out_p gp vss rppd w=0.5u l=26u b=0 $ 13.7 kohm: carries the level shift and sets the inductance
XRgn out_n gn vss rppd w=0.5u l=26u b=0
XCgp gp vdd cap_cmim w=3u l=3u $ 14 fF beside the gate's own, sets the zero with the resistor
XCgn gn vdd cap_cmim w=3u l=3u
XCbp out_p gp cap_cmim w=3.65u l=3.65u $ 20 fF across the resistor holds the peaking to about 2 dB at 1 GHz at tt, without ringing
XCbn out_n gn cap_cmim w=3.65u l=3.65u

* level shift
* The shift current flows through the gate resistors, so each gate sits about 0.6 V below its output.
XMlsp gp nbias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u $ 75 uA, of which the trim returns about 30
XMlsn gn nbias vss vss sg13_lv_nmos w=6u l=0.5u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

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
XMinjp gp ota vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u $ about 30 uA at balance, range to spare both ways
XMinjn gn ota vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u
.ends rx_front_end
