* RX clock gate, data slicers' offset delay and buffers
.subckt rx_clock_tree clk_pi clk_pi_b en off0 off1 off2 off3 off4 off5 ck_de ck_do ck_ee ck_eo ck_div vdd vss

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
* 1.5u/3u: a sharp edge into the first stages of the data line and the fixed line
XAN a nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u
XAP a nb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
.ends rx_clock_tree_phase

* delay line, out follows in, delayed by about 8 ps (ff_cold) to 20 ps (ss_hot) per code of b[5:0]
* Ten cap-loaded inverters. Code c switches c unit MIMs (1.14u x 1.14u, about 2.1 fF) to vss by
* their bottom plates, spread over the stages so that no stage carries more than 7 units: at
* ss_hot a stage then swings rail to rail within the 500 ps half period, which a shorter chain
* with more units a stage did not (its pulses shrank from stage to stage and vanished). Each
* bit is split evenly between the even (rising) and the odd (falling) stages, so both clock
* edges move alike and the duty cycle holds.
.subckt rx_clock_tree_line in out b0 b1 b2 b3 b4 b5 vdd vss
* 0.42u/0.95u stages: 8 ps a unit at ff_cold, so 63 units span 500 ps there; rise and fall match
* within 8 ps at every corner
* pre-stage with a fixed 3-unit MIM, so that the first switched stage sees the edge rate of the
* others and its units are worth theirs
XPN p in vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPP p in vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XPC p vss cap_cmim w=1.14u l=1.14u m=3
* stage 0: bit 5 4, bit 2 1, bit 0 1 units
X0N n0 p vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X0P n0 p vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC0_5 n0 s0_5 cap_cmim w=1.14u l=1.14u m=4
XS0_5 s0_5 b5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC0_2 n0 s0_2 cap_cmim w=1.14u l=1.14u m=1
XS0_2 s0_2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XC0_0 n0 s0_0 cap_cmim w=1.14u l=1.14u m=1
XS0_0 s0_0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* stage 1: bit 5 3, bit 4 4 units
X1N n1 n0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X1P n1 n0 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC1_5 n1 s1_5 cap_cmim w=1.14u l=1.14u m=3
XS1_5 s1_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC1_4 n1 s1_4 cap_cmim w=1.17u l=1.14u m=4
XS1_4 s1_4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* stage 2: bit 5 3, bit 3 2, bit 2 1 units
X2N n2 n1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X2P n2 n1 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC2_5 n2 s2_5 cap_cmim w=1.14u l=1.14u m=3
XS2_5 s2_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC2_3 n2 s2_3 cap_cmim w=1.16u l=1.14u m=2
XS2_3 s2_3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC2_2 n2 s2_2 cap_cmim w=1.14u l=1.14u m=1
XS2_2 s2_2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* stage 3: bit 5 3, bit 3 2, bit 2 1 units
X3N n3 n2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X3P n3 n2 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC3_5 n3 s3_5 cap_cmim w=1.14u l=1.14u m=3
XS3_5 s3_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC3_3 n3 s3_3 cap_cmim w=1.16u l=1.14u m=2
XS3_3 s3_3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC3_2 n3 s3_2 cap_cmim w=1.14u l=1.14u m=1
XS3_2 s3_2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* stage 4: bit 5 3, bit 4 4 units
X4N n4 n3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X4P n4 n3 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC4_5 n4 s4_5 cap_cmim w=1.14u l=1.14u m=3
XS4_5 s4_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC4_4 n4 s4_4 cap_cmim w=1.17u l=1.14u m=4
XS4_4 s4_4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* stage 5: bit 5 3, bit 4 4 units
X5N n5 n4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X5P n5 n4 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC5_5 n5 s5_5 cap_cmim w=1.14u l=1.14u m=3
XS5_5 s5_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC5_4 n5 s5_4 cap_cmim w=1.17u l=1.14u m=4
XS5_4 s5_4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* stage 6: bit 5 3, bit 3 2, bit 1 1 units
X6N n6 n5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X6P n6 n5 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC6_5 n6 s6_5 cap_cmim w=1.14u l=1.14u m=3
XS6_5 s6_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC6_3 n6 s6_3 cap_cmim w=1.16u l=1.14u m=2
XS6_3 s6_3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC6_1 n6 s6_1 cap_cmim w=1.14u l=1.14u m=1
XS6_1 s6_1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* stage 7: bit 5 3, bit 3 2, bit 1 1 units
X7N n7 n6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X7P n7 n6 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC7_5 n7 s7_5 cap_cmim w=1.14u l=1.14u m=3
XS7_5 s7_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC7_3 n7 s7_3 cap_cmim w=1.16u l=1.14u m=2
XS7_3 s7_3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC7_1 n7 s7_1 cap_cmim w=1.14u l=1.14u m=1
XS7_1 s7_1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* stage 8: bit 5 3, bit 4 4 units
X8N n8 n7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X8P n8 n7 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC8_5 n8 s8_5 cap_cmim w=1.14u l=1.14u m=3
XS8_5 s8_5 b5 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XC8_4 n8 s8_4 cap_cmim w=1.17u l=1.14u m=4
XS8_4 s8_4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* stage 9: bit 5 4, bit 2 1 units
X9N n9 n8 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
X9P n9 n8 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XC9_5 n9 s9_5 cap_cmim w=1.14u l=1.14u m=4
XS9_5 s9_5 b5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC9_2 n9 s9_2 cap_cmim w=1.14u l=1.14u m=1
XS9_2 s9_2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* restore the edge: a stage-sized inverter, as the next stage would load n9, then 1.5u/3u into
* the 6u/12u slicer driver and one 1.5u/3u divider driver or its dummy
XRN r n9 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XRP r n9 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 ad=0.323p as=0.323p pd=2.58u ps=2.58u
XON out r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u
XOP out r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
.ends rx_clock_tree_line
* Switches: 0.15u of NMOS per unit, so that a bit's off-state junction load, like its on-state
* capacitance, scales with its weight. The off switches leave the bottom plates floating on their
* junctions. Bits 3 and 4 sit on fewer, heavier stages than bit 5 and bits 0 to 2, where a unit
* is worth about 5 % less; their MIMs are 1.16u and 1.17u wide to keep the steps at codes 7, 15, 23
* and 47 within half a step of the mean.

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

* The data slicers' clocks pass the delay lines at off[5:0], the error slicers' and the divider's the
* same lines hard-wired at code 32, so ck_de - ck_ee is near zero at code 32 at every corner and
* tracks. The lines follow the gate, so at rest no edge reaches them and a code change makes no
* runt. While the clock runs, a code change moves the data clock edge by up to one step: an edge in
* flight sees the old loads before its stage and the new ones after it, provided the six bits change
* together (the logic changes the code at most once a word, from one register).
Xlde ae lde off0 off1 off2 off3 off4 off5 vdd vss rx_clock_tree_line
Xldo ao ldo off0 off1 off2 off3 off4 off5 vdd vss rx_clock_tree_line
Xlee ae lee vss vss vss vss vss vdd vdd vss rx_clock_tree_line
Xleo ao leo vss vss vss vss vss vdd vdd vss rx_clock_tree_line

* each code bit runs along both data lines, about 90 um
xw_off0 off0 vss cparasitic c=13.5f
xw_off1 off1 vss cparasitic c=13.5f
xw_off2 off2 vss cparasitic c=13.5f
xw_off3 off3 vss cparasitic c=13.5f
xw_off4 off4 vss cparasitic c=13.5f
xw_off5 off5 vss cparasitic c=13.5f

* drive the slicers and the divider
Xde lde ck_de vdd vss rx_clock_tree_drive
Xee lee ck_ee vdd vss rx_clock_tree_drive
Xdv lee ck_div vdd vss rx_clock_tree_drive_div
Xdo ldo ck_do vdd vss rx_clock_tree_drive
Xeo leo ck_eo vdd vss rx_clock_tree_drive

* load every line output like lee, the dummy outputs are left unloaded
Xdmde lde dummy_de vdd vss rx_clock_tree_drive_div
Xdmdo ldo dummy_do vdd vss rx_clock_tree_drive_div
Xdmeo leo dummy_eo vdd vss rx_clock_tree_drive_div
.ends rx_clock_tree
