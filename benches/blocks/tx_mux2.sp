* tx_mux2 testbench, data lane and clock lane copies
* supplies
vclk vclk 0 {vdd}
vlog vlog 0 {vdd}
vmd vmd 0 {vdd}
vmc vmc 0 {vdd}
vsst vsst 0 {vdd}
vpad vpad 0 {vdd}
vrx vrx 0 {vdd}

* ck1g and ck1g_b, rising at 1 ns
vs1 s1 0 pulse(0 {vdd} 1n 60p 60p 440p 1n)
vs1b s1b 0 pulse({vdd} 0 1n 60p 60p 440p 1n)
xb1 ck1g s1 vclk 0 sg13g2_buf_4
xb1b ck1g_b s1b vclk 0 sg13g2_buf_4
xw1 ck1g 0 cparasitic c=9f
xw1b ck1g_b 0 cparasitic c=9f

* serialiser stand-ins: PRBS7 slots launched on rising ck1g, changing on falling ck1g
va src_a 0 pwl(0n {vdd} 4.53n {vdd} 4.59n 0 5.53n 0 5.59n {vdd} 7.53n {vdd} 7.59n 0 10.53n 0 10.59n {vdd} 12.53n {vdd} 12.59n 0 13.53n 0 13.59n {vdd} 14.53n {vdd} 14.59n 0 16.53n 0 16.59n {vdd} 17.53n {vdd} 17.59n 0 18.53n 0 18.59n {vdd} 21.53n {vdd} 21.59n 0 22.53n 0 22.59n {vdd} 25.53n {vdd} 25.59n 0 27.53n 0 27.59n {vdd} 29.53n {vdd} 29.59n 0)
vb src_b 0 pwl(0n {vdd} 1.53n {vdd} 1.59n 0 4.53n 0 4.59n {vdd} 8.53n {vdd} 8.59n 0 10.53n 0 10.59n {vdd} 11.53n {vdd} 11.59n 0 14.53n 0 14.59n {vdd} 15.53n {vdd} 15.59n 0 16.53n 0 16.59n {vdd} 18.53n {vdd} 18.59n 0 20.53n 0 20.59n {vdd} 23.53n {vdd} 23.59n 0 24.53n 0 24.59n {vdd} 25.53n {vdd} 25.59n 0 26.53n 0 26.59n {vdd} 27.53n {vdd} 27.59n 0 29.53n 0 29.59n {vdd})
xtie rstb vlog 0 sg13g2_tiehi
xfa in_a in_a_n ck1g src_a rstb vlog 0 sg13g2_dfrbp_1
xfb in_b in_b_n ck1g src_b rstb vlog 0 sg13g2_dfrbp_1
xwa in_a 0 cparasitic c=3f
xwb in_b 0 cparasitic c=3f

* data lane mux
xmd in_a in_b ck1g ck1g_b dd dd_b vmd 0 tx_mux2

* clock lane mux, fwd_en high
xhi fwd vlog 0 sg13g2_tiehi
xlo zero vlog 0 sg13g2_tielo
xmc fwd zero ck1g ck1g_b cd cd_b vmc 0 tx_mux2

* tx_sst drivers 20 um away, then 20 um to their pads
xwdd dd 0 cparasitic c=3f
xwddb dd_b 0 cparasitic c=3f
xwcd cd 0 cparasitic c=3f
xwcdb cd_b 0 cparasitic c=3f
xsd dd dd_b zero zero txd_p txd_n vsst 0 tx_sst
xsc cd cd_b zero zero txc_p txc_n vsst 0 tx_sst
xwtdp txd_p 0 cparasitic c=3f
xwtdn txd_n 0 cparasitic c=3f
xwtcp txc_p 0 cparasitic c=3f
xwtcn txc_n 0 cparasitic c=3f

* pads at both ends and the package channel
xpdp txd_p vpad 0 pad_esd
xpdn txd_n vpad 0 pad_esd
xpcp txc_p vpad 0 pad_esd
xpcn txc_n vpad 0 pad_esd
xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
xprdp rxd_p vpad 0 pad_esd
xprdn rxd_n vpad 0 pad_esd
xprcp rxc_p vpad 0 pad_esd
xprcn rxc_n vpad 0 pad_esd

* front ends 50 um from their pads, biased from the bias cell over 100 um
xwrdp rxd_p 0 cparasitic c=7.5f
xwrdn rxd_n 0 cparasitic c=7.5f
xwrcp rxc_p 0 cparasitic c=7.5f
xwrcn rxc_n 0 cparasitic c=7.5f
iref vrx iref 50u
xbias iref fwd ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vrx 0 bias
xwibd ib_fe_d 0 cparasitic c=15f
xfed rxd_p rxd_n fwd ib_fe_d dp dn vrx 0 rx_front_end
xwdp dp 0 cparasitic c=9f
xwdn dn 0 cparasitic c=9f
xwibc ib_fe_c 0 cparasitic c=15f
xfec rxc_p rxc_n fwd ib_fe_c cp cn vrx 0 rx_front_end
xwcp cp 0 cparasitic c=6f
xwcn cn 0 cparasitic c=6f

.control
set num_threads=1
echo "tx_mux2: 62 bits of PRBS7 at 2 Gb/s and the clock lane copy, 32 ns"
* hold the step to 20 ps, as in the lane, because the channel makes a 4 ps step costly
tran 4p 32n 0 20p
meas tran vsup avg v(vmd) from=1n to=2n
let vh = vsup / 2
set vhalf = $&vh
set vsupply = $&vsup

* delay from ck1g to out, and clock lane against data lane at the same edges
meas tran ckf when v(ck1g)=vh fall=1 td=11.4n
meas tran tdr when v(dd)=vh rise=1 td=11.4n
meas tran tdbf when v(dd_b)=vh fall=1 td=11.4n
meas tran tcr when v(cd)=vh rise=1 td=11.4n
meas tran ckr when v(ck1g)=vh rise=1 td=12.9n
meas tran tdf when v(dd)=vh fall=1 td=12.9n
meas tran tdbr when v(dd_b)=vh rise=1 td=12.9n
meas tran tcf when v(cd)=vh fall=1 td=12.9n
let delay_rise = 1e12 * (tdr - ckf)
let delay_fall = 1e12 * (tdf - ckr)
let skew_rise = 1e12 * (tdr - tcr)
let skew_fall = 1e12 * (tdf - tcf)
let out_b_skew_rise = 1e12 * (tdbf - tdr)
let out_b_skew_fall = 1e12 * (tdbr - tdf)
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "clock_data_skew_rise_ps = $&skew_rise"
echo "clock_data_skew_fall_ps = $&skew_fall"
echo "out_b_skew_rise_ps = $&out_b_skew_rise"
echo "out_b_skew_fall_ps = $&out_b_skew_fall"

* clock lane duty over ten cycles
meas tran c1 when v(cd)=vh rise=20
meas tran c2 when v(cd)=vh fall=1 td=c1
meas tran c3 when v(cd)=vh rise=30
let duty = 100 * (c2 - c1) / ((c3 - c1) / 10)
echo "clock_lane_duty_pct = $&duty"

* supply of each mux
meas tran i_md avg i(vmd) from=4n to=30n
meas tran i_mc avg i(vmc) from=4n to=30n
let p_md = -1e6 * $vsupply * i_md
let p_mc = -1e6 * $vsupply * i_mc
echo "power_data_uw = $&p_md"
echo "power_clock_uw = $&p_mc"

* bits 4 to 59 sampled at the middle of each 500 ps bit, from the measured delays, and edges counted between
* A fixed instant 300 ps after the source edge sat on the data edges at ss_cold.
let centre = ckf - 10n + ((tdr - ckf) + (tdf - ckr)) / 2 + 250p
set centre_at = $&centre
linearize v(dd) v(dd_b)
compose bits values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1
let k = 4
let errors = 0
while k < 60
  let s = v(dd)[floor(($centre_at + k * 0.5n) / 4p)]
  let sb = v(dd_b)[floor(($centre_at + k * 0.5n) / 4p)]
  if (s gt $vhalf) ne (bits[k] gt 0.5)
    let errors = errors + 1
  end
  if (sb gt $vhalf) eq (bits[k] gt 0.5)
    let errors = errors + 1
  end
  let k = k + 1
end
let first = floor(($centre_at + 3 * 0.5n) / 4p)
let last = floor(($centre_at + 59 * 0.5n) / 4p)
let high = v(dd)[first, last] gt $vhalf
let steps = abs(high[1, length(high) - 1] - high[0, length(high) - 2])
let edges = mean(steps) * length(steps)
let bits_checked = k - 4
echo "bit_errors = $&errors"
echo "bits = $&bits_checked"
echo "edges = $&edges"
echo "edges_expected = 31"
.endc
.end
