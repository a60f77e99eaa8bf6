* Error-slicer level DAC
.subckt level_dac l0 l1 l2 l3 l4 l5 ib lv_p lv_n ref vdd vss

* bias diode
* 25 units of 0.5u/3u, 2 uA each: the pin sits at 0.44 to 0.55 V over the corners
XMdiode ib ib vss vss sg13_lv_nmos w=12.5u l=3u ng=25 ad=2.21p as=2.21p pd=21.84u ps=21.84u

* complements
* minimum inverters: the level changes at most once a word
XMi0p l0_b l0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi0n l0_b l0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi1p l1_b l1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi1n l1_b l1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi2p l2_b l2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi2n l2_b l2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi3p l3_b l3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi3n l3_b l3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi4p l4_b l4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi4n l4_b l4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi5p l5_b l5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi5n l5_b l5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ladder top
* 4u x 3.5u, about 250 ohm: drops the 0.29 mA of the ladder so that the outputs sit near 0.9 V at tt
XRtop vdd top vss rppd w=4u l=3.5u b=0

* load resistors
* 1u x 6.8u, about 1.8 kohm: 126 units of 2 uA give 460 mV at tt and 425 mV at ff_cold, where rppd is lowest
XRp top lv_p vss rppd w=1u l=6.8u b=0
XRn top lv_n vss rppd w=1u l=6.8u b=0

* reference string
* four load resistors under 16 units drop what the lv pair drops under 63, with a quarter of the current
XRr1 top ref_1 vss rppd w=1u l=6.8u b=0
XRr2 ref_1 ref_2 vss rppd w=1u l=6.8u b=0
XRr3 ref_2 ref_3 vss rppd w=1u l=6.8u b=0
XRr4 ref_3 ref vss rppd w=1u l=6.8u b=0

* fixed sinks
* 63 units on lv_n cancel the 63 that the cleared bits steer to lv_p, so code 0 reads zero
XMfix fix ib vss vss sg13_lv_nmos w=31.5u l=3u ng=63 ad=5.44p as=5.44p pd=53.76u ps=53.76u
XMref ref_sink ib vss vss sg13_lv_nmos w=8u l=3u ng=16 ad=1.36p as=1.53p pd=13.44u ps=15.12u

* switches of the fixed sinks
* Always on and sized with the steering switches, so that every sink sees the same drain voltage.
* Without them the fixed sink sat 0.5 V higher and code 0 read 35 mV.
XMsfix lv_n vdd fix vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
XMsref ref vdd ref_sink vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* binary sinks
* 3u long: matching and output resistance for a monotonic 6-bit step
XMu0 s0 ib vss vss sg13_lv_nmos w=0.5u l=3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMu1 s1 ib vss vss sg13_lv_nmos w=1u l=3u ng=2 ad=0.17p as=0.34p pd=1.68u ps=3.36u
XMu2 s2 ib vss vss sg13_lv_nmos w=2u l=3u ng=4 ad=0.34p as=0.51p pd=3.36u ps=5.04u
XMu3 s3 ib vss vss sg13_lv_nmos w=4u l=3u ng=8 ad=0.68p as=0.85p pd=6.72u ps=8.4u
XMu4 s4 ib vss vss sg13_lv_nmos w=8u l=3u ng=16 ad=1.36p as=1.53p pd=13.44u ps=15.12u
XMu5 s5 ib vss vss sg13_lv_nmos w=16u l=3u ng=32 ad=2.72p as=2.89p pd=26.88u ps=28.56u

* steering, a set bit moves its current from lv_p to lv_n
* widths follow the current, 0.125u a unit, so that all the sinks keep one drain voltage
XMs0n lv_n l0 s0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMs0p lv_p l0_b s0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMs1n lv_n l1 s1 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMs1p lv_p l1_b s1 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XMs2n lv_n l2 s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs2p lv_p l2_b s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMs3n lv_n l3 s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs3p lv_p l3_b s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMs4n lv_n l4 s4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs4p lv_p l4_b s4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMs5n lv_n l5 s5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMs5p lv_p l5_b s5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* kickback reservoirs
* 150 fF: the threshold pairs kick these nodes at every decision, and the other clock phase decides 500 ps later
XClp lv_p vss cap_cmim w=10u l=10u
XCln lv_n vss cap_cmim w=10u l=10u
XCref ref vss cap_cmim w=10u l=10u
.ends level_dac
