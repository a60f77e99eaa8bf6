* current-sense receiver front end
.subckt rx_front_end in_p in_n en ib out_p out_n vdd vss

* enable inverter
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives two switch gates only
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bias input and gating
XMib ib ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ 50 uA at half the old current density, so every sink on nbias keeps 50 mV out of triode at ss_hot
XMpass ib en nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries no DC current
XMnoff nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpoff pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS mirror
XMpfeed pbias nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ one 50 uA unit
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u $ a quarter of the old current density, for the sources' headroom at 1.14 V

* common-gate replica
XMprep vgate pbias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u $ 50 uA, 0.19 V across it at ss_hot
XMrep vgate vgate srep vss sg13_lv_nmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u $ the pair's current density at 0.56 mA
XRrep srep vss vss rppd w=0.5u l=9.3u b=0 $ 5 kohm: the pair's sources at 0.3 V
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
XMsp src_p nbias vss vss sg13_lv_nmos w=144u l=0.5u ng=36 ad=24.48p as=25.84p pd=156.2u ps=164.9u $ 18 units, 0.85 mA at tt: 0.29 line, 0.56 for the common-gate device
XMsn src_n nbias vss vss sg13_lv_nmos w=144u l=0.5u ng=36 ad=24.48p as=25.84p pd=156.2u ps=164.9u

* common-gate pair
XMcp out_p vgate src_p vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u $ wide, so the raised sources leave the replica's source room under vgate
XMcn out_n vgate src_n vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* cross-coupled pair
* Each side has its own tail and the sources are joined through 0.95 kohm, so the pair
* stays linear at the full line swing.
XMxp out_p out_n xs_p vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.38p as=4.76p pd=14.68u ps=29.36u $ 0.2 mA each, wide so that the tails keep their headroom at ss_hot
XMxn out_n out_p xs_n vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.38p as=4.76p pd=14.68u ps=29.36u
XRx xs_p xs_n vss rppd w=1u l=3.6u b=0 $ 0.95 kohm degeneration, makes up the gain that the smaller shift resistor takes
XMxtp xs_p nbias vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u $ 4 units, 0.2 mA a side
XMxtn xs_n nbias vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=5.44p as=6.8p pd=34.72u ps=43.4u

* pair current from the PMOS mirror
XMbp out_p pbias vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u $ 4 units: the loads carry no more current than without the pair
XMbn out_n pbias vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 ad=21.76p as=23.12p pd=138.9u ps=147.6u

* active-inductor loads
XMlp out_p gp vdd vdd sg13_lv_pmos w=36u l=0.26u ng=9 ad=6.8p as=6.8p pd=43.4u ps=43.4u $ 0.6 mA, gm 3 mS. The 0.26 um length halves the length spread, the larger part of the loads' offset.
XMln out_n gn vdd vdd sg13_lv_pmos w=36u l=0.26u ng=9 ad=6.8p as=6.8p pd=43.4u ps=43.4u
XRgp out_p shift_p vss rppd w=1.5u l=28.3u b=0 $ 5 kohm, wide for matching. Carries the level shift, and the sink's current error across it is most of the drift.
XRgn out_n shift_n vss rppd w=1.5u l=28.3u b=0
XCbp out_p shift_p cap_cmim w=15.3u l=15.3u $ 350 fF bypasses the shift resistor at the peaking frequency
XCbn out_n shift_n cap_cmim w=15.3u l=15.3u
XRip shift_p gp vss rppd w=1.5u l=8.4u b=0 $ 1.5 kohm sets the inductance with the load's gate. It keeps the sink and trim drains off the gate.
XRin shift_n gn vss rppd w=1.5u l=8.4u b=0

* level shift
* The shift current flows through the shift resistors, so each gate sits about 0.45 V below its output.
XMlsp shift_p nbias vss vss sg13_lv_nmos w=72u l=4u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u $ 0.14 mA at tt, of which the trim returns about 45 uA. Its current error across the shift resistor was most of the output offset, hence the area.
XMlsn shift_n nbias vss vss sg13_lv_nmos w=72u l=4u ng=12 ad=12.24p as=14.28p pd=76.08u ps=88.76u

* common-mode reference
* The diode adds a threshold to the divider, so vref stays within 0.85 to 0.94 V over the corners.
XRref1 vdd vref vss rppd w=0.5u l=19.3u b=0 $ 10.2 kohm
XRref2 vref vrefd vss rppd w=0.5u l=36.3u b=0 $ 19 kohm, 29 uA
XMrefd vrefd vrefd vrefs vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ weak inversion, so vref falls about 0.2 mV/K as the slicers' threshold does
XMref vrefs en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* common-mode sense
XRcmp out_p cm vss rppd w=0.5u l=38.2u b=0 $ 20 kohm, 40 times the load
XRcmn out_n cm vss rppd w=0.5u l=38.2u b=0

* common-mode amplifier
XMota ota cm otail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long and narrow: the low tail node keeps the pair saturated at ss_cold
XMotb otb vref otail vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMopa ota otb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ wide: otb sits near the trim gates' bias, so the loop settles with little offset
XMopb otb otb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u
XMot otail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 25 uA
XMooff ota en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCota vdd ota cap_cmim w=18u l=18u $ 0.5 pF dominant pole, settles in about 30 ns

* level-shift trim
XMinjp shift_p ota vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u $ about 45 uA at tt and 21 to 78 over the corners, long for matching
XMinjn shift_n ota vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ad=10.88p as=13.6p pd=66.72u ps=83.4u
.ends rx_front_end
