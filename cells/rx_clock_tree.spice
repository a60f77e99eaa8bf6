* RX clock gate, data slicers' offset delays and buffers

* static latch, transparent while c is high, q follows d
.subckt rx_clock_tree_latch d c cb q vdd vss
* 0.42u pass gate, n and p alike so that clk_pi and clk_pi_b see equal loads
XTN d c m vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XTP d cb m vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XIN mb m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XIP mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
XON q mb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XOP q mb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
* 0.3u keeper path, weak against the pass gate
XKN q cb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKP q c m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rx_clock_tree_latch

* same latch with a clear, q falls while clr is high
.subckt rx_clock_tree_latch_clear d c cb clr q vdd vss
XTN d c m vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XTP d cb m vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XIN mb m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XIP mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
XON q mb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XOP q mb vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
XKN q cb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKP q c m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* 1u clear, overrides the 0.3u keeper
XCN m clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends rx_clock_tree_latch_clear

* gate one clock phase, a = ck while gate is high
.subckt rx_clock_tree_phase ck gate a vdd vss
* 1.2u nand, series pair twice the width of the inverter it replaces
XNN1 nb ck x vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u
XNN2 x gate vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.204p as=0.408p pd=1.54u ps=3.08u
XNP1 nb ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNP2 nb gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* 1.5u/3u: a sharp edge into the input buffers of a data line and an error line
XAN a nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u
XAP a nb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
.ends rx_clock_tree_phase

* delay line, out = not in, later by one step a code of b[6:0]
* Each loaded node carries one bit and loaded stages come in pairs. Buffers between pairs, two of
* them between bits from bit 4 down, restore the edge, so that the bits' delays add. Bits 4 to 6
* are 1, 2 and 4 identical pairs of 8 units, which keeps their weights in ratio at every corner.
* Nodes at rest low (odd stages) switch their MIMs to vss through NMOS, nodes at rest high to vdd
* through PMOS on bb[6:0] = not b[6:0]. An off MIM's plate then rests at its node's rail, and the
* first edge after the gate opens swings it away from the off switch's conduction. NMOS on a node
* at rest high conducted on its first fall and shrank the first pulse by up to 350 ps at ss_hot.
.subckt rx_clock_tree_line in out b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 vdd vss
* 0.55u/1.1u loaded stages and 1.14u x 1.14u unit MIMs (about 2.1 fF): 5.6 ps a unit at ff_cold
* and 14.2 ps at ss_hot, where a pair of 8-unit stages still settles within the half period
* 0.15u NMOS and 0.6u PMOS switches a unit, wide enough that their on-resistance does not bend
* the weights at ss_hot
* 0.42u/1.05u buffers, the P/N ratio that centres the duty cycle
* input buffer, so that bit 0 sees the edge of a buffer like every pair
XB0N s0 in vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB0P s0 in vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 0, 1 unit
XL1N s1 s0 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL1P s1 s0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC1 s1 m1 cap_cmim w=1.14u l=1.14u m=1
XS1 m1 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XB2N s2 s1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB2P s2 s1 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 6, 8 units a stage, pair 1
XL3N s3 s2 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL3P s3 s2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC3 s3 m3 cap_cmim w=1.14u l=1.14u m=8
XS3 m3 b6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL4N s4 s3 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL4P s4 s3 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC4 s4 m4 cap_cmim w=1.14u l=1.14u m=8
XS4 m4 bb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XB5N s5 s4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB5P s5 s4 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 6, 8 units a stage, pair 2
XL6N s6 s5 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL6P s6 s5 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC6 s6 m6 cap_cmim w=1.14u l=1.14u m=8
XS6 m6 bb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XL7N s7 s6 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL7P s7 s6 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC7 s7 m7 cap_cmim w=1.14u l=1.14u m=8
XS7 m7 b6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XB8N s8 s7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB8P s8 s7 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 6, 8 units a stage, pair 3
XL9N s9 s8 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL9P s9 s8 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC9 s9 m9 cap_cmim w=1.14u l=1.14u m=8
XS9 m9 b6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL10N s10 s9 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL10P s10 s9 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC10 s10 m10 cap_cmim w=1.14u l=1.14u m=8
XS10 m10 bb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XB11N s11 s10 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB11P s11 s10 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 6, 8 units a stage, pair 4
XL12N s12 s11 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL12P s12 s11 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC12 s12 m12 cap_cmim w=1.14u l=1.14u m=8
XS12 m12 bb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XL13N s13 s12 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL13P s13 s12 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC13 s13 m13 cap_cmim w=1.14u l=1.14u m=8
XS13 m13 b6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XB14N s14 s13 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB14P s14 s13 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 5, 8 units a stage, pair 1
XL15N s15 s14 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL15P s15 s14 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC15 s15 m15 cap_cmim w=1.14u l=1.14u m=8
XS15 m15 b5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL16N s16 s15 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL16P s16 s15 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC16 s16 m16 cap_cmim w=1.14u l=1.14u m=8
XS16 m16 bb5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XB17N s17 s16 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB17P s17 s16 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 5, 8 units a stage, pair 2
XL18N s18 s17 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL18P s18 s17 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC18 s18 m18 cap_cmim w=1.14u l=1.14u m=8
XS18 m18 bb5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XL19N s19 s18 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL19P s19 s18 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC19 s19 m19 cap_cmim w=1.14u l=1.14u m=8
XS19 m19 b5 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XB20N s20 s19 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB20P s20 s19 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 4, 8 units a stage
XL21N s21 s20 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL21P s21 s20 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC21 s21 m21 cap_cmim w=1.14u l=1.14u m=8
XS21 m21 b4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XL22N s22 s21 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL22P s22 s21 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC22 s22 m22 cap_cmim w=1.14u l=1.14u m=8
XS22 m22 bb4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u
XB23N s23 s22 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB23P s23 s22 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
XB24N s24 s23 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB24P s24 s23 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 3, 4 units a stage
XL25N s25 s24 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL25P s25 s24 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC25 s25 m25 cap_cmim w=1.14u l=1.14u m=4
XS25 m25 b3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XL26N s26 s25 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL26P s26 s25 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC26 s26 m26 cap_cmim w=1.14u l=1.14u m=4
XS26 m26 bb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XB27N s27 s26 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB27P s27 s26 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
XB28N s28 s27 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB28P s28 s27 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 2, 2 units a stage
XL29N s29 s28 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL29P s29 s28 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC29 s29 m29 cap_cmim w=1.14u l=1.14u m=2
XS29 m29 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL30N s30 s29 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL30P s30 s29 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC30 s30 m30 cap_cmim w=1.14u l=1.14u m=2
XS30 m30 bb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XB31N s31 s30 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB31P s31 s30 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
XB32N s32 s31 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB32P s32 s31 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* bit 1, 1 unit a stage
XL33N s33 s32 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL33P s33 s32 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC33 s33 m33 cap_cmim w=1.14u l=1.14u m=1
XS33 m33 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XL34N s34 s33 vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
XL34P s34 s33 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XC34 s34 m34 cap_cmim w=1.14u l=1.14u m=1
XS34 m34 bb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB35N s35 s34 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XB35P s35 s34 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u

* 2.4u/4.8u output buffer into the 6u/12u slicer driver and a divider driver or its dummy:
* 38 ps edges at ck_de at tt, where 1.5u/3u gave 44 ps
XON out s35 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 ad=0.408p as=0.816p pd=3.08u ps=6.16u
XOP out s35 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ad=0.816p as=1.632p pd=5.48u ps=10.96u

.ends rx_clock_tree_line

* code bit inverter for the PMOS switches
.subckt rx_clock_tree_invert in out vdd vss
* 0.6u/1.2u: settles within 0.5 ns into up to 35 fF of PMOS gates and wire, because a half-off PMOS
* switch adds delay at the next edge
XN out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends rx_clock_tree_invert

* final driver, out = not in
.subckt rx_clock_tree_drive in out vdd vss
* 6u/12u: about 35 ps edges into a 60 fF slicer clock, a deserialiser and 60 um of wire
XDN out in vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.02p as=1.53p pd=7.36u ps=11.04u
XDP out in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8 ad=2.04p as=2.55p pd=14.72u ps=18.4u
.ends rx_clock_tree_drive

* smaller driver for ck_div, scaled to its lighter load for equal delay
.subckt rx_clock_tree_drive_div in out vdd vss
* 1.5u/3u: matches the ck_de delay within 1 ps into the divider clock input and 60 um of wire
XDN out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XDP out in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
.ends rx_clock_tree_drive_div

.subckt rx_clock_tree clk_pi clk_pi_b en offd0 offd1 offd2 offd3 offd4 offd5 offd6
+ offo0 offo1 offo2 offo3 offo4 offo5 offo6 ck_de ck_do ck_ee ck_eo ck_div vdd vss

* clear the synchroniser while en is low
XCN en_b en vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XCP en_b en vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u

* sample en on falling clk_pi and again one period later, in two flops of two latches each
* en is asynchronous to clk_pi, so the first flop can go metastable. The second flop gives it
* a whole period to settle, so gate_e moves only early in a low phase of clk_pi and the gate
* never cuts a pulse. The fall of en clears the first three latches at once and closes the
* gate at the next low phase.
Xs1 en clk_pi clk_pi_b en_b sync1 vdd vss rx_clock_tree_latch_clear
Xs2 sync1 clk_pi_b clk_pi en_b sync2 vdd vss rx_clock_tree_latch_clear
Xs3 sync2 clk_pi clk_pi_b en_b sync3 vdd vss rx_clock_tree_latch_clear

* latch sync3 while clk_pi is low, so the clk_pi gate opens only between pulses
Xle sync3 clk_pi_b clk_pi gate_e vdd vss rx_clock_tree_latch

* pass gate_e on while clk_pi is high, so the clk_pi_b gate opens between its pulses
Xlo gate_e clk_pi clk_pi_b clear_o gate_o vdd vss rx_clock_tree_latch_clear

* clear gate_o when clk_pi has stayed low for several ns with the gate closed
* A parked clk_pi holds clk_pi_b high and never opens the odd latch, so without
* this a gate_o left high at power-up or at park would hold ck_do and ck_eo high.
* 0.15u/4u charger into a 10 fF PMOS gate: about 8 ns to the inverter threshold at tt,
* over ten times the 500 ps low phase of a running clock
XSP stall clk_pi vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XSN stall clk_pi vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSC vdd stall vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XS1N stall_b stall vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XS1P stall_b stall vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* clear_o = stall and not gate_e, as a nor of stall_b and gate_e
XS2N1 clear_o stall_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XS2N2 clear_o gate_e vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XS2P1 cx stall_b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.143p pd=2.36u ps=1.18u
XS2P2 clear_o gate_e cx vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.143p as=0.286p pd=1.18u ps=2.36u

* gate both phases
Xpe clk_pi gate_e ae vdd vss rx_clock_tree_phase
Xpo clk_pi_b gate_o ao vdd vss rx_clock_tree_phase

* The data slicers' clocks pass the delay lines at offd[6:0] and offo[6:0], the error slicers' and
* the divider's the same lines hard-wired at code 64, so ck_de - ck_ee and ck_do - ck_eo are zero
* at code 64 at every corner. The lines follow the gate, so at rest no edge reaches them and a code
* change makes no runt. While the clock runs, an edge in flight sees the old loads before its stage
* and the new ones after it, provided the seven bits change together (the logic changes a code at
* most once a word, from one register).
Xlde ae lde offd0 offd1 offd2 offd3 offd4 offd5 offd6
+ offd_b0 offd_b1 offd_b2 offd_b3 offd_b4 offd_b5 offd_b6 vdd vss rx_clock_tree_line
Xldo ao ldo offo0 offo1 offo2 offo3 offo4 offo5 offo6
+ offo_b0 offo_b1 offo_b2 offo_b3 offo_b4 offo_b5 offo_b6 vdd vss rx_clock_tree_line
Xlee ae lee vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vss vdd vss rx_clock_tree_line
Xleo ao leo vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vss vdd vss rx_clock_tree_line

* invert the code bits for the PMOS switches
Xioffd0 offd0 offd_b0 vdd vss rx_clock_tree_invert
Xioffd1 offd1 offd_b1 vdd vss rx_clock_tree_invert
Xioffd2 offd2 offd_b2 vdd vss rx_clock_tree_invert
Xioffd3 offd3 offd_b3 vdd vss rx_clock_tree_invert
Xioffd4 offd4 offd_b4 vdd vss rx_clock_tree_invert
Xioffd5 offd5 offd_b5 vdd vss rx_clock_tree_invert
Xioffd6 offd6 offd_b6 vdd vss rx_clock_tree_invert
Xioffo0 offo0 offo_b0 vdd vss rx_clock_tree_invert
Xioffo1 offo1 offo_b1 vdd vss rx_clock_tree_invert
Xioffo2 offo2 offo_b2 vdd vss rx_clock_tree_invert
Xioffo3 offo3 offo_b3 vdd vss rx_clock_tree_invert
Xioffo4 offo4 offo_b4 vdd vss rx_clock_tree_invert
Xioffo5 offo5 offo_b5 vdd vss rx_clock_tree_invert
Xioffo6 offo6 offo_b6 vdd vss rx_clock_tree_invert

* each code bit and its inverse run along their line, about 60 um each
xw_offd0 offd0 vss cparasitic c=9f
xw_offd_b0 offd_b0 vss cparasitic c=9f
xw_offd1 offd1 vss cparasitic c=9f
xw_offd_b1 offd_b1 vss cparasitic c=9f
xw_offd2 offd2 vss cparasitic c=9f
xw_offd_b2 offd_b2 vss cparasitic c=9f
xw_offd3 offd3 vss cparasitic c=9f
xw_offd_b3 offd_b3 vss cparasitic c=9f
xw_offd4 offd4 vss cparasitic c=9f
xw_offd_b4 offd_b4 vss cparasitic c=9f
xw_offd5 offd5 vss cparasitic c=9f
xw_offd_b5 offd_b5 vss cparasitic c=9f
xw_offd6 offd6 vss cparasitic c=9f
xw_offd_b6 offd_b6 vss cparasitic c=9f
xw_offo0 offo0 vss cparasitic c=9f
xw_offo_b0 offo_b0 vss cparasitic c=9f
xw_offo1 offo1 vss cparasitic c=9f
xw_offo_b1 offo_b1 vss cparasitic c=9f
xw_offo2 offo2 vss cparasitic c=9f
xw_offo_b2 offo_b2 vss cparasitic c=9f
xw_offo3 offo3 vss cparasitic c=9f
xw_offo_b3 offo_b3 vss cparasitic c=9f
xw_offo4 offo4 vss cparasitic c=9f
xw_offo_b4 offo_b4 vss cparasitic c=9f
xw_offo5 offo5 vss cparasitic c=9f
xw_offo_b5 offo_b5 vss cparasitic c=9f
xw_offo6 offo6 vss cparasitic c=9f
xw_offo_b6 offo_b6 vss cparasitic c=9f

* drive the slicers and the divider
Xde lde ck_de vdd vss rx_clock_tree_drive
Xee lee ck_ee vdd vss rx_clock_tree_drive
Xdv lee ck_div vdd vss rx_clock_tree_drive_div
Xdo ldo ck_do vdd vss rx_clock_tree_drive
Xeo leo ck_eo vdd vss rx_clock_tree_drive

* load every line output like lee, each dummy output like ck_div
* An unloaded dummy switches with its input and doubles its Miller capacitance, which made lde
* 3 ps slower than lee at code 64 at tt.
Xdmde lde dummy_de vdd vss rx_clock_tree_drive_div
Xdmdo ldo dummy_do vdd vss rx_clock_tree_drive_div
Xdmeo leo dummy_eo vdd vss rx_clock_tree_drive_div
xw_dummy_de dummy_de vss cparasitic c=12f
xw_dummy_do dummy_do vss cparasitic c=12f
xw_dummy_eo dummy_eo vss cparasitic c=12f
.ends rx_clock_tree
