* rx_front_end step against summed pulses
.param amp=0 nones=1 tlaunch=2n ui=500p tck=2.12n

* supplies
vtx vtx 0 {vdd}
vfe vfe 0 {vdd}
vsl vsl 0 {vdd}
vbias vbias 0 {vdd}
vlog vlog 0 {vdd}

* bench reference current
iiref vbias iref 50u

* data bits from kit buffers, 50 ps source edges
* amp 0 gives all zeros; else nones ones from tlaunch
vds ds 0 pwl(0 0 {tlaunch} 0 {tlaunch+50p} {amp*vdd}
+ {tlaunch+nones*ui} {amp*vdd} {tlaunch+nones*ui+50p} 0)
vdbs dbs 0 pwl(0 {vdd} {tlaunch} {vdd} {tlaunch+50p} {(1-amp)*vdd}
+ {tlaunch+nones*ui} {(1-amp)*vdd} {tlaunch+nones*ui+50p} {vdd})
xbd d ds vlog 0 sg13g2_buf_4
xbdb d_b dbs vlog 0 sg13g2_buf_4
xw_d d 0 cparasitic c=3f
xw_db d_b 0 cparasitic c=3f

* static controls
xtie_hi hi vlog 0 sg13g2_tiehi
xtie_lo lo vlog 0 sg13g2_tielo

* data driver
xsst d d_b lo lo txd_p txd_n vtx 0 tx_sst

* pads and channel, clock pair quiet and terminated in rppd
xpad1 txd_p vlog 0 pad_esd
xpad2 txd_n vlog 0 pad_esd
xpad3 txc_p vlog 0 pad_esd
xpad4 txc_n vlog 0 pad_esd
xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
xpad5 rxd_p vlog 0 pad_esd
xpad6 rxd_n vlog 0 pad_esd
xpad7 rxc_p vlog 0 pad_esd
xpad8 rxc_n vlog 0 pad_esd
xrt1 txc_p 0 0 rppd w=10u l=1.6u b=0
xrt2 txc_n 0 0 rppd w=10u l=1.6u b=0
xrt3 rxc_p 0 0 rppd w=10u l=1.6u b=0
xrt4 rxc_n 0 0 rppd w=10u l=1.6u b=0

* pad to front end, 50 um
xw1 rxd_p 0 cparasitic c=7.5f
xw2 rxd_n 0 cparasitic c=7.5f

* bias cell, 100 um lines
xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vbias 0 bias
xw_ibd ib_fe_d 0 cparasitic c=15f
xw_ibl ib_lvl 0 cparasitic c=15f

* data path: front end, four slicers with trims at code 16, level code 32
xdata rxd_p rxd_n hi ib_fe_d ib_lvl ck_de ck_do ck_ee ck_eo
+ lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo lo hi sde sdo see seo vfe vsl 0 rx_data

* slicer clocks from kit buffers, 1 GHz
vck cks 0 pulse(0 {vdd} {tck} 40p 40p 460p 1n)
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

* deserialiser inputs as kit inverters, 20 um
xq1 q_de sde vlog 0 sg13g2_inv_1
xq2 q_do sdo vlog 0 sg13g2_inv_1
xq3 q_ee see vlog 0 sg13g2_inv_1
xq4 q_eo seo vlog 0 sg13g2_inv_1
xw_q1 sde 0 cparasitic c=3f
xw_q2 sdo 0 cparasitic c=3f
xw_q3 see 0 cparasitic c=3f
xw_q4 seo 0 cparasitic c=3f

.include top/rx.spice

.control
set num_threads=1

* runs from the all-zeros operating point on a 5 ps grid:
* 0 zeros, 1 a one at an even bit, 2 a one at the next (odd) bit, 3 then 32 ones
foreach r 0 1 2 3
  if $r eq 0
    alterparam amp = 0
  else
    alterparam amp = 1
  end
  if $r eq 3
    alterparam nones = 32
  else
    alterparam nones = 1
  end
  if $r eq 2
    alterparam tlaunch = 2.5n
  else
    alterparam tlaunch = 2n
  end
  reset
  save v(xdata.dp) v(xdata.dn) v(vfe) i(vfe) @n.xdata.xfe.xmcp.nsg13_lv_nmos[ids] @n.xdata.xfe.xmcn.nsg13_lv_nmos[ids]
  tran 5p 24n 0 5p
  linearize
  set p = $curplot
  setplot const
  let vd$r = {$p}.v(xdata.dp) - {$p}.v(xdata.dn)
  let icp$r = {$p}.@n.xdata.xfe.xmcp.nsg13_lv_nmos[ids]
  let icn$r = {$p}.@n.xdata.xfe.xmcn.nsg13_lv_nmos[ids]
  let ife$r = {$p}.i(vfe)
  let vfe$r = {$p}.v(vfe)
end

* pulses and step over 43 UI from the even launch, 100 points a UI
let m = 100
let first = 400
let len = 4300
let last = first + len - 1
let pe = vd1[first,last] - vd0[first,last]
let po = vd2[first + m,last + m] - vd0[first + m,last + m]
let st = vd3[first,last] - vd0[first,last]

* summed pulses, each shifted right by k UI
* ngspice pads the shorter operand with its last element, so a reversed slice plus zeros,
* reversed again, is the pulse delayed with its first sample (zero before the launch) in front
let zero = vector(len) * 0
let sum_even = zero
let sum_pair = zero
let k = 0
while k < 32
  let cut = len - 1 - k * m
  let se = pe[cut,0] + zero
  let so = po[cut,0] + zero
  let sum_even = sum_even + se[len - 1,0]
  if k - 2 * floor(k / 2) eq 0
    let sum_pair = sum_pair + se[len - 1,0]
  else
    let sum_pair = sum_pair + so[len - 1,0]
  end
  let k = k + 1
end

* main cursor, first pre- and post-cursor at the even pulse's peak
let main_cursor_mv = vecmax(pe) * 1e3
let ipk = 0
let j = 0
while j < len
  if pe[j] >= vecmax(pe)
    let ipk = j
  end
  let j = j + 1
end
let peak_ps = ipk * 5
let pre_cursor_mv = pe[ipk - m] * 1e3
let post_cursor_mv = pe[ipk + m] * 1e3

* eye estimate: main less every other cursor, best phase within half a UI of the peak
let eye_mv = -1e3
let ph = ipk - m / 2
while ph < ipk + m / 2
  let c0 = pe[ph]
  let isi = 0
  let c = ph - m
  while c >= 0
    let isi = isi + abs(pe[c])
    let c = c - m
  end
  let c = ph + m
  while c < len
    let isi = isi + abs(pe[c])
    let c = c + m
  end
  if (c0 - isi) * 1e3 > eye_mv
    let eye_mv = (c0 - isi) * 1e3
  end
  let ph = ph + 5
end

* step against summed pulses, each bit's own parity, and the even pulse alone
let superpose_pct = vecmax(abs(st - sum_pair)) / vecmax(pe) * 100
let superpose_one_pulse_pct = vecmax(abs(st - sum_even)) / vecmax(pe) * 100
let step_mv = st[32 * m - 10] * 1e3

* the same at the main cursor's phase only, one sample a UI
let err_cursor = 0
let c = ipk
while c < len
  if abs(st[c] - sum_pair[c]) > err_cursor
    let err_cursor = abs(st[c] - sum_pair[c])
  end
  let c = c + m
end
let superpose_cursor_pct = err_cursor / vecmax(pe) * 100

* common-gate currents at the end of the zeros and of the 32 ones
let izero = first - 10
let ione = first + 32 * m - 10
let cg_p_zeros_ua = icp3[izero] * 1e6
let cg_n_zeros_ua = icn3[izero] * 1e6
let cg_p_ones_ua = icp3[ione] * 1e6
let cg_n_ones_ua = icn3[ione] * 1e6
let cg_min_ua = min(min(cg_p_zeros_ua, cg_n_zeros_ua), min(cg_p_ones_ua, cg_n_ones_ua))
let fe_power_mw = -mean(ife0) * vfe0[0] * 1e3

echo "main_cursor_mv = $&main_cursor_mv"
echo "peak_ps = $&peak_ps"
echo "pre_cursor_mv = $&pre_cursor_mv"
echo "post_cursor_mv = $&post_cursor_mv"
echo "eye_est_mv = $&eye_mv"
echo "step_mv = $&step_mv"
echo "superpose_pct = $&superpose_pct"
echo "superpose_one_pulse_pct = $&superpose_one_pulse_pct"
echo "superpose_cursor_pct = $&superpose_cursor_pct"
echo "cg_p_zeros_ua = $&cg_p_zeros_ua"
echo "cg_n_zeros_ua = $&cg_n_zeros_ua"
echo "cg_p_ones_ua = $&cg_p_ones_ua"
echo "cg_n_ones_ua = $&cg_n_ones_ua"
echo "cg_min_ua = $&cg_min_ua"
echo "fe_power_mw = $&fe_power_mw"
.endc
.end
