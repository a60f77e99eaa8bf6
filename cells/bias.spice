* Bias current mirror
.subckt bias iref en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd vss

* reference diode, always on
* 4u/1u: about 0.51 V at 50 uA, long for matching to the mirror below
XMR iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* mirror 50 uA into the PMOS diode while en is high
XMM nd iref vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 2u switch: about 10 mV drop at 50 uA, so nd stays near the reference drain voltage
XMS pg en nd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMD pg pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u

* hold pg at vdd while en is low, which stops every output
* 1u: pulls 2 pF of gates off within a few ns
XMU pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* outputs, 50 uA each
* 20u/1u: 0.2 V overdrive leaves 0.3 V of drain headroom at 0.9 V and keeps each
* output within 3 % of 50 uA from 0.4 to 0.9 V
XO1 ib_fe_d pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u
XO2 ib_fe_c pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u
XO3 ib_pp pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u
XO4 ib_pib pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u
XO5 ib_pi pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u
XO6 ib_pob pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u
XO7 ib_lvl pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=1.7p as=2.55p pd=13.4u ps=20.1u
.ends bias
