* rx_front_end operating point and line-to-output transfer

* supplies
vfe vfe 0 {vdd}
vsl vsl 0 {vdd}
vbias vbias 0 {vdd}
vlog vlog 0 {vdd}

* bench reference current into the bias cell, 100 um bias lines
iiref vbias iref 50u
xbias iref en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vbias 0 bias
xw_ibd ib_fe_d 0 cparasitic c=15f
xw_ibl ib_lvl 0 cparasitic c=15f

* enable and codes from kit tie cells
xtie en vlog 0 sg13g2_tiehi
xtie_lo lo vlog 0 sg13g2_tielo

* SST driver at its mid level, 50 ohm per side, 1 V differential AC
vlp lp 0 dc {vdd/2} ac 0.5
vln ln 0 dc {vdd/2} ac -0.5
rlp lp in_p 50
rln ln in_n 50

* receive pads and 50 um of wire
xpad1 in_p vlog 0 pad_esd
xpad2 in_n vlog 0 pad_esd
xw1 in_p 0 cparasitic c=7.5f
xw2 in_n 0 cparasitic c=7.5f

* data path: front end, four slicers with trims at code 16, level code 32, clocks held low
xdata in_p in_n en ib_fe_d ib_lvl lo lo lo lo
+ lo lo lo lo en lo lo lo lo en lo lo lo lo en lo lo lo lo en
+ lo lo lo lo lo en sde sdo see seo vfe vsl 0 rx_data
xq1 q_de sde vlog 0 sg13g2_inv_1
xq2 q_do sdo vlog 0 sg13g2_inv_1
xq3 q_ee see vlog 0 sg13g2_inv_1
xq4 q_eo seo vlog 0 sg13g2_inv_1

* clock lane: front end, polyphase filter and interpolator at code 0
vck vck 0 {vdd}
vcp cp 0 dc {vdd/2} ac 0.5
vcn cn 0 dc {vdd/2} ac -0.5
rcp cp rxc_p 50
rcn cn rxc_n 50
xpad3 rxc_p vlog 0 pad_esd
xpad4 rxc_n vlog 0 pad_esd
xw3 rxc_p 0 cparasitic c=7.5f
xw4 rxc_n 0 cparasitic c=7.5f
xw_ibc ib_fe_c 0 cparasitic c=15f
xclk rxc_p rxc_n en ib_fe_c ib_pp ib_pib ib_pi ib_pob en lo
+ en lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
* both data offsets at 64, the zero-offset code
+ lo lo lo lo lo lo en lo lo lo lo lo lo en
+ ck_de ck_do ck_ee ck_eo ck_div vck vck vck vck 0 rx_clock

.include top/rx.spice

.control
set num_threads=1

* operating point
op
let ib_v = v(ib_fe_d)
let src_v = v(xdata.xfe.src_p)
let gate_v = v(xdata.xfe.vgate)
let line_ua = -i(vlp) * 1e6
let cg_ua = @n.xdata.xfe.xmcp.nsg13_lv_nmos[ids] * 1e6
let sink_ua = @n.xdata.xfe.xmsp.nsg13_lv_nmos[ids] * 1e6
let load_ua = @n.xdata.xfe.xmlp.nsg13_lv_pmos[ids] * 1e6
let out_cm_v = (v(xdata.dp) + v(xdata.dn)) / 2
let vref_v = v(xdata.xfe.vref)
let idd_ma = -i(vfe) * 1e3
let power_mw = idd_ma * v(vfe)
echo "ib_v = $&ib_v"
echo "src_v = $&src_v"
echo "gate_v = $&gate_v"
echo "line_ua = $&line_ua"
echo "cg_ua = $&cg_ua"
echo "sink_ua = $&sink_ua"
echo "load_ua = $&load_ua"
echo "out_cm_v = $&out_cm_v"
echo "vref_v = $&vref_v"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"

* transfer from the line differential voltage at the pins
ac dec 50 1e6 20e9
let h = vdb(xdata.dp, xdata.dn) - vdb(in_p, in_n)
meas ac gain_lf_db find h at=10e6
meas ac gain_1g_db find h at=1e9
meas ac gain_peak_db max h
let peaking_1g_db = gain_1g_db - gain_lf_db
let peaking_max_db = gain_peak_db - gain_lf_db

* find the peak frequency
let hmax = h[0]
let fpeak = 0
let j = 0
while j < length(h)
  if h[j] > hmax
    let hmax = h[j]
    let fpeak = real(frequency[j])
  end
  let j = j + 1
end
let fpeak_ghz = fpeak / 1e9
echo "peaking_1g_db = $&peaking_1g_db"
echo "peaking_max_db = $&peaking_max_db"
echo "fpeak_ghz = $&fpeak_ghz"

* clock lane at 1 GHz, pins to front end and front end to interpolator inputs
let hc = vdb(xclk.cp, xclk.cn) - vdb(rxc_p, rxc_n)
let hpib = vdb(xclk.ai_p, xclk.ai_n) - vdb(xclk.cp, xclk.cn)
meas ac clock_fe_1g_db find hc at=1e9
meas ac clock_buffer_1g_db find hpib at=1e9
.endc
.end
