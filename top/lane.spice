* lastrack lane: transmitter, pads, package channel, pads, receiver
.subckt lane ckref_p ckref_n rst e0 e1 e2 e3 o0 o1 o2 o3 fwd_en sst_park sst_mid ck250 ck125
+ iref bias_en rxck_en pi_park w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q
+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4
+ l0 l1 l2 l3 l4 l5 offd0 offd1 offd2 offd3 offd4 offd5 offd6
+ offo0 offo1 offo2 offo3 offo4 offo5 offo6
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 rclk_250 rclk_125
+ txd_p txd_n rxd_p rxd_n rxc_p rxc_n
+ vdd vdd_clk vdd_ser vdd_sst vdd_fe vdd_sl vdd_pp vdd_pi vdd_tree vdd_des vdd_bias vss
xtx ckref_p ckref_n rst e0 e1 e2 e3 o0 o1 o2 o3 fwd_en sst_park sst_mid txd_p txd_n txc_p txc_n ck250 ck125
+ vdd_clk vdd_ser vdd_sst vss tx

* pads at both ends
xpad_txd_p txd_p vdd vss pad_esd
xpad_txd_n txd_n vdd vss pad_esd
xpad_txc_p txc_p vdd vss pad_esd
xpad_txc_n txc_n vdd vss pad_esd
xpad_rxd_p rxd_p vdd vss pad_esd
xpad_rxd_n rxd_n vdd vss pad_esd
xpad_rxc_p rxc_p vdd vss pad_esd
xpad_rxc_n rxc_n vdd vss pad_esd

xchannel txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n vss channel_12mm

* pad to front end, 50 um
xw_rxd_p rxd_p vss cparasitic c=7.5f
xw_rxd_n rxd_n vss cparasitic c=7.5f
xw_rxc_p rxc_p vss cparasitic c=7.5f
xw_rxc_n rxc_n vss cparasitic c=7.5f

xrx rxd_p rxd_n rxc_p rxc_n iref bias_en rxck_en pi_park
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q
+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4
+ l0 l1 l2 l3 l4 l5 offd0 offd1 offd2 offd3 offd4 offd5 offd6
+ offo0 offo1 offo2 offo3 offo4 offo5 offo6
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 rclk_250 rclk_125
+ vdd_fe vdd_sl vdd_pp vdd_pi vdd_tree vdd_des vdd_bias vss rx
.ends lane
