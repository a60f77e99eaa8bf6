* StrongARM slicer with threshold pair
.subckt slicer in_p in_n th_p th_n clk xp xn q qb vdd vss

* clocked tail
* 20u: holds the tail node near 0.1 V during integration, so the pairs keep their overdrive at ss_cold
XMtail tail clk vss vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.4p as=4.08p pd=23.4u ps=28.08u

* input pair on xp and xn, threshold pair crossed so that th_p opposes in_p
* 10u each: sets how fast the 80 fF nodes fall, the larger part of clock-to-q at ss_cold
XMinp xp in_p tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.04p as=2.04p pd=14.04u ps=14.04u
XMinn xn in_n tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.04p as=2.04p pd=14.04u ps=14.04u
* 10u each: the same size as the input pair, so a threshold cancels one for one
XMthp xn th_p tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.04p as=2.04p pd=14.04u ps=14.04u
XMthn xp th_n tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=2.04p as=2.04p pd=14.04u ps=14.04u

* integration node capacitors
* 5u x 5u, 38 fF: with slicer_trim and the devices about 80 fF a node, which puts
* the trim's 2.1 fF step near 4.5 mV and its reach near 65 mV at ss_cold
XCxp xp vss cap_cmim w=5u l=5u
XCxn xn vss cap_cmim w=5u l=5u

* cross-coupled latch
* 4u NMOS and 2u PMOS: the latch loads itself, so wider devices gave no faster regeneration
XMnp lat_p lat_n xp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMnn lat_n lat_p xn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMpp lat_p lat_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpn lat_n lat_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* precharge and equalise while clk is low
* 1u: the latch nodes are small
XMrp lat_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrn lat_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 4u: recharges 80 fF within the 500 ps low phase at ss_cold
XMrxp xp clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMrxn xn clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
* 2u: removes what is left of the last decision, which would otherwise act as hysteresis
XMeq xp clk xn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* set and reset inverters
* 1u/0.5u: a small load that does not depend on the state of the latch below
XMsp set lat_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsn set lat_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtp reset lat_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtn reset lat_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* push-pull SR latch
* 2u PMOS: pulls q up straight from the falling latch node, one stage from the decision
XMqp q lat_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbp qb lat_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 1u NMOS: pulls the other output down into a deserialiser input and 3 fF of route
XMqn q reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn qb set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* keeper
* 0.15u/0.5u: only holds q through the precharge, so it barely fights the drivers
XMkqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkqn q qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends slicer
