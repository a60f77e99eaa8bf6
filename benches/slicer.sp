* slicer trim span through the data front end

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

* trim code of the data slicers, all five bits on one net
vcode code_src 0 0
xcode code code_src vlog 0 sg13g2_buf_1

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

* data path: front end, four slicers, data trims on code, error trims at 16, level code 32
xdata rxd_p rxd_n hi ib_fe_d ib_lvl ck_de lo ck_ee lo
+ code code code code code code code code code code lo lo lo lo hi lo lo lo lo hi
+ lo lo lo lo lo hi sde sdo see seo vfe vsl 0 rx_data

* de and ee clocked together from rest through kit buffers, do and eo held in precharge
vck ck_src 0 pulse(0 {vdd} 50p 40p 40p 1n 2n)
xck_de ck_de ck_src vlog 0 sg13g2_buf_4
xck_ee ck_ee ck_src vlog 0 sg13g2_buf_4
xw_ck_de ck_de 0 cparasitic c=9f
xw_ck_ee ck_ee 0 cparasitic c=9f

* the deserialiser on de, on ck_ee as in the receiver at the zero-offset code, its word clocks static
* do, ee and eo load the front end only, and their outputs are not read
xdes_de sde ck_de ck_ee hi lo hi lo hi dde0 dde1 dde2 dde3 vdes 0 rx_deserialiser

.include top/rx.spice

* 1 Gohm from every node to ground: with the deserialiser on sde, the operating point of the second
* search step found no solution by gmin or source stepping at ss_cold (without it, it did). At tt the shunt moved
* the thresholds at codes 0 and 31 by 1.6 and 0.01 mV, within one step of the search.
.option noopiter rshunt=1e9

.control
set num_threads=1
set noinit
let supply = 0
let failed = 0
let undecided = 0
let low = 0
let high = 0
let low_mv = 0
let high_mv = 0
let middle = 0
let plus = 0
let minus = 0
let step = 0
save xdata.xsde.lat_p xdata.xsde.lat_n xdata.dp xdata.dn vlog

* front end at rest with no line signal
op
let supply = v(vlog)
let fe_cm = (v(xdata.dp) + v(xdata.dn)) / 2
echo "front end: output common mode $&fe_cm V with the line at rest"
destroy all

* search each end of the trim on the line differential at the source, one decision a step
* A step runs from the operating point through one rising clock and reads the latch while the
* clock is still high. The slicer-input differential is the operating point's, at time zero.
foreach code 0 31
  if $code = 0
    alter vcode dc = 0
  else
    alter vcode dc = $&supply
  end
  let low = -0.8
  let high = 0.8
  let low_mv = 0
  let high_mv = 0
  let step = 0
  while step < 9
    let middle = (low + high) / 2
    let plus = supply / 2 + middle / 2
    let minus = supply / 2 - middle / 2
    alter vlp dc = $&plus
    alter vln dc = $&minus
    tran 5p 0.55n 0 20p
    let last = length(time) - 1
    if time[last] < 0.549n
      let failed = failed + 1
    end
    let decided = v(xdata.xsde.lat_n)[last] - v(xdata.xsde.lat_p)[last]
    let input_mv = (v(xdata.dp)[0] - v(xdata.dn)[0]) * 1000
    if abs(decided) < 0.1
      let undecided = undecided + 1
    end
    if decided > 0
      let high = middle
      let high_mv = input_mv
    else
      let low = middle
      let low_mv = input_mv
    end
    destroy all
    let step = step + 1
  end

  * take the middle of the last bracket at the slicer inputs
  if high > 0.79 | low < -0.79
    echo "error: the search at code $code ended at the edge of its range"
    let failed = failed + 1
  end
  let found_mv = (low_mv + high_mv) / 2
  let line_mv = (low + high) / 2 * 1000
  set threshold_$code = "$&found_mv"
  echo "code $code: $&found_mv mV at the slicer inputs, $&line_mv mV at the source"
end

* print the figures only when every run completed
if undecided > 0
  echo "warning: $&undecided decisions had under 0.1 V on the latch at the read time"
end
if failed = 0
  let code0 = $threshold_0
  let code31 = $threshold_31
  let span = code31
  if -code0 < span
    let span = -code0
  end
  echo "threshold_code0_mv = $&code0"
  echo "threshold_code31_mv = $&code31"
  echo "trim_span_mv = $&span"
else
  echo "error: $&failed runs or searches did not complete, no figures"
end
.endc
.end
