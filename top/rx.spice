* lastrack receiver

* data path: front end, four slicers with trims, level DAC
.subckt rx_data rxd_p rxd_n en ib_fe ib_lvl ck_de ck_do ck_ee ck_eo
+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4
+ l0 l1 l2 l3 l4 l5 sde sdo see seo vdd_fe vdd_sl vss
xfe rxd_p rxd_n en ib_fe dp dn vdd_fe vss rx_front_end
xlvl l0 l1 l2 l3 l4 l5 ib_lvl lv_p lv_n ref vdd_sl vss level_dac

* data slicers decide against zero, error slicers against +level
xsde dp dn ref ref ck_de xde_p xde_n sde sde_b vdd_sl vss slicer
xsdo dp dn ref ref ck_do xdo_p xdo_n sdo sdo_b vdd_sl vss slicer
xsee dp dn lv_p lv_n ck_ee xee_p xee_n see see_b vdd_sl vss slicer
xseo dp dn lv_p lv_n ck_eo xeo_p xeo_n seo seo_b vdd_sl vss slicer
xtde xde_p xde_n tde0 tde1 tde2 tde3 tde4 vdd_sl vss slicer_trim
xtdo xdo_p xdo_n tdo0 tdo1 tdo2 tdo3 tdo4 vdd_sl vss slicer_trim
xtee xee_p xee_n tee0 tee1 tee2 tee3 tee4 vdd_sl vss slicer_trim
xteo xeo_p xeo_n teo0 teo1 teo2 teo3 teo4 vdd_sl vss slicer_trim

* front end to slicers, 60 um
xw_dp dp vss cparasitic c=9f
xw_dn dn vss cparasitic c=9f
xw_lv_p lv_p vss cparasitic c=9f
xw_lv_n lv_n vss cparasitic c=9f
xw_ref ref vss cparasitic c=9f

* slicers to deserialisers, 20 um
xw_sde sde vss cparasitic c=3f
xw_sdo sdo vss cparasitic c=3f
xw_see see vss cparasitic c=3f
xw_seo seo vss cparasitic c=3f
.ends rx_data

* forwarded clock path: front end to the slicer clocks
.subckt rx_clock rxc_p rxc_n en ib_fe ib_pp ib_pib ib_pi ib_pob rxck_en pi_park
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q
+ offd0 offd1 offd2 offd3 offd4 offd5 offd6 offo0 offo1 offo2 offo3 offo4 offo5 offo6
+ ck_de ck_do ck_ee ck_eo ck_div vdd_fe vdd_pp vdd_pi vdd_tree vss
xfe rxc_p rxc_n en ib_fe cp cn vdd_fe vss rx_front_end
xpp cp cn ib_pp i_p i_n q_p q_n vdd_pp vss rx_polyphase
xpib i_p i_n q_p q_n ib_pib ai_p ai_n aq_p aq_n vdd_pp vss pi_input_buffer
xpi ai_p ai_n aq_p aq_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q ib_pi
+ pi_p pi_n vdd_pi vss pi_core
xpob pi_p pi_n pi_park ib_pob clk_pi clk_pi_b vdd_pi vss pi_output_buffer
xtree clk_pi clk_pi_b rxck_en offd0 offd1 offd2 offd3 offd4 offd5 offd6
+ offo0 offo1 offo2 offo3 offo4 offo5 offo6 ck_de ck_do ck_ee ck_eo ck_div vdd_tree vss rx_clock_tree

* clock front end to polyphase, 40 um
xw_cp cp vss cparasitic c=6f
xw_cn cn vss cparasitic c=6f

* neighbour routes, 20 um
xw_i_p i_p vss cparasitic c=3f
xw_i_n i_n vss cparasitic c=3f
xw_q_p q_p vss cparasitic c=3f
xw_q_n q_n vss cparasitic c=3f
xw_ai_p ai_p vss cparasitic c=3f
xw_ai_n ai_n vss cparasitic c=3f
xw_aq_p aq_p vss cparasitic c=3f
xw_aq_n aq_n vss cparasitic c=3f
xw_pi_p pi_p vss cparasitic c=3f
xw_pi_n pi_n vss cparasitic c=3f

* interpolator to clock tree, 20 um
xw_clk_pi clk_pi vss cparasitic c=3f
xw_clk_pi_b clk_pi_b vss cparasitic c=3f

* clock tree to slicers and divider, 60 um
xw_ck_de ck_de vss cparasitic c=9f
xw_ck_do ck_do vss cparasitic c=9f
xw_ck_ee ck_ee vss cparasitic c=9f
xw_ck_eo ck_eo vss cparasitic c=9f
xw_ck_div ck_div vss cparasitic c=9f
.ends rx_clock

* deserialisers and recovered clock divider
* The data deserialisers hand their decisions over on the error clock of their parity, directly
* when the data clock lies at or after it (offset code 64 and up, offd6 or offo6 high) and
* through their hold latch before it. The error deserialisers are their own reference.
.subckt rx_deser sde sdo see seo ck_de ck_do ck_ee ck_eo ck_div offd6 offo6
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 rclk_250 rclk_125 vdd_des vss
xdiv ck_div rclk_500 rclk_500_b rclk_250 rclk_250_b rclk_125 vdd_des vss rx_clock_divider
xdde sde ck_de ck_ee offd6 rclk_500 rclk_500_b rclk_250 rclk_250_b de0 de1 de2 de3 vdd_des vss rx_deserialiser
xddo sdo ck_do ck_eo offo6 rclk_500 rclk_500_b rclk_250 rclk_250_b do0 do1 do2 do3 vdd_des vss rx_deserialiser
xdee see ck_ee ck_ee vdd_des rclk_500 rclk_500_b rclk_250 rclk_250_b ee0 ee1 ee2 ee3 vdd_des vss rx_deserialiser
xdeo seo ck_eo ck_eo vdd_des rclk_500 rclk_500_b rclk_250 rclk_250_b eo0 eo1 eo2 eo3 vdd_des vss rx_deserialiser

* deserialisers to the logic's edge, 100 um
xw_de0 de0 vss cparasitic c=15f
xw_de1 de1 vss cparasitic c=15f
xw_de2 de2 vss cparasitic c=15f
xw_de3 de3 vss cparasitic c=15f
xw_do0 do0 vss cparasitic c=15f
xw_do1 do1 vss cparasitic c=15f
xw_do2 do2 vss cparasitic c=15f
xw_do3 do3 vss cparasitic c=15f
xw_ee0 ee0 vss cparasitic c=15f
xw_ee1 ee1 vss cparasitic c=15f
xw_ee2 ee2 vss cparasitic c=15f
xw_ee3 ee3 vss cparasitic c=15f
xw_eo0 eo0 vss cparasitic c=15f
xw_eo1 eo1 vss cparasitic c=15f
xw_eo2 eo2 vss cparasitic c=15f
xw_eo3 eo3 vss cparasitic c=15f
xw_rclk_250 rclk_250 vss cparasitic c=15f
xw_rclk_125 rclk_125 vss cparasitic c=15f
.ends rx_deser

* whole receiver
.subckt rx rxd_p rxd_n rxc_p rxc_n iref bias_en rxck_en pi_park
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q
+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4
+ l0 l1 l2 l3 l4 l5 offd0 offd1 offd2 offd3 offd4 offd5 offd6
+ offo0 offo1 offo2 offo3 offo4 offo5 offo6
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 rclk_250 rclk_125
+ vdd_fe vdd_sl vdd_pp vdd_pi vdd_tree vdd_des vdd_bias vss
xbias iref bias_en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vdd_bias vss bias
xdata rxd_p rxd_n bias_en ib_fe_d ib_lvl ck_de ck_do ck_ee ck_eo
+ tde0 tde1 tde2 tde3 tde4 tdo0 tdo1 tdo2 tdo3 tdo4 tee0 tee1 tee2 tee3 tee4 teo0 teo1 teo2 teo3 teo4
+ l0 l1 l2 l3 l4 l5 sde sdo see seo vdd_fe vdd_sl vss rx_data
xclock rxc_p rxc_n bias_en ib_fe_c ib_pp ib_pib ib_pi ib_pob rxck_en pi_park
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 sign_i sign_q
+ offd0 offd1 offd2 offd3 offd4 offd5 offd6 offo0 offo1 offo2 offo3 offo4 offo5 offo6
+ ck_de ck_do ck_ee ck_eo ck_div vdd_fe vdd_pp vdd_pi vdd_tree vss rx_clock
xdeser sde sdo see seo ck_de ck_do ck_ee ck_eo ck_div offd6 offo6
+ de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 rclk_250 rclk_125 vdd_des vss rx_deser

* bias lines, 100 um
xw_ib_fe_d ib_fe_d vss cparasitic c=15f
xw_ib_fe_c ib_fe_c vss cparasitic c=15f
xw_ib_pp ib_pp vss cparasitic c=15f
xw_ib_pib ib_pib vss cparasitic c=15f
xw_ib_pi ib_pi vss cparasitic c=15f
xw_ib_pob ib_pob vss cparasitic c=15f
xw_ib_lvl ib_lvl vss cparasitic c=15f
.ends rx
