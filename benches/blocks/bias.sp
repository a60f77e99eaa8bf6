* bias testbench
vddb vddb 0 {vdd}
vddlog vddlog 0 {vdd}
vrx vrx 0 {vdd}
vsst vsst 0 {vdd}

* bench reference current
iref vddb iref 50u

* bias_en from a kit inverter, rising at 40 ns
ven enin 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
xen en enin vddlog 0 sg13g2_inv_1

xbias iref en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vddb 0 bias

* route each line over 100 um to an ammeter at its block's pin
xw_fe_d ib_fe_d 0 cparasitic c=15f
xw_fe_c ib_fe_c 0 cparasitic c=15f
xw_pp ib_pp 0 cparasitic c=15f
xw_pib ib_pib 0 cparasitic c=15f
xw_pi ib_pi 0 cparasitic c=15f
xw_pob ib_pob 0 cparasitic c=15f
xw_lvl ib_lvl 0 cparasitic c=15f
vamp_fe_d ib_fe_d fe_d 0
vamp_fe_c ib_fe_c fe_c 0
vamp_pp ib_pp pp 0
vamp_pib ib_pib pib 0
vamp_pi ib_pi pi 0
vamp_pob ib_pob pob 0
vamp_lvl ib_lvl lvl 0

* tie the static controls with kit cells: interpolator code 0, output buffer parked, level code 0
xhi hi vddlog 0 sg13g2_tiehi
xlo lo vddlog 0 sg13g2_tielo

* drive both lines from the SST drivers, which leave park with bias_en as at wake step 0
xsd lo hi en_b lo txd_p txd_n vsst 0 tx_sst
xsc lo hi en_b lo txc_p txc_n vsst 0 tx_sst
xenb en_b en vddlog 0 sg13g2_inv_1
xwtdp txd_p 0 cparasitic c=3f
xwtdn txd_n 0 cparasitic c=3f
xwtcp txc_p 0 cparasitic c=3f
xwtcn txc_n 0 cparasitic c=3f
xpdp txd_p vrx 0 pad_esd
xpdn txd_n vrx 0 pad_esd
xpcp txc_p vrx 0 pad_esd
xpcn txc_n vrx 0 pad_esd
xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
xprdp rxd_p vrx 0 pad_esd
xprdn rxd_n vrx 0 pad_esd
xprcp rxc_p vrx 0 pad_esd
xprcn rxc_n vrx 0 pad_esd
xwrdp rxd_p 0 cparasitic c=7.5f
xwrdn rxd_n 0 cparasitic c=7.5f
xwrcp rxc_p 0 cparasitic c=7.5f
xwrcn rxc_n 0 cparasitic c=7.5f

* the blocks that take a bias line, connected as in top/rx.spice
xfed rxd_p rxd_n en fe_d dp dn vrx 0 rx_front_end
xfec rxc_p rxc_n en fe_c cp cn vrx 0 rx_front_end
xpp cp cn pp i_p i_n q_p q_n vrx 0 rx_polyphase
xpib i_p i_n q_p q_n pib ai_p ai_n aq_p aq_n vrx 0 pi_input_buffer
xpi ai_p ai_n aq_p aq_n hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi pi pi_p pi_n vrx 0 pi_core
xpob pi_p pi_n hi pob clk_pi clk_pi_b vrx 0 pi_output_buffer
xlvl lo lo lo lo lo lo lvl lv_p lv_n ref vrx 0 level_dac

* routes between them
xwdp dp 0 cparasitic c=9f
xwdn dn 0 cparasitic c=9f
xwcp cp 0 cparasitic c=6f
xwcn cn 0 cparasitic c=6f
xwip i_p 0 cparasitic c=3f
xwin i_n 0 cparasitic c=3f
xwqp q_p 0 cparasitic c=3f
xwqn q_n 0 cparasitic c=3f
xwaip ai_p 0 cparasitic c=3f
xwain ai_n 0 cparasitic c=3f
xwaqp aq_p 0 cparasitic c=3f
xwaqn aq_n 0 cparasitic c=3f
xwpip pi_p 0 cparasitic c=3f
xwpin pi_n 0 cparasitic c=3f
xwck clk_pi 0 cparasitic c=3f
xwckb clk_pi_b 0 cparasitic c=3f
xwlvp lv_p 0 cparasitic c=9f
xwlvn lv_n 0 cparasitic c=9f
xwref ref 0 cparasitic c=9f

* start the output buffer's hysteresis latch in its parked state
.nodeset v(xpob.c_p)=0 v(xpob.c_n)=1.2

.control
set num_threads=1

* Gear integration, because the trapezoidal rule left a step-to-step ripple of +/-1.5 uA in the
* ammeter currents at ss_cold that read as a branch never settling.
option method=gear
save v(en) i(vddb) i(vamp_fe_d) i(vamp_fe_c) i(vamp_pp) i(vamp_pib) i(vamp_pi) i(vamp_pob) i(vamp_lvl) v(fe_d) v(fe_c) v(pp) v(pib) v(pi) v(pob) v(lvl)
tran 50p 200n 0 1n

* measure the supply current idle and running
meas tran iidle avg i(vddb) from=30n to=39n
meas tran irun avg i(vddb) from=180n to=199n
let idle_ua = -iidle * 1e6
let supply_ua = -irun * 1e6
let power_uw = supply_ua * 1.2
echo "supply_idle_ua = $&idle_ua"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"

* find when en crosses half supply
meas tran ten when v(en)=0.6 rise=1

* check each output, off before en and within 2 % of its final value after it
let worst = 0
let imin = 1
let imax = 0
let offmax = 0
let vlow = 10
let vhigh = 0
foreach out fe_d fe_c pp pib pi pob lvl
  meas tran ioff avg i(vamp_{$out}) from=30n to=39n
  meas tran ifin avg i(vamp_{$out}) from=180n to=199n
  meas tran vpin avg v({$out}) from=180n to=199n
  let band = abs(i(vamp_{$out}) - ifin) gt 0.02 * ifin
  let settle = vecmax(time * band)
  let settle_ns = (settle - ten) * 1e9
  let ifin_ua = ifin * 1e6
  let ioff_na = ioff * 1e9
  echo "$out: current $&ifin_ua uA at $&vpin V, off $&ioff_na nA, settled $&settle_ns ns after en"
  if settle_ns > worst
    let worst = settle_ns
  end
  if ifin_ua < imin * 1e6
    let imin = ifin
  end
  if ifin > imax
    let imax = ifin
  end
  if abs(ioff) > offmax
    let offmax = abs(ioff)
  end
  if vpin < vlow
    let vlow = vpin
  end
  if vpin > vhigh
    let vhigh = vpin
  end
end
let imin_ua = imin * 1e6
let imax_ua = imax * 1e6
let off_na = offmax * 1e9
echo "out_min_ua = $&imin_ua"
echo "out_max_ua = $&imax_ua"
echo "out_off_na = $&off_na"
echo "pin_min_v = $&vlow"
echo "pin_max_v = $&vhigh"
echo "settle_ns = $&worst"
.endc
.end
