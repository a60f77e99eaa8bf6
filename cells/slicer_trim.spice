* Slicer offset trim
.subckt slicer_trim xp xn t0 t1 t2 t3 t4 vdd vss

* complements of t1 to t4
* minimum inverters: the codes are static
XMi1p t1_b t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi1n t1_b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi2p t2_b t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi2n t2_b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi3p t3_b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi3n t3_b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMi4p t4_b t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMi4n t4_b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 0, one minimum MIM switched onto xp alone
* A one-sided minimum MIM moves xp - xn by 2.1 fF, the same step as two MIMs in
* series on each side, and leaves no floating node between capacitors.
XC0p xp s0p cap_cmim w=1.14u l=1.14u
XMs0p s0p t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* open dummy, so that xn carries the same off-state load as xp
XC0n xn s0n cap_cmim w=1.14u l=1.14u
XMs0n s0n vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 1, one MIM on xp when set, on xn when clear
* 0.3u switches: about 10 ps against 2 fF, far inside the integration
XC1p xp s1p cap_cmim w=1.14u l=1.14u
XMs1p s1p t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XC1n xn s1n cap_cmim w=1.14u l=1.14u
XMs1n s1n t1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* bit 2, two MIMs a side
* switches grow with the capacitance, so each bit settles as fast as bit 1
XC2p xp s2p cap_cmim w=1.14u l=1.14u m=2
XMs2p s2p t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XC2n xn s2n cap_cmim w=1.14u l=1.14u m=2
XMs2n s2n t2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* bit 3, four MIMs a side
XC3p xp s3p cap_cmim w=1.14u l=1.14u m=4
XMs3p s3p t3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XC3n xn s3n cap_cmim w=1.14u l=1.14u m=4
XMs3n s3n t3_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 4, eight MIMs a side
XC4p xp s4p cap_cmim w=1.14u l=1.14u m=8
XMs4p s4p t4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC4n xn s4n cap_cmim w=1.14u l=1.14u m=8
XMs4n s4n t4_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends slicer_trim
