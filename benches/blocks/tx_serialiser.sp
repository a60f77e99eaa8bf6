* tx_serialiser testbench
.param tdiv=80p

* supplies
vclk vclk 0 {vdd}
vlog vlog 0 {vdd}
vser vser 0 {vdd}
vmux vmux 0 {vdd}
vsst vsst 0 {vdd}
vpad vpad 0 {vdd}
vrx vrx 0 {vdd}

* clocks, all rising together at 1 ns, ck500 and ck250 late by the divider delay
vs1 s1 0 pulse(0 {vdd} 1n 60p 60p 440p 1n)
vs1b s1b 0 pulse({vdd} 0 1n 60p 60p 440p 1n)
vs5 s5 0 pulse(0 {vdd} {1n+tdiv} 60p 60p 940p 2n)
vs5b s5b 0 pulse({vdd} 0 {1n+tdiv} 60p 60p 940p 2n)
vs2 s2 0 pulse(0 {vdd} {1n+tdiv} 60p 60p 1940p 4n)
vs2b s2b 0 pulse({vdd} 0 {1n+tdiv} 60p 60p 1940p 4n)
xb1 ck1g s1 vclk 0 sg13g2_buf_4
xb1b ck1g_b s1b vclk 0 sg13g2_buf_4
xb5 ck500 s5 vclk 0 sg13g2_buf_4
xb5b ck500_b s5b vclk 0 sg13g2_buf_4
xb2 ck250 s2 vclk 0 sg13g2_buf_4
xb2b ck250_b s2b vclk 0 sg13g2_buf_4
xw1 ck1g 0 cparasitic c=9f
xw1b ck1g_b 0 cparasitic c=9f
xw5 ck500 0 cparasitic c=9f
xw5b ck500_b 0 cparasitic c=9f
xw2 ck250 0 cparasitic c=9f
xw2b ck250_b 0 cparasitic c=9f

* PRBS7 words, changing on falling ck250
vd0 src0 0 pwl(0n {vdd} 7.11n {vdd} 7.17n 0 15.11n 0 15.17n {vdd} 27.11n {vdd} 27.17n 0 31.11n 0 31.17n {vdd})
vd1 src1 0 pwl(0n 0 3.11n 0 3.17n {vdd} 7.11n {vdd} 7.17n 0 15.11n 0 15.17n {vdd} 23.11n {vdd} 23.17n 0 27.11n 0 27.17n {vdd})
vd2 src2 0 pwl(0n 0 3.11n 0 3.17n {vdd} 15.11n {vdd} 15.17n 0 19.11n 0 19.17n {vdd} 31.11n {vdd} 31.17n 0)
vd3 src3 0 pwl(0n 0 3.11n 0 3.17n {vdd} 7.11n {vdd} 7.17n 0 27.11n 0 27.17n {vdd})

* logic output flops on rising ck250, 60 um to the serialiser
xtie rstb vlog 0 sg13g2_tiehi
xf0 d0 d0n ck250 src0 rstb vlog 0 sg13g2_dfrbp_1
xf1 d1 d1n ck250 src1 rstb vlog 0 sg13g2_dfrbp_1
xf2 d2 d2n ck250 src2 rstb vlog 0 sg13g2_dfrbp_1
xf3 d3 d3n ck250 src3 rstb vlog 0 sg13g2_dfrbp_1
xwd0 d0 0 cparasitic c=9f
xwd1 d1 0 cparasitic c=9f
xwd2 d2 0 cparasitic c=9f
xwd3 d3 0 cparasitic c=9f

* serialiser into the in_a input of tx_mux2 over 20 um, then the mux into the driver over 20 um
xser d0 d1 d2 d3 ck250 ck250_b ck500 ck500_b out vser 0 tx_serialiser
xwo out 0 cparasitic c=3f
xlo zero vlog 0 sg13g2_tielo
xmux out zero ck1g ck1g_b mo mo_b vmux 0 tx_mux2
xwmo mo 0 cparasitic c=3f
xwmob mo_b 0 cparasitic c=3f

* data lane driver, 20 um to its pads
xsd mo mo_b zero zero txd_p txd_n vsst 0 tx_sst
xwtdp txd_p 0 cparasitic c=3f
xwtdn txd_n 0 cparasitic c=3f

* pads at both ends and the package channel, the clock pair idle
xpdp txd_p vpad 0 pad_esd
xpdn txd_n vpad 0 pad_esd
xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
xprdp rxd_p vpad 0 pad_esd
xprdn rxd_n vpad 0 pad_esd
xprcp rxc_p vpad 0 pad_esd
xprcn rxc_n vpad 0 pad_esd

* data front end 50 um from its pads, biased from the bias cell over 100 um
xwrdp rxd_p 0 cparasitic c=7.5f
xwrdn rxd_n 0 cparasitic c=7.5f
xwrcp rxc_p 0 cparasitic c=7.5f
xwrcn rxc_n 0 cparasitic c=7.5f
iref vrx iref 50u
xhi bias_en vlog 0 sg13g2_tiehi
xbias iref bias_en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vrx 0 bias
xwibd ib_fe_d 0 cparasitic c=15f
xfed rxd_p rxd_n bias_en ib_fe_d dp dn vrx 0 rx_front_end
xwdp dp 0 cparasitic c=9f
xwdn dn 0 cparasitic c=9f

.control
set num_threads=1
echo "tx_serialiser: 9 words of PRBS7, 42 ns"
* hold the step to 20 ps, as in the lane, because the channel makes a 4 ps step costly
tran 4p 42n 0 20p
meas tran vsup avg v(vser) from=1n to=2n
let vh = vsup / 2
set vhalf = $&vh
set vsupply = $&vsup

* sample each 1 ns slot 600 ps after its ck500 edge; word w starts at 6.08 + 4w ns
linearize v(out) v(ck500) v(ck1g)
compose bits values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1
let k = 0
let errors = 0
while k < 36
  let s = v(out)[floor((6.08n + 0.03n + 0.6n + k * 1n) / 4p)]
  if (s gt $vhalf) ne (bits[k] gt 0.5)
    let errors = errors + 1
  end
  let k = k + 1
end
echo "bit_errors = $&errors"
echo "bits = $&k"
setplot tran1

* delay from ck500 to out at four slot edges (d0 and d1 slots), time left before ck1g falls
meas tran tc4 when v(ck500)=vh fall=5
meas tran to4 when v(out)=vh rise=1 td=tc4
meas tran tc8 when v(ck500)=vh fall=7
meas tran to8 when v(out)=vh fall=1 td=tc8
meas tran tc15 when v(ck500)=vh rise=11
meas tran to15 when v(out)=vh fall=1 td=tc15
meas tran tc29 when v(ck500)=vh rise=18
meas tran to29 when v(out)=vh rise=1 td=tc29
let delays = 1e12 * vector(4)
let delays[0] = 1e12 * (to4 - tc4)
let delays[1] = 1e12 * (to8 - tc8)
let delays[2] = 1e12 * (to15 - tc15)
let delays[3] = 1e12 * (to29 - tc29)
let delay_max = vecmax(delays)
let delay_min = vecmin(delays)
meas tran tf4 when v(ck1g)=vh fall=1 td=tc4
let margin_ps = 1e12 * (tf4 - tc4) - delay_max
echo "clock_to_out_max_ps = $&delay_max"
echo "clock_to_out_min_ps = $&delay_min"
echo "margin_to_ck1g_fall_ps = $&margin_ps"

* supply over 8 words
meas tran i_ser avg i(vser) from=6n to=38n
let p_uw = -1e6 * $vsupply * i_ser
echo "power_uw = $&p_uw"
.endc
.end
