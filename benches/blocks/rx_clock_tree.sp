* rx_clock_tree testbench
vddt vddt 0 {vdd}
vddd vddd 0 {vdd}
vddlog vddlog 0 {vdd}
vdds vdds 0 {vdd}
vddx vddx 0 {vdd}

* clk_pi pair, 1 GHz, 40 ps 20-80 % edges, 50 ohm per side, 20 um of wire; parked (clk_pi low)
* until 6 ns and after the run window, written by the control section
vsp srcp 0 pwl(0 0)
vsn srcn 0 pwl(0 {vdd})
rsp srcp clk_pi 50
rsn srcn clk_pi_b 50
xwp clk_pi 0 cparasitic c=3f
xwn clk_pi_b 0 cparasitic c=3f

* rxck_en from a kit inverter, its input written by the control section
ven enin 0 pwl(0 {vdd})
xen en enin vddlog 0 sg13g2_inv_1

* both codes' bits from a register through 2 kohm, written by the control section
voffd0 soffd0 0 pwl(0 {vdd})
voffd1 soffd1 0 pwl(0 {vdd})
voffd2 soffd2 0 pwl(0 {vdd})
voffd3 soffd3 0 pwl(0 {vdd})
voffd4 soffd4 0 pwl(0 {vdd})
voffd5 soffd5 0 pwl(0 {vdd})
voffd6 soffd6 0 pwl(0 {vdd})
voffo0 soffo0 0 pwl(0 {vdd})
voffo1 soffo1 0 pwl(0 {vdd})
voffo2 soffo2 0 pwl(0 {vdd})
voffo3 soffo3 0 pwl(0 {vdd})
voffo4 soffo4 0 pwl(0 {vdd})
voffo5 soffo5 0 pwl(0 {vdd})
voffo6 soffo6 0 pwl(0 {vdd})
roffd0 soffd0 offd0 2k
roffd1 soffd1 offd1 2k
roffd2 soffd2 offd2 2k
roffd3 soffd3 offd3 2k
roffd4 soffd4 offd4 2k
roffd5 soffd5 offd5 2k
roffd6 soffd6 offd6 2k
roffo0 soffo0 offo0 2k
roffo1 soffo1 offo1 2k
roffo2 soffo2 offo2 2k
roffo3 soffo3 offo3 2k
roffo4 soffo4 offo4 2k
roffo5 soffo5 offo5 2k
roffo6 soffo6 offo6 2k
xtree clk_pi clk_pi_b en offd0 offd1 offd2 offd3 offd4 offd5 offd6
+ offo0 offo1 offo2 offo3 offo4 offo5 offo6 ck_de ck_do ck_ee ck_eo ck_div vddt 0 rx_clock_tree

* each slicer clock: a slicer with its trim at code 16 deciding on 10 mV, its deserialiser,
* and 60 um of wire
vip sin_p 0 0.905
vin sin_n 0 0.895
vref sref 0 0.9
xtie_hi hi vddlog 0 sg13g2_tiehi
xtie_lo lo vddlog 0 sg13g2_tielo
xsde sin_p sin_n sref sref ck_de xde_p xde_n qde qde_b vdds 0 slicer
xsdo sin_p sin_n sref sref ck_do xdo_p xdo_n qdo qdo_b vdds 0 slicer
xsee sin_p sin_n sref sref ck_ee xee_p xee_n qee qee_b vdds 0 slicer
xseo sin_p sin_n sref sref ck_eo xeo_p xeo_n qeo qeo_b vdds 0 slicer
xtde xde_p xde_n lo lo lo lo hi vdds 0 slicer_trim
xtdo xdo_p xdo_n lo lo lo lo hi vdds 0 slicer_trim
xtee xee_p xee_n lo lo lo lo hi vdds 0 slicer_trim
xteo xeo_p xeo_n lo lo lo lo hi vdds 0 slicer_trim
xwde ck_de 0 cparasitic c=9f
xwdo ck_do 0 cparasitic c=9f
xwee ck_ee 0 cparasitic c=9f
xweo ck_eo 0 cparasitic c=9f
xwqde qde 0 cparasitic c=3f
xwqdo qdo 0 cparasitic c=3f
xwqee qee 0 cparasitic c=3f
xwqeo qeo 0 cparasitic c=3f

* divider on ck_div over 60 um, 20 um to the deserialisers, rclk_250 and rclk_125 on to the logic
xwdv ck_div 0 cparasitic c=9f
xdiv ck_div r500 r500b r250 r250b r125 vddd 0 rx_clock_divider
xw500 r500 0 cparasitic c=3f
xw500b r500b 0 cparasitic c=3f
xw250 r250 0 cparasitic c=15f
xw250b r250b 0 cparasitic c=3f
xw125 r125 0 cparasitic c=15f

* the even data slicer's deserialiser, each output 100 um to the logic
* The other deserialiser clock pins are estimated as their 0.42u/0.64u input inverters (about
* 2 fF each), because each deserialiser adds 232 devices to the run. ck_do carries the odd
* data deserialiser's own pin, ck_ee the even error one's two, ck_eo the odd error one's two and
* the odd data one's reference pin.
xdde qde ck_de ck_ee hi r500 r500b r250 r250b dde0 dde1 dde2 dde3 vddx 0 rx_deserialiser
xq0 dde0 0 cparasitic c=15f
xq1 dde1 0 cparasitic c=15f
xq2 dde2 0 cparasitic c=15f
xq3 dde3 0 cparasitic c=15f
xddo ck_do 0 cparasitic c=2f
xdee ck_ee 0 cparasitic c=4f
xdeo ck_eo 0 cparasitic c=6f

.control
set num_threads=1
let supply = @vddt[dc]
let half = supply / 2

* data offset codes: zero, each bit alone, all bits, and a mid code that checks the superposition
* Each code opens the gate for one pulse (three at codes 0, 64 and 127, for the duty cycle), and the
* bits of both codes change only while the gate is closed and both data lines are empty. Every code
* is preceded by all bits set, so that every off switch opens from on at rest, because an off MIM's
* plate keeps the voltage its switch opened at. A data line takes up to 2 ns at code 0 and 15.5 ps
* more a code at the slow corners.
compose codes values 0 1 2 4 8 16 32 64 127 85
compose counts values 3 1 1 1 1 1 1 3 3 1
let ncodes = length(codes)

* schedule each code's first pulse on a clk_pi rising edge, the clock starting at 6.2 ns
let starts = vector(ncodes)
let t = 8.2n
let n = 0
while n lt ncodes
  let starts[n] = t
  let t = t + (counts[n] - 1) * 1n + 0.5n + 2n + codes[n] * 15.5p + 1.1n
  let t = 0.2n + floor((t - 0.2n) / 1n + 0.999) * 1n
  let n = n + 1
end

* then a run window at code 64 for the supply current; the clock parks low at its end, before the
* odd gate closes, so that only the stalled-clock clear can close it
let window = t
let running = 8
let park = window + running * 1n
let stop = park + 20n

* write the clock
let periods = floor((park - 6.2n) / 1n + 0.5)
let pwlp = vector(2 + 8 * periods)
let pwln = vector(2 + 8 * periods)
let pwlp[0] = 0
let pwlp[1] = 0
let pwln[0] = 0
let pwln[1] = supply
let k = 0
while k lt periods
  let tedge = 6.2n + k * 1n - 33.35p
  let pwlp[2 + 8 * k] = tedge
  let pwlp[3 + 8 * k] = 0
  let pwlp[4 + 8 * k] = tedge + 66.7p
  let pwlp[5 + 8 * k] = supply
  let pwlp[6 + 8 * k] = tedge + 500p
  let pwlp[7 + 8 * k] = supply
  let pwlp[8 + 8 * k] = tedge + 566.7p
  let pwlp[9 + 8 * k] = 0
  let pwln[2 + 8 * k] = tedge
  let pwln[3 + 8 * k] = supply
  let pwln[4 + 8 * k] = tedge + 66.7p
  let pwln[5 + 8 * k] = 0
  let pwln[6 + 8 * k] = tedge + 500p
  let pwln[7 + 8 * k] = 0
  let pwln[8 + 8 * k] = tedge + 566.7p
  let pwln[9 + 8 * k] = supply
  let k = k + 1
end
alter @vsp[pwl] = [ $&pwlp ]
alter @vsn[pwl] = [ $&pwln ]

* write rxck_en: high from the low phase 2.4 ns before a code's first pulse, which gives every
* synchroniser latch a whole half period at ss_hot, to the high phase of its last pulse
let pwl = vector(2 + 8 * (ncodes + 1))
let pwl[0] = 0
let pwl[1] = supply
let n = 0
while n le ncodes
  if n lt ncodes
    let opened = starts[n]
    let pulses = counts[n]
  else
    let opened = window
    let pulses = running
  end
  let pwl[2 + 8 * n] = opened - 2.4n
  let pwl[3 + 8 * n] = supply
  let pwl[4 + 8 * n] = opened - 2.35n
  let pwl[5 + 8 * n] = 0
  let pwl[6 + 8 * n] = opened + (pulses - 1) * 1n + 0.25n
  let pwl[7 + 8 * n] = 0
  let pwl[8 + 8 * n] = opened + (pulses - 1) * 1n + 0.3n
  let pwl[9 + 8 * n] = supply
  let n = n + 1
end
alter @ven[pwl] = [ $&pwl ]

* write the bits: all set 1.1 ns before each first pulse, the code 0.6 ns before it
let k = 0
while k lt 7
  let pwl = vector(2 + 8 * (ncodes + 1))
  let pwl[0] = 0
  let pwl[1] = supply
  let m = 2
  let level = 1
  let n = 0
  while n le ncodes
    if n lt ncodes
      let opened = starts[n]
      let code = codes[n]
    else
      let opened = window
      let code = 64
    end
    if level lt 1
      let pwl[m] = opened - 1.1n
      let pwl[m + 1] = 0
      let pwl[m + 2] = opened - 1.1n + 80p
      let pwl[m + 3] = supply
      let m = m + 4
      let level = 1
    end
    let bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    if bit lt 1
      let pwl[m] = opened - 0.6n
      let pwl[m + 1] = supply
      let pwl[m + 2] = opened - 0.6n + 80p
      let pwl[m + 3] = 0
      let m = m + 4
      let level = 0
    end
    let n = n + 1
  end
  let used = pwl[0,m-1]
  alter @voffd{$&k}[pwl] = [ $&used ]
  alter @voffo{$&k}[pwl] = [ $&used ]
  let k = k + 1
end

save clk_pi clk_pi_b ck_de ck_do ck_ee ck_eo ck_div i(vddt) i(vddd)
tran 5p $&stop 0 10p

* read the first rises after each opening, ck_de and ck_ee from clk_pi, ck_do and ck_eo from clk_pi_b
let offe = vector(ncodes)
let offo = vector(ncodes)
let dutye = vector(ncodes)
let dutyo = vector(ncodes)
let edger = vector(ncodes)
let edgef = vector(ncodes)
let firsts = vector(ncodes)
let missed = 0
let n = 0
while n lt ncodes
  let from = starts[n] - 0.1n
  let odd = starts[n] + 0.4n
  let late = starts[n] + 2.6n + codes[n] * 15.5p
  let tde = 0
  let tee = 0
  let tdo = 0
  let teo = 0
  meas tran tde when v(ck_de)=$&half rise=1 td=$&from
  meas tran tee when v(ck_ee)=$&half rise=1 td=$&from
  meas tran tdo when v(ck_do)=$&half rise=1 td=$&odd
  meas tran teo when v(ck_eo)=$&half rise=1 td=$&odd
  if tde lt from or tde gt late or tdo lt odd or tdo gt late + 0.5n or tee lt from or teo lt odd
    let code = codes[n]
    echo "error: code $&code: no rise of its own pulse"
    let missed = missed + 1
  end
  let offe[n] = (tde - tee) * 1e12
  let offo[n] = (tdo - teo) * 1e12
  let code = codes[n]
  let even = offe[n]
  let odd_ps = offo[n]
  echo "code $&code: ck_de - ck_ee $&even ps, ck_do - ck_eo $&odd_ps ps"

  * the width of the first pulse through each data line
  meas tran tfe when v(ck_de)=$&half fall=1 td=$&tde
  meas tran tfo when v(ck_do)=$&half fall=1 td=$&tdo
  let firsts[n] = tfe - tde
  if tfo - tdo lt firsts[n]
    let firsts[n] = tfo - tdo
  end

  * duty cycle and edges of the third pulse
  if counts[n] gt 2
    let tr = 0
    let tf = 0
    let tro = 0
    let tfo = 0
    meas tran tr when v(ck_de)=$&half rise=3 td=$&from
    meas tran tf when v(ck_de)=$&half fall=1 td=$&tr
    meas tran tro when v(ck_do)=$&half rise=3 td=$&odd
    meas tran tfo when v(ck_do)=$&half fall=1 td=$&tro
    if tr lt from or tf lt tr or tro lt odd or tfo lt tro
      let code = codes[n]
      echo "error: code $&code: no third pulse"
      let missed = missed + 1
    end
    let dutye[n] = (tf - tr) / 1n * 100
    let dutyo[n] = (tfo - tro) / 1n * 100
    let low = supply * 0.2
    let high = supply * 0.8
    meas tran trise trig v(ck_de) val=$&low rise=3 td=$&from targ v(ck_de) val=$&high rise=3 td=$&from
    meas tran tfall trig v(ck_de) val=$&high fall=1 td=$&tr targ v(ck_de) val=$&low fall=1 td=$&tr
    let edger[n] = trise * 1e12
    let edgef[n] = tfall * 1e12
  end

  * rising delays and skew at code 64, from the third clk_pi and clk_pi_b edges
  if codes[n] eq 64
    meas tran tin when v(clk_pi)=$&half rise=3 td=$&from
    meas tran tinb when v(clk_pi_b)=$&half rise=3 td=$&from
    meas tran tinf when v(clk_pi)=$&half fall=3 td=$&from
    meas tran tdv when v(ck_div)=$&half rise=3 td=$&from
    meas tran tee3 when v(ck_ee)=$&half rise=3 td=$&from
    meas tran teo3 when v(ck_eo)=$&half rise=3 td=$&odd
    let dall = vector(5)
    let dall[0] = (tr - tin) * 1e12
    let dall[1] = (tee3 - tin) * 1e12
    let dall[2] = (tdv - tin) * 1e12
    let dall[3] = (tro - tinb) * 1e12
    let dall[4] = (teo3 - tinb) * 1e12
    let d0 = dall[0]
    let d1 = dall[1]
    let d2 = dall[2]
    let d3 = dall[3]
    let d4 = dall[4]
    echo "rising delays at code 64: de $&d0 ee $&d1 div $&d2 do $&d3 eo $&d4 ps"
    let delay_ps = mean(dall)
    let skew_ps = vecmax(dall) - vecmin(dall)
    let fall_delay_ps = (tf - tinf) * 1e12
  end
  let n = n + 1
end

* supply current over the run window's last three periods, every line full
let from = window + (running - 4) * 1n + 0.2n
let to = from + 3n
meas tran itree avg i(vddt) from=$&from to=$&to
meas tran idiv avg i(vddd) from=$&from to=$&to
let tree_ua = -itree * 1e6
let tree_uw = tree_ua * supply
let div_ua = -idiv * 1e6

* check the gated level before the run window opens, every line empty
let from = window - 0.5n
let to = window + 1n
meas tran vgated max v(ck_de) from=$&from to=$&to
let gmax = vgated
foreach out ck_do ck_ee ck_eo ck_div
  meas tran vgated max v({$out}) from=$&from to=$&to
  if vgated gt gmax
    let gmax = vgated
  end
end

* check that the odd outputs clear once the clock has parked, and every output then rests low
let from = park + 1n
meas tran tpk when v(ck_do)=$&half fall=1 td=$&from
let park_clear_ns = (tpk - park) * 1e9
let from = tpk + 4n
meas tran vpk max v(ck_de) from=$&from to=$&stop
let pmax = vpk
foreach out ck_do ck_ee ck_eo ck_div
  meas tran vpk max v({$out}) from=$&from to=$&stop
  if vpk gt pmax
    let pmax = vpk
  end
end

* count every pulse on every output once the clock runs, and find the narrowest high and low
let runts = 0
let wmin = 1
foreach out ck_de ck_do ck_ee ck_eo ck_div
  let hi = v({$out}) gt half
  let nt = length(hi)
  let up = hi[1,nt-1] * (1 - hi[0,nt-2]) * (time[1,nt-1] gt 6n) * (time[1,nt-1] lt park + 0.5n)
  let np = mean(up) * (nt - 1)
  let k = 1
  let owmin = 1
  while k le np
    meas tran w trig v({$out}) val=$&half rise=$&k td=6n targ v({$out}) val=$&half fall=$&k td=6n
    if w lt 400p
      let runts = runts + 1
    end
    if w lt owmin
      let owmin = w
    end
    let k = k + 1
  end
  let owmin_ps = owmin * 1e12
  echo "$out: $&np pulses, narrowest $&owmin_ps ps"
  if owmin lt wmin
    let wmin = owmin
  end
end
let narrowest_ps = wmin * 1e12
let first_ps = vecmin(firsts) * 1e12

* superpose the bits from code 0, the even and odd pairs alike
let supe = vector(128)
let supo = vector(128)
let c = 0
while c lt 128
  let ve = offe[0]
  let vo = offo[0]
  let k = 0
  while k lt 7
    let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
    let ve = ve + bit * (offe[k + 1] - offe[0])
    let vo = vo + bit * (offo[k + 1] - offo[0])
    let k = k + 1
  end
  let supe[c] = ve
  let supo[c] = vo
  let c = c + 1
end

* check the superposition at the codes that hold several bits
let worst = 0
let n = 8
while n lt ncodes
  let c = codes[n]
  let erre = supe[c] - offe[n]
  let erro = supo[c] - offo[n]
  echo "superposed less run at code $&c: $&erre ps (de), $&erro ps (do)"
  if abs(erre) gt abs(worst)
    let worst = erre
  end
  if abs(erro) gt abs(worst)
    let worst = erro
  end
  let n = n + 1
end

* steps of the superposed curves
let steps = supe[1,127] - supe[0,126]
let stepso = supo[1,127] - supo[0,126]
let mean_step = (supe[127] - supe[0]) / 127
let smin = vecmin(steps)
let smax = vecmax(steps)
let rmin = smin / mean_step
let rmax = smax / mean_step
let mean_odd = (supo[127] - supo[0]) / 127
let rmin_odd = vecmin(stepso) / mean_odd
let rmax_odd = vecmax(stepso) / mean_odd
let mis = vecmax(abs(offe - offo))
let rel0 = offe[0] - offe[7]
let rel127 = offe[8] - offe[7]
echo "offset from code 64: $&rel0 ps at code 0, $&rel127 ps at 127"
echo "odd pair: steps from $&rmin_odd to $&rmax_odd of its mean $&mean_odd ps"

* report only if every measure ran
if missed gt 0
  echo "error: $&missed measures failed, no figures"
else
  let off0 = offe[0]
  let off64 = offe[7]
  let off127 = offe[8]
  let duty0 = dutye[0]
  let duty0o = dutyo[0]
  let duty127 = dutye[8]
  let duty127o = dutyo[8]
  let rise0 = edger[0]
  let fall0 = edgef[0]
  let rise64 = edger[7]
  let fall64 = edgef[7]
  let rise127 = edger[8]
  let fall127 = edgef[8]
  echo "offset_code0_ps = $&off0"
  echo "offset_code64_ps = $&off64"
  echo "offset_code127_ps = $&off127"
  echo "offset_step_min_ps = $&smin"
  echo "offset_step_max_ps = $&smax"
  echo "offset_step_mean_ps = $&mean_step"
  echo "offset_step_min_ratio = $&rmin"
  echo "offset_step_max_ratio = $&rmax"
  echo "offset_superposition_ps = $&worst"
  echo "offset_de_do_mismatch_ps = $&mis"
  echo "duty_de_code0_pct = $&duty0"
  echo "duty_do_code0_pct = $&duty0o"
  echo "duty_de_code127_pct = $&duty127"
  echo "duty_do_code127_pct = $&duty127o"
  echo "edge_rise_code0_ps = $&rise0"
  echo "edge_fall_code0_ps = $&fall0"
  echo "edge_rise_code64_ps = $&rise64"
  echo "edge_fall_code64_ps = $&fall64"
  echo "edge_rise_code127_ps = $&rise127"
  echo "edge_fall_code127_ps = $&fall127"
  echo "delay_ps = $&delay_ps"
  echo "skew_ps = $&skew_ps"
  echo "fall_delay_ps = $&fall_delay_ps"
  echo "first_pulse_ps = $&first_ps"
  echo "runt_pulses = $&runts"
  echo "narrowest_pulse_ps = $&narrowest_ps"
  echo "gated_max_v = $&gmax"
  echo "park_clear_ns = $&park_clear_ns"
  echo "parked_max_v = $&pmax"
  echo "supply_ua = $&tree_ua"
  echo "power_uw = $&tree_uw"
  echo "divider_supply_ua = $&div_ua"
end
.endc
.end
