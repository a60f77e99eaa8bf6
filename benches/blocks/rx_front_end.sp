* rx_front_end PRBS7 eye through the 12 mm channel

* supplies, the data front end on its own source
vfe vfe 0 {vdd}
vck vck 0 {vdd}
vlog vlog 0 {vdd}

* bench reference current into the bias cell, 100 um bias lines
vbias vbias 0 {vdd}
iiref vbias iref 50u
xbias iref en ibd ibc ib_pp ib_pib ib_pi ib_pob ib_lvl vbias 0 bias
xwbd ibd 0 cparasitic c=15f
xwbc ibc 0 cparasitic c=15f
xwpp ib_pp 0 cparasitic c=15f
xwpib ib_pib 0 cparasitic c=15f
xwlvl ib_lvl 0 cparasitic c=15f

* enable, trims at code 16 and level code 32 from kit tie cells
xtie en vlog 0 sg13g2_tiehi
xtie_lo lo vlog 0 sg13g2_tielo

* data: PRBS7 at 2 Gb/s, 0 to 1.2 V, 40 ps 20-80 % edges, 50 ohm per side
vdp dp 0 pwl(
+ 0p 0 3000p 0 3067p 1.2 3500p 1.2 3567p 0 6000p 0 6067p 1.2 7000p 1.2
+ 7067p 0 9000p 0 9067p 1.2 9500p 1.2 9567p 0 10000p 0 10067p 1.2 10500p 1.2
+ 10567p 0 12000p 0 12067p 1.2 14000p 1.2 14067p 0 15000p 0 15067p 1.2 15500p 1.2
+ 15567p 0 17000p 0 17067p 1.2 17500p 1.2 17567p 0 18000p 0 18067p 1.2 19000p 1.2
+ 19067p 0 20000p 0 20067p 1.2 21500p 1.2 21567p 0 22000p 0 22067p 1.2 22500p 1.2
+ 22567p 0 23000p 0 23067p 1.2 23500p 1.2 23567p 0 24500p 0 24567p 1.2 27000p 1.2
+ 27067p 0 27500p 0 27567p 1.2 28000p 1.2 28067p 0 30000p 0 30067p 1.2 31500p 1.2
+ 31567p 0 33000p 0 33067p 1.2 33500p 1.2 33567p 0 34500p 0 34567p 1.2 35000p 1.2
+ 35067p 0 36000p 0 36067p 1.2 37000p 1.2 37067p 0 37500p 0 37567p 1.2 38500p 1.2
+ 38567p 0 39000p 0 39067p 1.2 39500p 1.2 39567p 0 40000p 0 40067p 1.2 41000p 1.2
+ 41067p 0 41500p 0 41567p 1.2 43500p 1.2 43567p 0 44000p 0 44067p 1.2 45000p 1.2
+ 45067p 0 46500p 0 46567p 1.2 47500p 1.2 47567p 0 48000p 0 48067p 1.2 48500p 1.2
+ 48567p 0 49500p 0 49567p 1.2 50000p 1.2 50067p 0 50500p 0 50567p 1.2 52000p 1.2
+ 52067p 0 52500p 0 52567p 1.2 54000p 1.2 54067p 0 55000p 0 55067p 1.2 56000p 1.2
+ 56067p 0 57000p 0 57067p 1.2 57500p 1.2 57567p 0 58000p 0 58067p 1.2 58500p 1.2
+ 58567p 0 59000p 0 59067p 1.2 59500p 1.2 59567p 0 60000p 0 60067p 1.2 63500p 1.2
+ 63567p 0 66500p 0 66567p 1.2 67000p 1.2 67067p 0 69500p 0 69567p 1.2 70500p 1.2
+ 70567p 0 72500p 0 72567p 1.2 73000p 1.2 73067p 0 73500p 0 73567p 1.2 74000p 1.2
+ 74067p 0 75500p 0 75567p 1.2 77500p 1.2 77567p 0 78500p 0 78567p 1.2 79000p 1.2
+ 79067p 0)
vdn dn 0 pwl(
+ 0p 1.2 3000p 1.2 3067p 0 3500p 0 3567p 1.2 6000p 1.2 6067p 0 7000p 0
+ 7067p 1.2 9000p 1.2 9067p 0 9500p 0 9567p 1.2 10000p 1.2 10067p 0 10500p 0
+ 10567p 1.2 12000p 1.2 12067p 0 14000p 0 14067p 1.2 15000p 1.2 15067p 0 15500p 0
+ 15567p 1.2 17000p 1.2 17067p 0 17500p 0 17567p 1.2 18000p 1.2 18067p 0 19000p 0
+ 19067p 1.2 20000p 1.2 20067p 0 21500p 0 21567p 1.2 22000p 1.2 22067p 0 22500p 0
+ 22567p 1.2 23000p 1.2 23067p 0 23500p 0 23567p 1.2 24500p 1.2 24567p 0 27000p 0
+ 27067p 1.2 27500p 1.2 27567p 0 28000p 0 28067p 1.2 30000p 1.2 30067p 0 31500p 0
+ 31567p 1.2 33000p 1.2 33067p 0 33500p 0 33567p 1.2 34500p 1.2 34567p 0 35000p 0
+ 35067p 1.2 36000p 1.2 36067p 0 37000p 0 37067p 1.2 37500p 1.2 37567p 0 38500p 0
+ 38567p 1.2 39000p 1.2 39067p 0 39500p 0 39567p 1.2 40000p 1.2 40067p 0 41000p 0
+ 41067p 1.2 41500p 1.2 41567p 0 43500p 0 43567p 1.2 44000p 1.2 44067p 0 45000p 0
+ 45067p 1.2 46500p 1.2 46567p 0 47500p 0 47567p 1.2 48000p 1.2 48067p 0 48500p 0
+ 48567p 1.2 49500p 1.2 49567p 0 50000p 0 50067p 1.2 50500p 1.2 50567p 0 52000p 0
+ 52067p 1.2 52500p 1.2 52567p 0 54000p 0 54067p 1.2 55000p 1.2 55067p 0 56000p 0
+ 56067p 1.2 57000p 1.2 57067p 0 57500p 0 57567p 1.2 58000p 1.2 58067p 0 58500p 0
+ 58567p 1.2 59000p 1.2 59067p 0 59500p 0 59567p 1.2 60000p 1.2 60067p 0 63500p 0
+ 63567p 1.2 66500p 1.2 66567p 0 67000p 0 67067p 1.2 69500p 1.2 69567p 0 70500p 0
+ 70567p 1.2 72500p 1.2 72567p 0 73000p 0 73067p 1.2 73500p 1.2 73567p 0 74000p 0
+ 74067p 1.2 75500p 1.2 75567p 0 77500p 0 77567p 1.2 78500p 1.2 78567p 0 79000p 0
+ 79067p 1.2)
rdp dp txd_p 50
rdn dn txd_n 50

* forwarded clock: 1 GHz on the clock pair, for crosstalk
vcp cp 0 pulse(0 1.2 250p 67p 67p 433p 1n)
vcn cn 0 pulse(1.2 0 250p 67p 67p 433p 1n)
rcp cp txc_p 50
rcn cn txc_n 50

* pads and channel
xpad1 txd_p vlog 0 pad_esd
xpad2 txd_n vlog 0 pad_esd
xpad3 txc_p vlog 0 pad_esd
xpad4 txc_n vlog 0 pad_esd
xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
xpad5 rxd_p vlog 0 pad_esd
xpad6 rxd_n vlog 0 pad_esd
xpad7 rxc_p vlog 0 pad_esd
xpad8 rxc_n vlog 0 pad_esd

* pad to front end, 50 um
xw1 rxd_p 0 cparasitic c=7.5f
xw2 rxd_n 0 cparasitic c=7.5f
xw3 rxc_p 0 cparasitic c=7.5f
xw4 rxc_n 0 cparasitic c=7.5f

* data front end inside the data path: four slicers with their trims, the level DAC
* and 60 um to the slicers
vsl vsl 0 {vdd}
xdata rxd_p rxd_n en ibd ib_lvl ck_de ck_do ck_ee ck_eo
+ lo lo lo lo en lo lo lo lo en lo lo lo lo en lo lo lo lo en
+ lo lo lo lo lo en sde sdo see seo vfe vsl 0 rx_data

* slicer clocks from kit buffers, 1 GHz, the even pair rising 120 ps after a launch
vsck cks 0 pulse(0 {vdd} 120p 40p 40p 460p 1n)
xck_p ckp cks vlog 0 sg13g2_buf_4
xck_n ckn cks vlog 0 sg13g2_inv_4
xck_de ck_de ckp vlog 0 sg13g2_buf_4
xck_ee ck_ee ckp vlog 0 sg13g2_buf_4
xck_do ck_do ckn vlog 0 sg13g2_buf_4
xck_eo ck_eo ckn vlog 0 sg13g2_buf_4
xw_ck1 ck_de 0 cparasitic c=9f
xw_ck2 ck_ee 0 cparasitic c=9f
xw_ck3 ck_do 0 cparasitic c=9f
xw_ck4 ck_eo 0 cparasitic c=9f

* deserialiser inputs stood in by kit inverters
xq1 q_de sde vlog 0 sg13g2_inv_1
xq2 q_do sdo vlog 0 sg13g2_inv_1
xq3 q_ee see vlog 0 sg13g2_inv_1
xq4 q_eo seo vlog 0 sg13g2_inv_1

* clock front end into the polyphase filter over 40 um, then the input buffer with
* an estimated interpolator input
xfc rxc_p rxc_n en ibc ck_p ck_n vck 0 rx_front_end
xw7 ck_p 0 cparasitic c=6f
xw8 ck_n 0 cparasitic c=6f
xpp ck_p ck_n ib_pp i_p i_n q_p q_n vck 0 rx_polyphase
xw_ip i_p 0 cparasitic c=3f
xw_in i_n 0 cparasitic c=3f
xw_qp q_p 0 cparasitic c=3f
xw_qn q_n 0 cparasitic c=3f
xpib i_p i_n q_p q_n ib_pib ai_p ai_n aq_p aq_n vck 0 pi_input_buffer
xw_aip ai_p 0 cparasitic c=53f
xw_ain ai_n 0 cparasitic c=53f
xw_aqp aq_p 0 cparasitic c=53f
xw_aqn aq_n 0 cparasitic c=53f

.include top/rx.spice

.control
set num_threads=1

* PRBS7 run
save v(vfe) v(xdata.dp) v(xdata.dn) v(dp) i(vfe)
tran 5p 77n 0 5p
meas tran idd_avg avg i(vfe) from=10n to=77n
let outcm = (v(xdata.dp) + v(xdata.dn)) / 2
meas tran cm_avg avg outcm from=10n to=77n
let idd_ma = -idd_avg * 1e3
let power_mw = idd_ma * v(vfe)[0]
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
echo "out_cm_v = $&cm_avg"

* eye over bits 20 to 146 on a 5 ps grid, 100 points a UI, sampled up to 2 UI after each launch
linearize v(xdata.dp) v(xdata.dn) v(dp)
let vd = v(xdata.dp) - v(xdata.dn)
let src = v(dp)
let np = 200
let himin = vector(np) * 0 + 10
let lomax = vector(np) * 0 - 10
let hisum = vector(np) * 0
let losum = vector(np) * 0
let nhi = 0
let nlo = 0
let k = 20
while k < 147
  let first = k * 100
  let last = first + np - 1
  let s = vd[first,last]
  if src[first + 50] > 0.6
    let himin = (himin + s - abs(himin - s)) / 2
    let hisum = hisum + s
    let nhi = nhi + 1
  else
    let lomax = (lomax + s + abs(lomax - s)) / 2
    let losum = losum + s
    let nlo = nlo + 1
  end
  let k = k + 1
end
let height = himin - lomax
let eye_mv = vecmax(height) * 1e3
let open = (himin gt 0) * (lomax lt 0)
let eye_ui = mean(open) * np / 100
let cursor = (hisum / nhi - losum / nlo) / 2
let best = 0
let j = 0
while j < np
  if height[j] >= vecmax(height)
    let best = j
  end
  let j = j + 1
end
let phase_ps = best * 5
let cursor_mv = cursor[best] * 1e3
let bits = nhi + nlo
echo "eye_bits = $&bits"
echo "eye_height_mv = $&eye_mv"
echo "eye_width_ui = $&eye_ui"
echo "eye_phase_ps = $&phase_ps"
echo "main_cursor_mv = $&cursor_mv"
.endc
.end
