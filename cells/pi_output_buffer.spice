* interpolator output buffer
.subckt pi_output_buffer in_p in_n park ib clk_pi clk_pi_b vdd vss

* bias reference
* 4u/1u: 50 uA at about 0.51 V
XMB ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* CML gain stage
* 16u/1u tail: four times the reference, about 200 uA
XMT tail ib vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.72p as=4.08p pd=1.36u ps=10.04u
* 4u/0.13u pair: gain near 3 into the coupling caps
XM1 o_n in_p tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM2 o_p in_n tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 0.5u x 8u (about 4.2 kohm): output common mode near 0.8 V, the pair still saturated
XR1 vdd o_n vss rppd w=0.5u l=8u b=0
XR2 vdd o_p vss rppd w=0.5u l=8u b=0

* AC coupling
* 8u x 8u (about 96 fF) against about 15 fF at the inverter input
XC1 o_p a_p cap_cmim w=8u l=8u
XC2 o_n a_n cap_cmim w=8u l=8u

* self-biased input inverters
* The feedback resistor holds each input at its own switching point, so the AC coupling
* settles in a few ns and the duty follows the input crossings.
* 2u/4u: the delay changes with the core's amplitude (0.71 to 1 over a quadrant), and
* stronger first inverters cut that spread from 24 ps to 13 ps.
XMAN b_n a_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP b_n a_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRFA a_p b_n vss rppd w=0.5u l=40u b=0
XMBN b_p a_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP b_p a_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRFB a_n b_p vss rppd w=0.5u l=40u b=0

* second inverters
XMCN c_p b_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCP c_p b_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDN c_n b_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP c_n b_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* hysteresis latch
* With no clock both inputs rest at the switching point, and this weak cross-coupled pair
* keeps the last state. Minimum devices, a tenth of the second inverters, because the
* keeper's threshold adds delay that grows as the input amplitude falls.
XMKPN c_p c_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKPP c_p c_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKNN c_n c_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMKNP c_n c_p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* park complement
XMRN park_b park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clk_pi path, NAND then inverter
XMGN1 g_p c_p g_x vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGN2 g_x park_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGP1 g_p c_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMGP2 g_p park_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 2u/4u: 40 ps edges into 18 fF
XMON clk_pi g_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOP clk_pi g_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* clk_pi_b path, inverter then NAND
XMHN h_n c_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMHP h_n c_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u series NMOS to match the clk_pi inverter
XMBN1 clk_pi_b h_n h_x vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBN2 h_x park_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBP1 clk_pi_b h_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBP2 clk_pi_b park_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends pi_output_buffer
