* rx_clock_tree testbench
vddt vddt 0 {vdd}
vddd vddd 0 {vdd}
vddlog vddlog 0 {vdd}
vdds vdds 0 {vdd}
vddx vddx 0 {vdd}

* clk_pi pair, 1 GHz, 40 ps 20-80 % edges, 50 ohm per side, 20 um of wire
vsp srcp 0 pulse(0 {vdd} 0.2n 66.7p 66.7p 433.3p 1n)
vsn srcn 0 pulse({vdd} 0 0.2n 66.7p 66.7p 433.3p 1n)
rsp srcp clk_pi 50
rsn srcn clk_pi_b 50
xwp clk_pi 0 cparasitic c=3f
xwn clk_pi_b 0 cparasitic c=3f

* rxck_en from a kit inverter, eight windows of 5 ns whose rising edge steps 125 ps
* against the clock each time, then a longer window that opens on the clk_pi
* rising edge itself and is used for delay and power
ven enin 0 pwl(0 1.2 5.000n 1.2 5.050n 0 10.000n 0 10.050n 1.2 15.125n 1.2 15.175n 0
+ 20.125n 0 20.175n 1.2 25.250n 1.2 25.300n 0 30.250n 0 30.300n 1.2 35.375n 1.2 35.425n 0
+ 40.375n 0 40.425n 1.2 45.500n 1.2 45.550n 0 50.500n 0 50.550n 1.2 55.625n 1.2 55.675n 0
+ 60.625n 0 60.675n 1.2 65.750n 1.2 65.800n 0 70.750n 0 70.800n 1.2 75.875n 1.2 75.925n 0
+ 80.875n 0 80.925n 1.2 85.206n 1.2 85.256n 0 96.000n 0 96.050n 1.2)
xen en enin vddlog 0 sg13g2_inv_1

* data offset bits from a register through 2 kohm, at 32 (the zero-offset code) until the sweep
voff0 soff0 0 pwl(0 0)
voff1 soff1 0 pwl(0 0)
voff2 soff2 0 pwl(0 0)
voff3 soff3 0 pwl(0 0)
voff4 soff4 0 pwl(0 0)
voff5 soff5 0 pwl(0 {vdd})
roff0 soff0 off0 2k
roff1 soff1 off1 2k
roff2 soff2 off2 2k
roff3 soff3 off3 2k
roff4 soff4 off4 2k
roff5 soff5 off5 2k
xtree clk_pi clk_pi_b en off0 off1 off2 off3 off4 off5 ck_de ck_do ck_ee ck_eo ck_div vddt 0 rx_clock_tree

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

* second tree: parked clock, 15 cycles, then rxck_en falls as the clock parks
* its odd gate starts high, as it can at power-up
vpp parkp 0 pwl(0 0 5.2n 0 5.267n 1.2 5.700n 1.2 5.767n 0 6.200n 0 6.267n 1.2 6.700n 1.2
+ 6.767n 0 7.200n 0 7.267n 1.2 7.700n 1.2 7.767n 0 8.200n 0 8.267n 1.2 8.700n 1.2
+ 8.767n 0 9.200n 0 9.267n 1.2 9.700n 1.2 9.767n 0 10.200n 0 10.267n 1.2 10.700n 1.2
+ 10.767n 0 11.200n 0 11.267n 1.2 11.700n 1.2 11.767n 0 12.200n 0 12.267n 1.2 12.700n 1.2
+ 12.767n 0 13.200n 0 13.267n 1.2 13.700n 1.2 13.767n 0 14.200n 0 14.267n 1.2 14.700n 1.2
+ 14.767n 0 15.200n 0 15.267n 1.2 15.700n 1.2 15.767n 0 16.200n 0 16.267n 1.2 16.700n 1.2
+ 16.767n 0 17.200n 0 17.267n 1.2 17.700n 1.2 17.767n 0 18.200n 0 18.267n 1.2 18.700n 1.2
+ 18.767n 0 19.200n 0 19.267n 1.2 19.700n 1.2 19.767n 0)
vpn parkn 0 pwl(0 1.2 5.2n 1.2 5.267n 0 5.700n 0 5.767n 1.2 6.200n 1.2 6.267n 0 6.700n 0
+ 6.767n 1.2 7.200n 1.2 7.267n 0 7.700n 0 7.767n 1.2 8.200n 1.2 8.267n 0 8.700n 0
+ 8.767n 1.2 9.200n 1.2 9.267n 0 9.700n 0 9.767n 1.2 10.200n 1.2 10.267n 0 10.700n 0
+ 10.767n 1.2 11.200n 1.2 11.267n 0 11.700n 0 11.767n 1.2 12.200n 1.2 12.267n 0 12.700n 0
+ 12.767n 1.2 13.200n 1.2 13.267n 0 13.700n 0 13.767n 1.2 14.200n 1.2 14.267n 0 14.700n 0
+ 14.767n 1.2 15.200n 1.2 15.267n 0 15.700n 0 15.767n 1.2 16.200n 1.2 16.267n 0 16.700n 0
+ 16.767n 1.2 17.200n 1.2 17.267n 0 17.700n 0 17.767n 1.2 18.200n 1.2 18.267n 0 18.700n 0
+ 18.767n 1.2 19.200n 1.2 19.267n 0 19.700n 0 19.767n 1.2)
rpp parkp pk_pi 50
rpn parkn pk_pi_b 50
ven2 en2in 0 pwl(0 1.2 8n 1.2 8.05n 0 19.75n 0 19.8n 1.2)
xen2 en2 en2in vddlog 0 sg13g2_inv_1
* data offset at 32, the zero-offset code
xpark pk_pi pk_pi_b en2 lo lo lo lo lo hi pk_de pk_do pk_ee pk_eo pk_div vddlog 0 rx_clock_tree
xpkde pk_de 0 cparasitic c=71f
xpkdo pk_do 0 cparasitic c=71f
xpkee pk_ee 0 cparasitic c=71f
xpkeo pk_eo 0 cparasitic c=71f
xpkdv pk_div 0 cparasitic c=14f
.ic v(xpark.gate_o)=1.2

.control
set num_threads=1
tran 5p 99n 0 10p

* rising delays and skew come from the code sweep below, at code 32

* the falling delay comes from the code sweep below, at code 32

* measure 20-80 % edges at ck_de
meas tran trise trig v(ck_de) val=0.24 rise=1 td=90n targ v(ck_de) val=0.96 rise=1 td=90n
meas tran tfall trig v(ck_de) val=0.96 fall=1 td=90n targ v(ck_de) val=0.24 fall=1 td=90n
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
echo "edge_rise_ps = $&rise_ps"
echo "edge_fall_ps = $&fall_ps"

* measure supply current with the gate open
meas tran itree avg i(vddt) from=90n to=95n
meas tran idiv avg i(vddd) from=90n to=95n
let tree_ua = -itree * 1e6
let tree_uw = tree_ua * 1.2
let div_ua = -idiv * 1e6
echo "supply_ua = $&tree_ua"
echo "power_uw = $&tree_uw"
echo "divider_supply_ua = $&div_ua"

* check the gated level, every output low between windows
meas tran vgated max v(ck_de) from=11n to=15n
let gmax = vgated
foreach out ck_do ck_ee ck_eo ck_div
  meas tran vgated max v({$out}) from=11n to=15n
  if vgated gt gmax
    let gmax = vgated
  end
end
echo "gated_max_v = $&gmax"

* count every pulse on every output after the first window opens and find the narrowest
let runts = 0
let wmin = 1
foreach out ck_de ck_do ck_ee ck_eo ck_div
  let hi = v({$out}) gt 0.6
  let n = length(hi)
  let up = hi[1,n-1] * (1 - hi[0,n-2]) * (time[1,n-1] gt 4n)
  let np = mean(up) * (n - 1)
  let k = 1
  let owmin = 1
  while k le np
    meas tran w trig v({$out}) val=0.6 rise=$&k td=4n targ v({$out}) val=0.6 fall=$&k td=4n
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
echo "runt_pulses = $&runts"
echo "narrowest_pulse_ps = $&narrowest_ps"

* show the first pulse of ck_de and ck_do after each opening
let j = 0
while j lt 9
  let topen = (5 + j * 10.125) * 1e-9
  if j eq 8
    let topen = 85.1n
  end
  meas tran ten when v(en)=0.6 rise=1 td=$&topen
  meas tran tfe when v(ck_de)=0.6 rise=1 td=$&ten
  meas tran tfo when v(ck_do)=0.6 rise=1 td=$&ten
  meas tran wfe trig v(ck_de) val=0.6 rise=1 td=$&ten targ v(ck_de) val=0.6 fall=1 td=$&tfe
  meas tran wfo trig v(ck_do) val=0.6 rise=1 td=$&ten targ v(ck_do) val=0.6 fall=1 td=$&tfo
  let phase_ps = ((ten - 0.2n) - floor((ten - 0.2n) / 1n) * 1n) * 1e12
  let ae = (tfe - ten) * 1e12
  let ao = (tfo - ten) * 1e12
  let we = wfe * 1e12
  let wo = wfo * 1e12
  echo "en rises $&phase_ps ps after clk_pi: first ck_de after $&ae ps, $&we ps wide, first ck_do after $&ao ps, $&wo ps wide"
  let j = j + 1
end

* check that the parked tree rests low at power-up and after parking
meas tran tpu when v(pk_do)=0.6 fall=1
meas tran tpk when v(pk_do)=0.6 fall=1 td=19.5n
meas tran vpk max v(pk_do) from=40n to=99n
meas tran vpke max v(pk_eo) from=40n to=99n
let park_clear_ns = (tpk - 19.767n) * 1e9
let powerup_clear_ns = tpu * 1e9
echo "powerup_clear_ns = $&powerup_clear_ns"
echo "park_clear_ns = $&park_clear_ns"
echo "parked_do_max_v = $&vpk"
echo "parked_eo_max_v = $&vpke"
* data offset sweep: the gate open from the operating point, every code held 4 ns from 3.2 ns,
* the bits changed 0.35 ns before the clk_pi edge that starts the code, and the edges that this
* clk_pi edge and the next clk_pi_b edge make at the outputs read. An edge takes up to 2.2 ns
* to cross the delay line at ss_hot, so a shorter hold would let the next code reach it.
let supply = @vddt[dc]
let hold = 4n
let first = 3.2n
let lead = 0.35n
let k = 0
while k lt 6
  let pwl = vector(2 + 4 * 63)
  let pwl[0] = 0
  let pwl[1] = 0
  let n = 2
  let c = 1
  let level = 0
  while c lt 64
    let bit = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
    if bit ne level
      let pwl[n] = first + c * hold - lead
      let pwl[n + 1] = level * supply
      let pwl[n + 2] = first + c * hold - lead + 80p
      let pwl[n + 3] = bit * supply
      let n = n + 4
      let level = bit
    end
    let c = c + 1
  end
  let used = pwl[0,n-1]
  alter @voff{$&k}[pwl] = [ $&used ]
  let k = k + 1
end
alter @ven[pwl] = [ 0 0 1n 0 ]
alter @ven2[pwl] = [ 0 $&supply 1n $&supply ]
save clk_pi clk_pi_b ck_de ck_do ck_ee ck_eo ck_div
tran 10p 259n 0 10p

* the first edge through each line from the operating point tells which output edge an input edge makes
meas tran tp0 when v(clk_pi)=0.6 rise=1
meas tran tb0 when v(clk_pi_b)=0.6 rise=1
foreach out de ee div
  meas tran t{$out}0 when v(ck_{$out})=0.6 rise=1 td=$&tp0
  let x{$out} = t{$out}0 - tp0
end
foreach out do eo
  meas tran t{$out}0 when v(ck_{$out})=0.6 rise=1 td=$&tb0
  let x{$out} = t{$out}0 - tb0
end

* walk out from code 32, each code's output edge sought near its neighbour's offset
let offe = vector(64)
let offo = vector(64)
let dir = 1
while dir ge -1
  let c = 32
  if dir lt 0
    let c = 31
  end
  let pe = offe[32] * (dir lt 0)
  let po = offo[32] * (dir lt 0)
  while c ge 0 and c le 63
    let entry = first + c * hold - 0.1n
    meas tran tin when v(clk_pi)=0.6 rise=1 td=$&entry
    let look = tin + xee - 0.4n
    meas tran tee when v(ck_ee)=0.6 rise=1 td=$&look
    let look = tee + pe - 0.4n
    meas tran tde when v(ck_de)=0.6 rise=1 td=$&look
    meas tran tinb when v(clk_pi_b)=0.6 rise=1 td=$&tin
    let look = tinb + xeo - 0.4n
    meas tran teo when v(ck_eo)=0.6 rise=1 td=$&look
    let look = teo + po - 0.4n
    meas tran tdo when v(ck_do)=0.6 rise=1 td=$&look
    if tdo gt first + (c + 1) * hold - lead
      echo "error: code $&c: ck_do leaves the line after the next code has started"
    end
    let offe[c] = tde - tee
    let offo[c] = tdo - teo
    let pe = offe[c]
    let po = offo[c]
    if c eq 32
      let look = tin + xdiv - 0.4n
      meas tran tdv when v(ck_div)=0.6 rise=1 td=$&look
      let dall = vector(5)
      let dall[0] = (tde - tin) * 1e12
      let dall[1] = (tee - tin) * 1e12
      let dall[2] = (tdv - tin) * 1e12
      let dall[3] = (tdo - tinb) * 1e12
      let dall[4] = (teo - tinb) * 1e12
      echo "rising delays at code 32: de $&dall[0] ee $&dall[1] div $&dall[2] do $&dall[3] eo $&dall[4] ps"
      let delay_ps = mean(dall)
      let skew_ps = vecmax(dall) - vecmin(dall)
      echo "delay_ps = $&delay_ps"
      echo "skew_ps = $&skew_ps"
      meas tran tdef when v(ck_de)=0.6 fall=1 td=$&tde
      meas tran tinf when v(clk_pi)=0.6 fall=1 td=$&tin
      let fall_delay_ps = (tdef - tinf) * 1e12
      echo "fall_delay_ps = $&fall_delay_ps"
    end
    let c = c + dir
  end
  let dir = dir - 2
end
let offe = offe * 1e12
let offo = offo * 1e12
let mis = vecmax(abs(offe - offo))
let off = (offe + offo) / 2
let steps = off[1,63] - off[0,62]
let mean_step = (off[63] - off[0]) / 63
let off0 = off[0] - off[32]
let off32 = off[32]
let off63 = off[63] - off[32]
let smin = vecmin(steps)
let smax = vecmax(steps)
let rmin = smin / mean_step
let rmax = smax / mean_step
echo "offset_code0_ps = $&off0"
echo "offset_code32_ps = $&off32"
echo "offset_code63_ps = $&off63"
echo "offset_step_min_ps = $&smin"
echo "offset_step_max_ps = $&smax"
echo "offset_step_mean_ps = $&mean_step"
echo "offset_step_min_ratio = $&rmin"
echo "offset_step_max_ratio = $&rmax"
echo "offset_de_do_mismatch_ps = $&mis"
.endc
.end
