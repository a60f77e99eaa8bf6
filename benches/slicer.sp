* slicer trim span and middle step through the data front end

* supplies
vfe vfe 0 {vdd}
vsl vsl 0 {vdd}
vdes vdes 0 {vdd}
vbias vbias 0 {vdd}
vlog vlog 0 {vdd}

* bench reference current into the bias cell, 100 um bias lines
iiref vbias iref 50u
xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vbias 0 bias
xw_ibd ib_fe_d 0 cparasitic c=15f
xw_ibl ib_lvl 0 cparasitic c=15f

* static controls from one kit buffer each level
vset_hi set_hi 0 {vdd}
xset_hi hi set_hi vlog 0 sg13g2_buf_1
vset_lo set_lo 0 0
xset_lo lo set_lo vlog 0 sg13g2_buf_1

* trim codes, bits 0 to 3 of a slicer on one net and bit 4 on another, de at 0 and the others at 16
vlow_de low_de_src 0 0
xlow_de low_de low_de_src vlog 0 sg13g2_buf_1
vtop_de top_de_src 0 0
xtop_de top_de top_de_src vlog 0 sg13g2_buf_1
vlow_do low_do_src 0 0
xlow_do low_do low_do_src vlog 0 sg13g2_buf_1
vtop_do top_do_src 0 {vdd}
xtop_do top_do top_do_src vlog 0 sg13g2_buf_1
vlow_ee low_ee_src 0 0
xlow_ee low_ee low_ee_src vlog 0 sg13g2_buf_1
vtop_ee top_ee_src 0 {vdd}
xtop_ee top_ee top_ee_src vlog 0 sg13g2_buf_1
vlow_eo low_eo_src 0 0
xlow_eo low_eo low_eo_src vlog 0 sg13g2_buf_1
vtop_eo top_eo_src 0 {vdd}
xtop_eo top_eo top_eo_src vlog 0 sg13g2_buf_1

* SST at its mid level, 50 ohm per side, differential vd at the source
vlp lp 0 {vdd/2}
vln ln 0 {vdd/2}
rlp lp txd_p 50
rln ln txd_n 50

* pads, and the channel by its DC resistance, 24 sections of 0.198 ohm a line
* The ladder's coupled inductors leave an operating point after a transient
* off its DC solution in ngspice, and the slicer reads a static input only.
xpad1 txd_p vlog 0 pad_esd
xpad2 txd_n vlog 0 pad_esd
rchp txd_p rxd_p 4.752
rchn txd_n rxd_n 4.752
xpad3 rxd_p vlog 0 pad_esd
xpad4 rxd_n vlog 0 pad_esd

* pad to front end, 50 um
xw1 rxd_p 0 cparasitic c=7.5f
xw2 rxd_n 0 cparasitic c=7.5f

* data path: front end, four slicers, level code 0 as during calibration
xdata rxd_p rxd_n hi ib_fe_d ib_lvl ck_de ck_do ck_ee ck_eo
+ low_de low_de low_de low_de top_de low_do low_do low_do low_do top_do
+ low_ee low_ee low_ee low_ee top_ee low_eo low_eo low_eo low_eo top_eo
+ lo lo lo lo lo lo sde sdo see seo vfe vsl 0 rx_data

* the slicer clocks at a 1.5 ns period through kit buffers, de and ee first, do and eo resting in precharge
vck ck_src 0 pulse(0 {vdd} 0.98n 40p 40p 0.46n 1.5n)
vcko cko_src 0 pulse(0 0 0.98n 40p 40p 0.46n 1.5n)
xck_de ck_de ck_src vlog 0 sg13g2_buf_4
xck_ee ck_ee ck_src vlog 0 sg13g2_buf_4
xck_do ck_do cko_src vlog 0 sg13g2_buf_4
xck_eo ck_eo cko_src vlog 0 sg13g2_buf_4
xw_ck_de ck_de 0 cparasitic c=9f
xw_ck_ee ck_ee 0 cparasitic c=9f
xw_ck_do ck_do 0 cparasitic c=9f
xw_ck_eo ck_eo 0 cparasitic c=9f

* the deserialiser on de, on ck_ee as in the receiver at the zero-offset code, its word clocks static
* do, ee and eo load the front end only
xdes_de sde ck_de ck_ee hi lo hi lo hi dde0 dde1 dde2 dde3 vdes 0 rx_deserialiser

.include top/rx.spice

* 1 Gohm from every node to ground: with the deserialiser on sde, an operating point of the earlier
* deck, which started every decision from rest, found no solution by gmin or source stepping at
* ss_cold without it. At tt the shunt moved the thresholds at codes 0 and 31 by 1.6 and 0.01 mV.
.option noopiter rshunt=1e9

.control
set num_threads=1
set noinit
let failed = 0
let undecided = 0
let steps = 0
let width = 0
let middle = 0
let low = 0
let high = 0
let low_mv = 0
let high_mv = 0
let input = 0
let decided = 0
let plus = 0
let minus = 0
let low_de = 0
let high_de = 0
let low_mv_de = 0
let high_mv_de = 0
let low_do = 0
let high_do = 0
let low_mv_do = 0
let high_mv_do = 0
let low_ee = 0
let high_ee = 0
let low_mv_ee = 0
let high_mv_ee = 0
let low_eo = 0
let high_eo = 0
let low_mv_eo = 0
let high_mv_eo = 0
save xdata.xsde.lat_p xdata.xsde.lat_n xdata.xsdo.lat_p xdata.xsdo.lat_n xdata.xsee.lat_p xdata.xsee.lat_n xdata.xseo.lat_p xdata.xseo.lat_n xdata.dp xdata.dn vlog

* A step holds the line for one period. Its input is read 50 ps before the clock edge, 0.95 ns after
* the line moved, since the front end overshoots a step of the line by about a sixth and settles in
* 2 ns, and its decisions on the latch nodes 0.45 ns after the edge, where the next level is set.
let k = 0
while k < 110
  let at = 0.95e-9 + 1.5e-9 * k
  stop when time = $&at
  let at = 1.45e-9 + 1.5e-9 * k
  stop when time = $&at
  let k = k + 1
end
tran 5p 165n 0 50p
let supply = v(vlog)[0]
let half = supply / 2

* Bisect each slicer's threshold on the line differential at the source, at codes 0, 31 and 15 with
* the other slicers waiting at 16 as during calibration, to 37.5 mV at the source at the ends of the
* trim, from 0 to -1.2 V at code 0 and to +1.2 V at 31, and to 4.7 mV at 15 from +/-1.2 V.

* de at code 0
* the run stands at the first reading of the line at rest, so it skips a period
let plus = half - 0.3
let minus = half + 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
resume
let low = -1.2
let high = 0
let width = 1.2
let middle = -0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsde.lat_n)[length(time) - 1] - v(xdata.xsde.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of de at code 0 ended at the edge of its range"
  let failed = failed + 1
end
let de_0 = (low_mv + high_mv) / 2
echo "de at code 0: $&de_0 mV at the slicer inputs"

* de at code 31
alter vlow_de dc = $&supply
alter vtop_de dc = $&supply
let plus = half + 0.3
let minus = half - 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
let low = 0
let high = 1.2
let width = 1.2
let middle = 0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsde.lat_n)[length(time) - 1] - v(xdata.xsde.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of de at code 31 ended at the edge of its range"
  let failed = failed + 1
end
let de_31 = (low_mv + high_mv) / 2
echo "de at code 31: $&de_31 mV at the slicer inputs"

* de at code 15
alter vlow_de dc = $&supply
alter vtop_de dc = 0
alter vlp dc = $&half
alter vln dc = $&half
resume
let low = -1.2
let high = 1.2
let width = 2.4
let middle = 0
while width > 0.0047
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsde.lat_n)[length(time) - 1] - v(xdata.xsde.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0047
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of de at code 15 ended at the edge of its range"
  let failed = failed + 1
end
let de_15 = (low_mv + high_mv) / 2
echo "de at code 15: $&de_15 mV at the slicer inputs"
alter vlow_de dc = 0
alter vtop_de dc = $&supply

* ee at code 0
alter vlow_ee dc = 0
alter vtop_ee dc = 0
let plus = half - 0.3
let minus = half + 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
let low = -1.2
let high = 0
let width = 1.2
let middle = -0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsee.lat_n)[length(time) - 1] - v(xdata.xsee.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of ee at code 0 ended at the edge of its range"
  let failed = failed + 1
end
let ee_0 = (low_mv + high_mv) / 2
echo "ee at code 0: $&ee_0 mV at the slicer inputs"

* ee at code 31
alter vlow_ee dc = $&supply
alter vtop_ee dc = $&supply
let plus = half + 0.3
let minus = half - 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
let low = 0
let high = 1.2
let width = 1.2
let middle = 0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsee.lat_n)[length(time) - 1] - v(xdata.xsee.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of ee at code 31 ended at the edge of its range"
  let failed = failed + 1
end
let ee_31 = (low_mv + high_mv) / 2
echo "ee at code 31: $&ee_31 mV at the slicer inputs"

* ee at code 15
alter vlow_ee dc = $&supply
alter vtop_ee dc = 0
alter vlp dc = $&half
alter vln dc = $&half
resume
let low = -1.2
let high = 1.2
let width = 2.4
let middle = 0
while width > 0.0047
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsee.lat_n)[length(time) - 1] - v(xdata.xsee.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0047
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of ee at code 15 ended at the edge of its range"
  let failed = failed + 1
end
let ee_15 = (low_mv + high_mv) / 2
echo "ee at code 15: $&ee_15 mV at the slicer inputs"
alter vlow_ee dc = 0
alter vtop_ee dc = $&supply

* de and ee at code 16 in one search, one after the other, each step narrowing both brackets where
* they hold its level
alter vlp dc = $&half
alter vln dc = $&half
resume
let low_de = -1.2
let high_de = 1.2
let low_ee = -1.2
let high_ee = 1.2
let width = 2.4
let middle = 0
while width > 0.0047
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  if middle > low_de & middle < high_de
    let decided = v(xdata.xsde.lat_n)[length(time) - 1] - v(xdata.xsde.lat_p)[length(time) - 1]
    if abs(decided) < 0.1
      let undecided = undecided + 1
    end
    if decided > 0
      let high_de = middle
      let high_mv_de = input
    else
      let low_de = middle
      let low_mv_de = input
    end
  end
  if middle > low_ee & middle < high_ee
    let decided = v(xdata.xsee.lat_n)[length(time) - 1] - v(xdata.xsee.lat_p)[length(time) - 1]
    if abs(decided) < 0.1
      let undecided = undecided + 1
    end
    if decided > 0
      let high_ee = middle
      let high_mv_ee = input
    else
      let low_ee = middle
      let low_mv_ee = input
    end
  end
  let steps = steps + 1
  let width = 0
  if high_ee - low_ee > 0.0047
    let width = high_ee - low_ee
    let middle = (low_ee + high_ee) / 2
  end
  if high_de - low_de > 0.0047
    let width = high_de - low_de
    let middle = (low_de + high_de) / 2
  end
  if width > 0.0047
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high_de > 1.19 | low_de < -1.19
  echo "error: the search of de at code 16 ended at the edge of its range"
  let failed = failed + 1
end
let de_16 = (low_mv_de + high_mv_de) / 2
echo "de at code 16: $&de_16 mV at the slicer inputs"
if high_ee > 1.19 | low_ee < -1.19
  echo "error: the search of ee at code 16 ended at the edge of its range"
  let failed = failed + 1
end
let ee_16 = (low_mv_ee + high_mv_ee) / 2
echo "ee at code 16: $&ee_16 mV at the slicer inputs"

* do at code 0

* clock do and eo in place of de and ee
alter @vck[pulse] = [ 0 0 0.98n 40p 40p 0.46n 1.5n ]
alter @vcko[pulse] = [ 0 $&supply 0.98n 40p 40p 0.46n 1.5n ]
* the first decision after a long rest in precharge is not taken, so the run skips a period
alter vlow_do dc = 0
alter vtop_do dc = 0
let plus = half - 0.3
let minus = half + 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
resume
resume
let low = -1.2
let high = 0
let width = 1.2
let middle = -0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsdo.lat_n)[length(time) - 1] - v(xdata.xsdo.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of do at code 0 ended at the edge of its range"
  let failed = failed + 1
end
let do_0 = (low_mv + high_mv) / 2
echo "do at code 0: $&do_0 mV at the slicer inputs"

* do at code 31
alter vlow_do dc = $&supply
alter vtop_do dc = $&supply
let plus = half + 0.3
let minus = half - 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
let low = 0
let high = 1.2
let width = 1.2
let middle = 0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsdo.lat_n)[length(time) - 1] - v(xdata.xsdo.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of do at code 31 ended at the edge of its range"
  let failed = failed + 1
end
let do_31 = (low_mv + high_mv) / 2
echo "do at code 31: $&do_31 mV at the slicer inputs"

* do at code 15
alter vlow_do dc = $&supply
alter vtop_do dc = 0
alter vlp dc = $&half
alter vln dc = $&half
resume
let low = -1.2
let high = 1.2
let width = 2.4
let middle = 0
while width > 0.0047
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xsdo.lat_n)[length(time) - 1] - v(xdata.xsdo.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0047
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of do at code 15 ended at the edge of its range"
  let failed = failed + 1
end
let do_15 = (low_mv + high_mv) / 2
echo "do at code 15: $&do_15 mV at the slicer inputs"
alter vlow_do dc = 0
alter vtop_do dc = $&supply

* eo at code 0
alter vlow_eo dc = 0
alter vtop_eo dc = 0
let plus = half - 0.3
let minus = half + 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
let low = -1.2
let high = 0
let width = 1.2
let middle = -0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xseo.lat_n)[length(time) - 1] - v(xdata.xseo.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of eo at code 0 ended at the edge of its range"
  let failed = failed + 1
end
let eo_0 = (low_mv + high_mv) / 2
echo "eo at code 0: $&eo_0 mV at the slicer inputs"

* eo at code 31
alter vlow_eo dc = $&supply
alter vtop_eo dc = $&supply
let plus = half + 0.3
let minus = half - 0.3
alter vlp dc = $&plus
alter vln dc = $&minus
resume
let low = 0
let high = 1.2
let width = 1.2
let middle = 0.6
while width > 0.0376
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xseo.lat_n)[length(time) - 1] - v(xdata.xseo.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0376
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of eo at code 31 ended at the edge of its range"
  let failed = failed + 1
end
let eo_31 = (low_mv + high_mv) / 2
echo "eo at code 31: $&eo_31 mV at the slicer inputs"

* eo at code 15
alter vlow_eo dc = $&supply
alter vtop_eo dc = 0
alter vlp dc = $&half
alter vln dc = $&half
resume
let low = -1.2
let high = 1.2
let width = 2.4
let middle = 0
while width > 0.0047
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  let decided = v(xdata.xseo.lat_n)[length(time) - 1] - v(xdata.xseo.lat_p)[length(time) - 1]
  if abs(decided) < 0.1
    let undecided = undecided + 1
  end
  if decided > 0
    let high = middle
    let high_mv = input
  else
    let low = middle
    let low_mv = input
  end
  let width = high - low
  let middle = (low + high) / 2
  let steps = steps + 1
  if width > 0.0047
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high > 1.19 | low < -1.19
  echo "error: the search of eo at code 15 ended at the edge of its range"
  let failed = failed + 1
end
let eo_15 = (low_mv + high_mv) / 2
echo "eo at code 15: $&eo_15 mV at the slicer inputs"
alter vlow_eo dc = 0
alter vtop_eo dc = $&supply

* do and eo at code 16 in one search, one after the other, each step narrowing both brackets where
* they hold its level
alter vlp dc = $&half
alter vln dc = $&half
resume
let low_do = -1.2
let high_do = 1.2
let low_eo = -1.2
let high_eo = 1.2
let width = 2.4
let middle = 0
while width > 0.0047
  let input = (v(xdata.dp)[length(time) - 1] - v(xdata.dn)[length(time) - 1]) * 1000
  resume
  if middle > low_do & middle < high_do
    let decided = v(xdata.xsdo.lat_n)[length(time) - 1] - v(xdata.xsdo.lat_p)[length(time) - 1]
    if abs(decided) < 0.1
      let undecided = undecided + 1
    end
    if decided > 0
      let high_do = middle
      let high_mv_do = input
    else
      let low_do = middle
      let low_mv_do = input
    end
  end
  if middle > low_eo & middle < high_eo
    let decided = v(xdata.xseo.lat_n)[length(time) - 1] - v(xdata.xseo.lat_p)[length(time) - 1]
    if abs(decided) < 0.1
      let undecided = undecided + 1
    end
    if decided > 0
      let high_eo = middle
      let high_mv_eo = input
    else
      let low_eo = middle
      let low_mv_eo = input
    end
  end
  let steps = steps + 1
  let width = 0
  if high_eo - low_eo > 0.0047
    let width = high_eo - low_eo
    let middle = (low_eo + high_eo) / 2
  end
  if high_do - low_do > 0.0047
    let width = high_do - low_do
    let middle = (low_do + high_do) / 2
  end
  if width > 0.0047
    let plus = half + middle / 2
    let minus = half - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    resume
  end
end
if high_do > 1.19 | low_do < -1.19
  echo "error: the search of do at code 16 ended at the edge of its range"
  let failed = failed + 1
end
let do_16 = (low_mv_do + high_mv_do) / 2
echo "do at code 16: $&do_16 mV at the slicer inputs"
if high_eo > 1.19 | low_eo < -1.19
  echo "error: the search of eo at code 16 ended at the edge of its range"
  let failed = failed + 1
end
let eo_16 = (low_mv_eo + high_mv_eo) / 2
echo "eo at code 16: $&eo_16 mV at the slicer inputs"
echo "$&steps steps"

* print the figures only when every search closed
if undecided > 0
  echo "warning: $&undecided decisions had under 0.1 V on the latch at the read time"
end
if failed = 0
  let span = 1000
  let mid_step = 1000
  let step_mv = de_16 - de_15
  echo "de_code0_mv = $&de_0"
  echo "de_code31_mv = $&de_31"
  echo "de_step_mv = $&step_mv"
  if de_31 < span
    let span = de_31
  end
  if -de_0 < span
    let span = -de_0
  end
  if step_mv < mid_step
    let mid_step = step_mv
  end
  let step_mv = do_16 - do_15
  echo "do_code0_mv = $&do_0"
  echo "do_code31_mv = $&do_31"
  echo "do_step_mv = $&step_mv"
  if do_31 < span
    let span = do_31
  end
  if -do_0 < span
    let span = -do_0
  end
  if step_mv < mid_step
    let mid_step = step_mv
  end
  let step_mv = ee_16 - ee_15
  echo "ee_code0_mv = $&ee_0"
  echo "ee_code31_mv = $&ee_31"
  echo "ee_step_mv = $&step_mv"
  if ee_31 < span
    let span = ee_31
  end
  if -ee_0 < span
    let span = -ee_0
  end
  if step_mv < mid_step
    let mid_step = step_mv
  end
  let step_mv = eo_16 - eo_15
  echo "eo_code0_mv = $&eo_0"
  echo "eo_code31_mv = $&eo_31"
  echo "eo_step_mv = $&step_mv"
  if eo_31 < span
    let span = eo_31
  end
  if -eo_0 < span
    let span = -eo_0
  end
  if step_mv < mid_step
    let mid_step = step_mv
  end
  echo "trim_span_mv = $&span"
  echo "trim_mid_step_mv = $&mid_step"
else
  echo "error: $&failed searches did not close, no figures"
end
.endc
.end
