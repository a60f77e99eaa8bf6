* RX clock gate and buffers
.subckt rx_clock_tree clk_pi clk_pi_b en ck_de ck_do ck_ee ck_eo ck_div vdd vss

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

* gate and buffer one clock phase, out = ck while gate is high
.subckt rx_clock_tree_phase ck gate a b vdd vss
* 1.2u nand, series pair twice the width of the inverter it replaces
XNN1 nb ck x vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.204p pd=3.08u ps=1.54u
XNN2 x gate vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.204p as=0.408p pd=1.54u ps=3.08u
XNP1 nb ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNP2 nb gate vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* fanout of about 3 per stage into the final drivers
XAN a nb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u
XAP a nb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u
XBN b a vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u
XBP b a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u
.ends rx_clock_tree_phase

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

* gate and buffer both phases
Xpe clk_pi gate_e ae be vdd vss rx_clock_tree_phase
Xpo clk_pi_b gate_o ao bo vdd vss rx_clock_tree_phase

* drive the slicers and the divider
Xde be ck_de vdd vss rx_clock_tree_drive
Xee be ck_ee vdd vss rx_clock_tree_drive
Xdv be ck_div vdd vss rx_clock_tree_drive_div
Xdo bo ck_do vdd vss rx_clock_tree_drive
Xeo bo ck_eo vdd vss rx_clock_tree_drive

* load bo like be, the dummy output is left unloaded
Xdm bo dummy vdd vss rx_clock_tree_drive_div
.ends rx_clock_tree
