* SST line driver
.subckt tx_sst d d_b park mid out_p out_n vdd vss

* segment: gated pre-driver, switch pair and series resistor
* The gate forms up = (d and en) or force, so every segment has the same data path.
.subckt tx_sst_segment d en force pad vdd vss
* gate nd = not up
XMA1 nd d na vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.2u: stack of two into 9 fF
XMA2 na en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.2u: matches XMA1
XMA3 nd force vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.6u: static control
XMA4 pa d vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2.4u: in series with XMA6
XMA5 pa en vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2.4u: matches XMA4
XMA6 nd force pa vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 2.4u: in series with XMA4
* buffer up
XMB1 up nd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2u: fan-out 4 into the last stage
XMB2 up nd vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u $ 5u: 2.5x for equal edges
* drive switch gates, each off fast and on slow so the pair never conducts together
XMC1 gp up vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: slow turn-on of XMP, 60 ps
XMC2 gp up vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.4u ps=26.1u $ 16u: fast turn-off of XMP, 25 ps into 150 fF
XMC3 gn up vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.7u ps=12.7u $ 6u: fast turn-off of XMN into 50 fF
XMC4 gn up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 4u: slow turn-on of XMN
* switches
XMN sw gn vss vss sg13_lv_nmos w=40u l=0.13u ng=10 ad=6.8p as=8.16p pd=43.4u ps=52.1u $ 40u: 16 ohm, a small share of the 100 ohm segment for a tight corner spread
XMP sw gp vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 ad=21.8p as=23.1p pd=139u ps=148u $ 128u: 16 ohm, matches XMN so mid sits at VDD/2
* series resistor
XR sw pad vss rppd w=8u l=2.3u b=0 $ 83 ohm, 8u wide for 6 mA in mid
.ends

* static controls
* Segment A has en = not park and force = mid and not park.
* Segment B has en = not (park or mid) and force = 0.
XMK1 park_b park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: static
XMK2 park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: static
XMK3 mid_b mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: static
XMK4 mid_b mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: static
* force_a = nor(park, mid_b)
XMK5 force_a park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: static
XMK6 force_a mid_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: static
XMK7 fa park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: static
XMK8 force_a mid_b fa vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: static
* en_b = nor(park, mid)
XMK9 en_b park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: static
XMK10 en_b mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 0.5u: static
XMK11 eb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: static
XMK12 en_b mid eb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1u: static

* segments of out_p
XSPA d park_b force_a out_p vdd vss tx_sst_segment
XSPB d en_b vss out_p vdd vss tx_sst_segment

* segments of out_n
XSNA d_b park_b force_a out_n vdd vss tx_sst_segment
XSNB d_b en_b vss out_n vdd vss tx_sst_segment
.ends
