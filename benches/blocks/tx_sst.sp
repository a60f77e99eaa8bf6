* tx_sst testbench, PRBS7 at 2 Gb/s through tx_mux2
* supplies, one per block so each is measured alone
vclk vclk 0 {vdd}
vlog vlog 0 {vdd}
vmux vmux 0 {vdd}
vsstd vsstd 0 {vdd}
vsstc vsstc 0 {vdd}
vpad vpad 0 {vdd}
vsr vsr 0 {vdd}
vrx vrx 0 {vdd}

* ck1g and ck1g_b, rising at 1 ns
vs1 s1 0 pulse(0 {vdd} 1n 60p 60p 440p 1n)
vs1b s1b 0 pulse({vdd} 0 1n 60p 60p 440p 1n)
xb1 ck1g s1 vclk 0 sg13g2_buf_4
xb1b ck1g_b s1b vclk 0 sg13g2_buf_4
xw1 ck1g 0 cparasitic c=9f
xw1b ck1g_b 0 cparasitic c=9f

* serialiser stand-ins: PRBS7 slots launched on rising ck1g, then ones from 71.5 ns
va src_a 0 pwl(0n 0 3.53n 0 3.59n {vdd} 4.53n {vdd} 4.59n 0 6.53n 0 6.59n {vdd} 7.53n {vdd} 7.59n 0 9.53n 0 9.59n {vdd} 11.53n {vdd} 11.59n 0 12.53n 0 12.59n {vdd} 14.53n {vdd} 14.59n 0 15.53n 0 15.59n {vdd} 16.53n {vdd} 16.59n 0 17.53n 0 17.59n {vdd} 19.53n {vdd} 19.59n 0 20.53n 0 20.59n {vdd} 24.53n {vdd} 24.59n 0 25.53n 0 25.59n {vdd} 27.53n {vdd} 27.59n 0 30.53n 0 30.59n {vdd} 32.53n {vdd} 32.59n 0 33.53n 0 33.59n {vdd} 34.53n {vdd} 34.59n 0 36.53n 0 36.59n {vdd} 37.53n {vdd} 37.59n 0 38.53n 0 38.59n {vdd} 41.53n {vdd} 41.59n 0 42.53n 0 42.59n {vdd} 45.53n {vdd} 45.59n 0 47.53n 0 47.59n {vdd} 49.53n {vdd} 49.59n 0 51.53n 0 51.59n {vdd} 52.53n {vdd} 52.59n 0 53.53n 0 53.59n {vdd} 54.53n {vdd} 54.59n 0 55.53n 0 55.59n {vdd} 56.53n {vdd} 56.59n 0 57.53n 0 57.59n {vdd} 64.53n {vdd} 64.59n 0 70.53n 0 70.59n {vdd})
vb src_b 0 pwl(0n 0 6.53n 0 6.59n {vdd} 7.53n {vdd} 7.59n 0 12.53n 0 12.59n {vdd} 14.53n {vdd} 14.59n 0 18.53n 0 18.59n {vdd} 19.53n {vdd} 19.59n 0 20.53n 0 20.59n {vdd} 21.53n {vdd} 21.59n 0 24.53n 0 24.59n {vdd} 28.53n {vdd} 28.59n 0 30.53n 0 30.59n {vdd} 31.53n {vdd} 31.59n 0 34.53n 0 34.59n {vdd} 35.53n {vdd} 35.59n 0 36.53n 0 36.59n {vdd} 38.53n {vdd} 38.59n 0 40.53n 0 40.59n {vdd} 43.53n {vdd} 43.59n 0 44.53n 0 44.59n {vdd} 45.53n {vdd} 45.59n 0 46.53n 0 46.59n {vdd} 47.53n {vdd} 47.59n 0 49.53n 0 49.59n {vdd} 54.53n {vdd} 54.59n 0 55.53n 0 55.59n {vdd} 56.53n {vdd} 56.59n 0 60.53n 0 60.59n {vdd} 63.53n {vdd} 63.59n 0 66.53n 0 66.59n {vdd} 67.53n {vdd} 67.59n 0 69.53n 0 69.59n {vdd})
xtie rstb vlog 0 sg13g2_tiehi
xfa in_a in_a_n ck1g src_a rstb vlog 0 sg13g2_dfrbp_1
xfb in_b in_b_n ck1g src_b rstb vlog 0 sg13g2_dfrbp_1
xwa in_a 0 cparasitic c=3f
xwb in_b 0 cparasitic c=3f

* data and clock lane muxes
xmd in_a in_b ck1g ck1g_b dd dd_b vmux 0 tx_mux2
xhi fwd vlog 0 sg13g2_tiehi
xlo zero vlog 0 sg13g2_tielo
xmc fwd zero ck1g ck1g_b cd cd_b vmux 0 tx_mux2
xwdd dd 0 cparasitic c=3f
xwddb dd_b 0 cparasitic c=3f
xwcd cd 0 cparasitic c=3f
xwcdb cd_b 0 cparasitic c=3f

* data lane controls, set only for the operating points of mid and park
vmidin midin 0 pwl(0 0 1 0)
vparkin parkin 0 pwl(0 0 1 0)
vbenin benin 0 pwl(0 {vdd} 1 {vdd})
xbmid mid midin vlog 0 sg13g2_buf_1
xbpark park parkin vlog 0 sg13g2_buf_1
xbben bias_en benin vlog 0 sg13g2_buf_1

* drivers, 20 um to the pads
xsd dd dd_b park mid txd_p txd_n vsstd 0 tx_sst
xsc cd cd_b park zero txc_p txc_n vsstc 0 tx_sst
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

* both front ends 50 um from their pads, biased from the bias cell over 100 um
xwrdp rxd_p 0 cparasitic c=7.5f
xwrdn rxd_n 0 cparasitic c=7.5f
xwrcp rxc_p 0 cparasitic c=7.5f
xwrcn rxc_n 0 cparasitic c=7.5f
iref vrx iref 50u
xbias iref bias_en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vrx 0 bias
xwibd ib_fe_d 0 cparasitic c=15f
xwibc ib_fe_c 0 cparasitic c=15f
xfed rxd_p rxd_n bias_en ib_fe_d dp dn vrx 0 rx_front_end
xfec rxc_p rxc_n bias_en ib_fe_c cp cn vrx 0 rx_front_end
xwdp dp 0 cparasitic c=9f
xwdn dn 0 cparasitic c=9f
xwcp cp 0 cparasitic c=6f
xwcn cn 0 cparasitic c=6f

* unloaded copy for output resistance and the mid level
vrd rd 0 {vdd}
vrdb rdb 0 0
vrpark rpark 0 0
vrmid rmid 0 0
irp rp 0 0
irn 0 rn 0
xsr rd rdb rpark rmid rp rn vsr 0 tx_sst

.control
set num_threads=1
echo "tx_sst: output resistance and mid level on the unloaded copy"
op
let vsup = v(vsr)
set vsupply = $&vsup
dc irp 0 6m 3m
let r_up = (v(rp)[0] - v(rp)[2]) / 6m
echo "r_up_ohm = $&r_up"
dc irn 0 6m 3m
let r_down = (v(rn)[2] - v(rn)[0]) / 6m
echo "r_down_ohm = $&r_down"
alter vrmid dc = $vsupply
dc irp -1m 1m 1m
let r_mid_p = (v(rp)[0] - v(rp)[2]) / 2m
let v_mid_p = v(rp)[1]
echo "r_mid_p_ohm = $&r_mid_p"
echo "v_mid_p_open = $&v_mid_p"
dc irn -1m 1m 1m
let r_mid_n = (v(rn)[2] - v(rn)[0]) / 2m
let v_mid_n = v(rn)[1]
echo "r_mid_n_ohm = $&r_mid_n"
echo "v_mid_n_open = $&v_mid_n"
alter vrmid dc = 0

* loaded mid level and supply, at the operating point with mid held
alter @vmidin[pwl] = [ 0 $vsupply 1 $vsupply ]
op
let v_mid_p = v(txd_p)
let v_mid_n = v(txd_n)
let v_mid_diff = 1000 * (v_mid_p - v_mid_n)
let p_mid = -1000 * $vsupply * i(vsstd)
echo "v_mid_p_loaded = $&v_mid_p"
echo "v_mid_n_loaded = $&v_mid_n"
echo "v_mid_diff_mv = $&v_mid_diff"
echo "sst_mid_mw = $&p_mid"

* parked with the receiver unbiased, as in idle
alter @vparkin[pwl] = [ 0 $vsupply 1 $vsupply ]
alter @vbenin[pwl] = [ 0 0 1 0 ]
op
let v_park_p = v(txd_p)
let v_park_n = v(txd_n)
let i_park_ua = -1e6 * i(vsstd)
echo "park_current_ua = $&i_park_ua"
echo "v_park_p = $&v_park_p"
echo "v_park_n = $&v_park_n"
alter @vmidin[pwl] = [ 0 0 1 0 ]
alter @vparkin[pwl] = [ 0 0 1 0 ]
alter @vbenin[pwl] = [ 0 $vsupply 1 $vsupply ]

* The step is held to 20 ps, as in the lane, because at 4 ps the channel made this run cost 11 CPU minutes.
echo "tx_sst: PRBS7 transient, 76 ns"
tran 4p 76n 0 20p

* supply power over the 128 PRBS bits, then in a long run of ones
* The channel's loss makes the line current depend on the pattern, so the pre-drivers are not
* separated from the legs here.
meas tran i_mux avg i(vmux) from=3.5n to=67.5n
meas tran i_sstd avg i(vsstd) from=3.5n to=67.5n
meas tran i_sstc avg i(vsstc) from=3.5n to=67.5n
meas tran i_dc avg i(vsstd) from=73n to=75n
let p_mux = -1000 * $vsupply * i_mux
let p_data = -1000 * $vsupply * i_sstd
let p_clock = -1000 * $vsupply * i_sstc
let p_dc = -1000 * $vsupply * i_dc
let p_both = p_data + p_clock
echo "mux_pair_mw = $&p_mux"
echo "sst_data_mw = $&p_data"
echo "sst_clock_mw = $&p_clock"
echo "sst_both_mw = $&p_both"
echo "sst_dc_each_mw = $&p_dc"

* differential 20-80 % rise time at one edge, swing about +/-0.63 V
let vdiff = v(txd_p) - v(txd_n)
meas tran t20 when vdiff=-0.38 rise=1 td=20n
meas tran t80 when vdiff=0.38 rise=1 td=$&t20
let rise_ps = 1e12 * (t80 - t20)
echo "rise_20_80_ps = $&rise_ps"

* eye at the pads over bits 4 to 131, phases 200 to 1396 ps after the ck1g source edge
linearize v(txd_p) v(txd_n)
let vd = v(txd_p) - v(txd_n)
compose bits values 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0
let top = vector(300) * 0 + 10
let bot = vector(300) * 0 - 10
let k = 0
while k < 128
  let base = floor((3.73n + k * 0.5n) / 4p + 0.5)
  let sl = vd[base, base + 299]
  if bits[k] gt 0.5
    let top = (top + sl - abs(top - sl)) / 2
  else
    let bot = (bot + sl + abs(bot - sl)) / 2
  end
  let k = k + 1
end
let open = top - bot
let height = 1000 * vecmax(open)
let inside = (top gt 0) * (bot lt 0)
let width = 4 * mean(inside) * length(inside)
let best = 0
let j = 0
while j < 300
  if open[j] ge vecmax(open)
    let best = 200 + 4 * j
  end
  let j = j + 1
end
echo "eye_height_mv = $&height"
echo "eye_width_ps = $&width"
echo "eye_centre_ps = $&best"
echo "eye_bits = $&k"
.endc
.end
