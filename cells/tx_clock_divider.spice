* TX clock divider by 2, 4 and 8
.subckt tx_clock_divider ck1g ck1g_b rst ck500 ck500_b ck250 ck250_b ck125 ck125_b vdd vss

* one counter bit: a rising-edge flop with a balanced complementary output
.subckt tx_clock_divider_stage d ck ckb rst rstb a b out out_b vdd vss

* sample d while ck is low
XMIN d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ settles in 100 ps, 1 ns cycle
XMIP d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ settles in 100 ps, 1 ns cycle
XMAN1 mo m x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pair drives a slave side
XMAN2 x1 rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stacked pair drives a slave side
XMAP1 mo m vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u $ rise matches the stacked fall
XMAP2 mo rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u $ holds mo high in reset
XMFN mf mo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the other slave side like mo
XMFP mf mo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the other slave side like mo
XMKN mf ck m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ feedback only holds m
XMKP mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ feedback only holds m

* write both slave nodes at once while ck is high, so both polarities leave together
XSAN mo ck s vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ overrides the 0.3u keeper within 40 ps
XSAP mo ckb s vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ overrides the 0.3u keeper within 40 ps
XSBN mf ck sb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ same as the s side
XSBP mf ckb sb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ same as the s side

* hold the slave state while ck is low
XSKAN sb s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ weak, the pass gates win
XSKAP sb s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ weak, the pass gates win
XSKBN s sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ weak, the pass gates win
XSKBP s sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ weak, the pass gates win

* clear the slave asynchronously, since the master alone acts only while ck is high
XSRN sb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats the 0.3u keeper
XSRP s rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ beats the 0.3u keeper

* buffer both polarities (a is the complement of the flop state, b the state)
XAN a sb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ fanout of 4 into the driver and the next-state gates
XAP a sb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ fanout of 4 into the driver and the next-state gates
XBN b s vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ same as a
XBP b s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ same as a
XLAN b a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ half of a: aligns a and b, sets the duty
XLAP b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ half of a: aligns a and b, sets the duty
XLBN a b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.10p as=0.10p pd=1.28u ps=1.28u $ half of b
XLBP a b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ half of b
XON out a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5u/3u: under 60 ps edges into 30 fF
XOP out a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ 1.5u/3u: under 60 ps edges into 30 fF
XOBN out_b b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ same as out
XOBP out_b b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ same as out
.ends tx_clock_divider_stage

* invert the reset
XRN rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ static, drives six gates
XRP rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static, drives six gates

* toggle ck500 on every rising ck1g
XS0 a0 ck1g ck1g_b rst rstb a0 b0 ck500 ck500_b vdd vss tx_clock_divider_stage

* toggle ck250 where ck500 rises, d1 = xnor(q1, q0)
XD1N1 d1 b1 y1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ stack of two, 1 ns to settle
XD1N2 y1 a0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ stack of two, 1 ns to settle
XD1N3 d1 a1 y2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ stack of two, 1 ns to settle
XD1N4 y2 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ stack of two, 1 ns to settle
XD1P1 y3 b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ twice the n side for mobility
XD1P2 y3 a0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ twice the n side for mobility
XD1P3 d1 a1 y3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ twice the n side for mobility
XD1P4 d1 b0 y3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ twice the n side for mobility
XS1 d1 ck1g ck1g_b rst rstb a1 b1 ck250 ck250_b vdd vss tx_clock_divider_stage

* toggle ck125 where ck500 and ck250 both rise, d2 = q2 xor t, t = nor(q0, q1)
XTN1 t b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, 1 ns to settle
XTN2 t b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, 1 ns to settle
XTP1 y4 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack of two
XTP2 t b1 y4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack of two
XTBN tb t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, 1 ns to settle
XTBP tb t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, 1 ns to settle
XD2N1 d2 b2 y5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ same gate as d1
XD2N2 y5 t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ same gate as d1
XD2N3 d2 a2 y6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ same gate as d1
XD2N4 y6 tb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.20p as=0.20p pd=1.88u ps=1.88u $ same gate as d1
XD2P1 y7 b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ same gate as d1
XD2P2 y7 t vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ same gate as d1
XD2P3 d2 a2 y7 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ same gate as d1
XD2P4 d2 tb y7 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u $ same gate as d1
XS2 d2 ck1g ck1g_b rst rstb a2 b2 ck125 ck125_b vdd vss tx_clock_divider_stage
.ends tx_clock_divider
