* lastrack transmitter
.subckt tx ckref_p ckref_n rst e0 e1 e2 e3 o0 o1 o2 o3 fwd_en park mid txd_p txd_n txc_p txc_n ck250 ck125
+ vdd_clk vdd_ser vdd_sst vss

* clock input and divider
xckin ckref_p ckref_n ck1g ck1g_b vdd_clk vss tx_clock_input
xdiv ck1g ck1g_b rst ck500 ck500_b ck250 ck250_b ck125 ck125_b vdd_clk vss tx_clock_divider

* serialisers, 4:1
xsere e0 e1 e2 e3 ck250 ck250_b ck500 ck500_b ser_e vdd_ser vss tx_serialiser
xsero o0 o1 o2 o3 ck250 ck250_b ck500 ck500_b ser_o vdd_ser vss tx_serialiser

* half-rate muxes; the clock lane sends fwd_en then 0 in every slot
xmuxd ser_e ser_o ck1g ck1g_b dd dd_b vdd_ser vss tx_mux2
xmuxc fwd_en vss ck1g ck1g_b cc cc_b vdd_ser vss tx_mux2

* drivers; the clock lane never holds mid
xsstd dd dd_b park mid txd_p txd_n vdd_sst vss tx_sst
xsstc cc cc_b park vss txc_p txc_n vdd_sst vss tx_sst

* clock routes, 60 um
xw_ck1g ck1g vss cparasitic c=9f
xw_ck1g_b ck1g_b vss cparasitic c=9f
xw_ck500 ck500 vss cparasitic c=9f
xw_ck500_b ck500_b vss cparasitic c=9f
xw_ck250 ck250 vss cparasitic c=9f
xw_ck250_b ck250_b vss cparasitic c=9f
xw_ck125 ck125 vss cparasitic c=9f

* neighbour routes, 20 um
xw_ser_e ser_e vss cparasitic c=3f
xw_ser_o ser_o vss cparasitic c=3f
xw_dd dd vss cparasitic c=3f
xw_dd_b dd_b vss cparasitic c=3f
xw_cc cc vss cparasitic c=3f
xw_cc_b cc_b vss cparasitic c=3f
xw_txd_p txd_p vss cparasitic c=3f
xw_txd_n txd_n vss cparasitic c=3f
xw_txc_p txc_p vss cparasitic c=3f
xw_txc_n txc_n vss cparasitic c=3f
.ends tx
