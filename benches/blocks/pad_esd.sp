* pad_esd capacitance and leakage on a driven line
Vdd vdd 0 {vdd}
Vpad vdd_pad 0 {vdd}
Vrx vrx 0 {vdd}

* driver controls from kit cells, data lane at 1 unless mid or park is set
Vdata data_in 0 {vdd}
Vmid mid_in 0 0
Vpark park_in 0 0
Xbd d data_in vdd 0 sg13g2_buf_1
Xbdb d_b data_in vdd 0 sg13g2_inv_1
Xbmid mid mid_in vdd 0 sg13g2_buf_1
Xbpark park park_in vdd 0 sg13g2_buf_1
Xhi hi vdd 0 sg13g2_tiehi
Xlo lo vdd 0 sg13g2_tielo

* data lane driver 20 um from its pads, clock lane at its clock-low level
Xsd d d_b park mid txd_p txd_n vdd 0 tx_sst
Xsc lo hi lo lo txc_p txc_n vdd 0 tx_sst
Xwtdp txd_p 0 cparasitic c=3f
Xwtdn txd_n 0 cparasitic c=3f
Xwtcp txc_p 0 cparasitic c=3f
Xwtcn txc_n 0 cparasitic c=3f

* pad under test on txd_p behind an ammeter, the other seven as in the lane
Vamp txd_p pad 0
Xpad pad vdd_pad 0 pad_esd
Xpdn txd_n vdd 0 pad_esd
Xpcp txc_p vdd 0 pad_esd
Xpcn txc_n vdd 0 pad_esd
Xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
Xprdp rxd_p vdd 0 pad_esd
Xprdn rxd_n vdd 0 pad_esd
Xprcp rxc_p vdd 0 pad_esd
Xprcn rxc_n vdd 0 pad_esd

* front ends 50 um from their pads with their bias cell
Xwrdp rxd_p 0 cparasitic c=7.5f
Xwrdn rxd_n 0 cparasitic c=7.5f
Xwrcp rxc_p 0 cparasitic c=7.5f
Xwrcn rxc_n 0 cparasitic c=7.5f
Iref vrx iref 50u
Xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vrx 0 bias
Xwibd ib_fe_d 0 cparasitic c=15f
Xwibc ib_fe_c 0 cparasitic c=15f
Xfed rxd_p rxd_n hi ib_fe_d dp dn vrx 0 rx_front_end
Xfec rxc_p rxc_n hi ib_fe_c cp cn vrx 0 rx_front_end
Xwdp dp 0 cparasitic c=9f
Xwdn dn 0 cparasitic c=9f
Xwcp cp 0 cparasitic c=6f
Xwcn cn 0 cparasitic c=6f

* small-signal probe current into the line, no DC
Iprobe 0 txd_p dc 0 ac 1m

.control
set num_threads=1

* measure at the high level of data first
op
let supply = v(vdd)
set vsupply = $&supply
let pad_v = v(txd_p)
echo "pad_high_v = $&pad_v"
ac lin 1 1e9 1e9
let pad_cap_high_ff = imag(i(Vamp)/v(txd_p))/(2*pi*1e9)*1e15
echo "pad_cap_high_ff = $&pad_cap_high_ff"

* repeat with the driver at mid, the line's common mode
alter Vmid dc = $vsupply
op
let pad_v = v(txd_p)
let pad_leak_na = i(Vamp)*1e9
let supply_current_na = -i(Vpad)*1e9
echo "pad_mid_v = $&pad_v"
echo "pad_leak_na = $&pad_leak_na"
echo "supply_current_na = $&supply_current_na"
ac lin 1 1e9 1e9
let pad_cap_ff = imag(i(Vamp)/v(txd_p))/(2*pi*1e9)*1e15
echo "pad_cap_ff = $&pad_cap_ff"

* repeat parked
alter Vpark dc = $vsupply
op
let pad_v = v(txd_p)
echo "pad_park_v = $&pad_v"
ac lin 1 1e9 1e9
let pad_cap_0v_ff = imag(i(Vamp)/v(txd_p))/(2*pi*1e9)*1e15
echo "pad_cap_0v_ff = $&pad_cap_0v_ff"
.endc
.end
