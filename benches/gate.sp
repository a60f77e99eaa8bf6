* rx_clock_tree enable timing sweep
.param ten=3.2n

vddt vddt 0 {vdd}
vddd vddd 0 {vdd}
vdds vdds 0 {vdd}
vddlog vddlog 0 {vdd}

* clk_pi pair, 1 GHz, 40 ps 20-80 % edges, 50 ohm per side, 20 um of wire
vsp srcp 0 pulse(0 {vdd} 0.2n 66.7p 66.7p 433.3p 1n)
vsn srcn 0 pulse({vdd} 0 0.2n 66.7p 66.7p 433.3p 1n)
rsp srcp clk_pi 50
rsn srcn clk_pi_b 50
xwp clk_pi 0 cparasitic c=3f
xwn clk_pi_b 0 cparasitic c=3f

* rxck_en from a kit inverter, rising once at ten plus the inverter delay
ven enin 0 pwl(0 {vdd} {ten} {vdd} {ten+50p} 0)
xen en enin vddlog 0 sg13g2_inv_1
xwen en 0 cparasitic c=3f

xtree clk_pi clk_pi_b en ck_de ck_do ck_ee ck_eo ck_div vddt 0 rx_clock_tree

* slicers on every slicer clock, inputs held at a 10 mV decision
vip sin_p 0 0.905
vin sin_n 0 0.895
vref sref 0 0.9
xsde sin_p sin_n sref sref ck_de xde_p xde_n qde qde_b vdds 0 slicer
xsdo sin_p sin_n sref sref ck_do xdo_p xdo_n qdo qdo_b vdds 0 slicer
xsee sin_p sin_n sref sref ck_ee xee_p xee_n qee qee_b vdds 0 slicer
xseo sin_p sin_n sref sref ck_eo xeo_p xeo_n qeo qeo_b vdds 0 slicer

* 60 um of wire and a 2 fF deserialiser clock input on each slicer clock
xwde ck_de 0 cparasitic c=9f
xwdo ck_do 0 cparasitic c=9f
xwee ck_ee 0 cparasitic c=9f
xweo ck_eo 0 cparasitic c=9f
xdde ck_de 0 cparasitic c=2f
xddo ck_do 0 cparasitic c=2f
xdee ck_ee 0 cparasitic c=2f
xdeo ck_eo 0 cparasitic c=2f

* slicer outputs into 20 um of wire
xqde qde 0 cparasitic c=3f
xqdo qdo 0 cparasitic c=3f
xqee qee 0 cparasitic c=3f
xqeo qeo 0 cparasitic c=3f

* divider on ck_div over 60 um, its outputs loaded with four deserialisers
xwdv ck_div 0 cparasitic c=9f
xdiv ck_div r500 r500b r250 r250b r125 vddd 0 rx_clock_divider
xl500 r500 0 cparasitic c=15f
xl500b r500b 0 cparasitic c=15f
xl250 r250 0 cparasitic c=20f
xl250b r250b 0 cparasitic c=15f
xl125 r125 0 cparasitic c=20f

.control
* count pulses from tcount, and only those that rise before tlast, so that every
* counted pulse also falls inside the run
let tstop = 9.7n
let tcount = 1.5n
let tlast = tstop - 0.6n

* build the enable times over one period, every 50 ps, and every 10 ps from 250 ps
* before to 50 ps after the clk_pi rising edge near 3.2 ns, where the gate latch closes
let nsweep = 44
let tens = vector(nsweep)
let i = 0
while i lt nsweep
  if i lt 6
    let tens[i] = 2.7n + i * 50p
  else
    if i lt 36
      let tens[i] = 2.96n + (i - 6) * 10p
    else
      let tens[i] = 3.3n + (i - 36) * 50p
    end
  end
  let i = i + 1
end

* run the sweep, then bisect the enable time where the first pulse moves by a cycle
let nbisect = 16
let ntotal = nsweep + nbisect
let firsts = vector(nsweep)
let runts = 0
let wmin = 1
let failures = 0
let lo = 0
let hi = 0
let tfirst_lo = 0
let tfirst_hi = 0
let step = 0
while step lt ntotal
  * pick the enable time
  if step lt nsweep
    let tv = tens[step]
  else
    if step eq nsweep
      * find the first place where the first pulse jumps by more than half a period
      let j = 1
      let found = 0
      while j lt nsweep
        if found eq 0
          if firsts[j] - firsts[j - 1] gt 0.5n
            let lo = tens[j - 1]
            let hi = tens[j]
            let tfirst_lo = firsts[j - 1]
            let tfirst_hi = firsts[j]
            let found = 1
          end
        end
        let j = j + 1
      end
      if found eq 0
        echo "error: no step of the first pulse found in the sweep"
        let failures = failures + 1
      end
      echo "bisecting between $&lo and $&hi"
    end
    let tv = (lo + hi) / 2
  end

  alterparam ten = $&tv
  reset
  save en clk_pi ck_de ck_ee ck_div ck_do ck_eo
  tran 1p $&tstop 0 5p

  * check that en rose where it should
  let ten_cross = -1
  let tclk = -1
  meas tran ten_cross when v(en)=0.6 rise=1
  meas tran tclk when v(clk_pi)=0.6 rise=4
  if ten_cross lt 0
    let failures = failures + 1
  end
  if tclk lt 0
    let failures = failures + 1
  end

  * find every pulse on every output and its high time
  let pmin = 1
  let nruns = 0
  let tfirst = -1
  foreach out ck_de ck_ee ck_div ck_do ck_eo
    let high = v({$out}) gt 0.6
    let n = length(high)
    let up = high[1,n-1] * (1 - high[0,n-2]) * (time[1,n-1] gt tcount) * (time[1,n-1] lt tlast)
    let np = mean(up) * (n - 1)
    if np lt 2
      echo "error: $out has only $&np pulses"
      let failures = failures + 1
    end
    let k = 1
    while k le np
      let tr = -1
      let tf = -1
      meas tran tr when v({$out})=0.6 rise=$&k td=$&tcount
      if tr gt 0
        meas tran tf when v({$out})=0.6 fall=1 td=$&tr
      end
      if tf lt 0
        let failures = failures + 1
      else
        let width = tf - tr
        if width lt 400p
          let nruns = nruns + 1
        end
        if width lt pmin
          let pmin = width
        end
        if k eq 1
          if tfirst lt 0
            let tfirst = tr
          end
        end
      end
      let k = k + 1
    end
  end

  * keep the first ck_de rise for the bisection
  if step lt nsweep
    let firsts[step] = tfirst
  else
    if tfirst - tfirst_lo lt (tfirst_hi - tfirst_lo) / 2
      let lo = tv
    else
      let hi = tv
    end
  end

  let runts = runts + nruns
  if pmin lt wmin
    let wmin = pmin
  end
  let pmin_ps = pmin * 1e12
  let phase_ps = (ten_cross - tclk) * 1e12
  let first_ns = tfirst * 1e9
  echo "en at $&phase_ps ps from the clk_pi edge: first ck_de at $&first_ns ns, narrowest $&pmin_ps ps, $&nruns runts"
  destroy $curplot
  let step = step + 1
end

* report only if every measure ran
if failures gt 0
  echo "error: $&failures measures failed, no figures"
else
  let min_pulse_ps = wmin * 1e12
  echo "runt_pulses = $&runts"
  echo "min_pulse_ps = $&min_pulse_ps"
end
.endc
.end
