* rx_clock_tree enable timing sweep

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

* rxck_en from a kit inverter, its input written by the control section
ven enin 0 pwl(0 {vdd} 1n {vdd})
xen en enin vddlog 0 sg13g2_inv_1
xwen en 0 cparasitic c=3f

* both data offsets at 64, the zero-offset code
xoff_lo off_lo vddlog 0 sg13g2_tielo
xoff_hi off_hi vddlog 0 sg13g2_tiehi
xtree clk_pi clk_pi_b en off_lo off_lo off_lo off_lo off_lo off_lo off_hi
+ off_lo off_lo off_lo off_lo off_lo off_lo off_hi ck_de ck_do ck_ee ck_eo ck_div vddt 0 rx_clock_tree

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
set num_threads=1
set noinit
let supply = @vddlog[dc]
let threshold = supply / 2
let failures = 0
let runts = 0
let passed = 0
let narrowest = 1
let start = 0
let close = 3.78n
let last = 4.6n
* the delay lines after the gate hold an edge 1.2 to 2.9 ns at code 64; each run ends that much later
* and every pulse is taken back by the tree's own latency, read from the gated phase xtree.ae, before
* it is given to a window
let tail = 3.5n
let steps = 10

* sweep the enable time every 50 ps over one clk_pi period, in the order 0, 500, 50,
* 550 ps and so on, and start each window 4 ns after the last where en then stays low
* for at least 550 ps, else 5 ns
let windows = 20
let phases = vector(windows)
let starts = vector(windows)
let w = 0
while w < windows
  let phases[w] = floor(w / 2) * 50p + (w - 2 * floor(w / 2)) * 500p
  if w > 0
    let starts[w] = starts[w - 1] + 4n + (phases[w] lt 350p) * 1n
  end
  let w = w + 1
end

* state carried from run to run
let times = vector(windows)
let opened = vector(windows)
let count = windows
let run = 0
let runs = 1 + steps
let low = 0
let high = 0
let low_opened = 0
let high_opened = 0
let earliest = 0
let w = 0
let k = 0
let s = 0
let stop = 0
let is_de = 0
let previous = 0
let rise = 0
let fall = 0

* run the sweep in one transient, then bisect the enable time where the gate opens a
* period later, one window a run, which holds the first synchroniser latch ever closer
* to metastability
while run < runs
  if run = 0
    let count = windows
    let times = phases
    let start = 1n
  else
    let count = 1
    let times[0] = (low + high) / 2
    let start = 0
  end

  * write one window for each enable time, from 0.2 ns before a clk_pi rising edge
  * en rises at the window start plus the enable time and falls 3.78 ns after the start,
  * 50 ps into a low phase. At ss_cold a fall 250 ps into the low phase came too late
  * to close the gate before the next pulse, which then ran past the end of the run.
  let pwl = vector(2 + 8 * count)
  let pwl[0] = 0
  let pwl[1] = supply
  let w = 0
  while w < count
    let s = start + starts[w]
    let pwl[2 + 8 * w] = s + times[w]
    let pwl[3 + 8 * w] = supply
    let pwl[4 + 8 * w] = s + times[w] + 50p
    let pwl[5 + 8 * w] = 0
    let pwl[6 + 8 * w] = s + close
    let pwl[7 + 8 * w] = 0
    let pwl[8 + 8 * w] = s + close + 50p
    let pwl[9 + 8 * w] = supply
    let w = w + 1
  end
  alter @ven[pwl] = [ $&pwl ]
  let stop = start + starts[count - 1] + last + tail
  save ck_de ck_ee ck_div ck_do ck_eo xtree.ae
  tran 5p $&stop 0 40p
  let n = length(time)
  if time[n - 1] < stop - 1p
    echo "error: run $&run stopped early"
    let failures = failures + 1
  end

  * the tree's latency: the first ck_de rise less the first rise of the gated phase
  meas tran tae when v(xtree.ae)=0.6 rise=1
  meas tran tde when v(ck_de)=0.6 rise=1
  let latency = tde - tae

  * find every pulse on every output, high and low, and the enable time it follows
  let is_de = 1
  foreach out ck_de ck_ee ck_div ck_do ck_eo
    let a = v({$out})[0,n-2]
    let b = v({$out})[1,n-1]
    let ta = time[0,n-2]
    let tb = time[1,n-1]
    let up = (a lt threshold) * (b ge threshold)
    let down = (a ge threshold) * (b lt threshold)
    let cross = ta + (tb - ta) * (threshold - a) / (b - a + (b eq a))
    let rises = up * cross + 1 - up
    let falls = down * cross + 1 - down
    let ups = floor(mean(up) * (n - 1) + 0.5)
    let downs = floor(mean(down) * (n - 1) + 0.5)
    if ups ne downs
      echo "error: $out rises $&ups times and falls $&downs times in run $&run"
      let failures = failures + 1
    end
    let in_window = vector(windows) * 0
    let previous = 0
    let k = 0
    while k < ups
      let rise = vecmin(rises)
      let rises = rises + (rises le rise)
      let fall = vecmin(falls)
      let falls = falls + (falls le fall)
      let width = fall - rise
      if width le 0
        let failures = failures + 1
      end
      if width < 400p
        let runts = runts + 1
      end
      if width < narrowest
        let narrowest = width
      end
      if previous > 0
        if rise - previous < 400p
          let runts = runts + 1
        end
        if rise - previous < narrowest
          let narrowest = rise - previous
        end
      end
      let previous = fall
      let w = floor(mean(starts + times le rise - latency - start) * windows + 0.5) - 1
      if w ge 0 & w lt count
        let in_window[w] = in_window[w] + 1
        if is_de = 1 & in_window[w] = 1
          let opened[w] = rise - start - starts[w]
        end
      else
        echo "error: a pulse on $out outside every window in run $&run"
        let failures = failures + 1
      end
      let passed = passed + 1
      let k = k + 1
    end

    * every enable time must pass at least one whole pulse
    let w = 0
    while w < count
      if in_window[w] < 1
        let phase_ps = times[w] * 1e12
        echo "error: $out passed no whole pulse with the enable at $&phase_ps ps"
        let failures = failures + 1
      end
      let w = w + 1
    end
    let is_de = 0
  end

  * report the run, then pick the next enable time
  let w = 0
  while w < count
    let phase_ps = times[w] * 1e12
    let opened_ns = opened[w] * 1e9
    echo "enable at $&phase_ps ps: first ck_de pulse $&opened_ns ns after the window start"
    let w = w + 1
  end
  if run = 0
    * take the latest enable time that opens early and the earliest that opens late
    let earliest = vecmin(opened)
    let low = -1
    let high = 2
    let w = 0
    while w < windows
      if opened[w] < earliest + 0.5n
        if phases[w] > low
          let low = phases[w]
          let low_opened = opened[w]
        end
      else
        if phases[w] < high
          let high = phases[w]
          let high_opened = opened[w]
        end
      end
      let w = w + 1
    end
    if low < 0 | high > 1 | high - low > 51p
      echo "error: the gate does not open one period later past a single enable time"
      let failures = failures + 1
      let runs = 1
    end
  else
    if opened[0] - low_opened < (high_opened - low_opened) / 2
      let low = times[0]
    else
      let high = times[0]
    end
  end
  destroy all
  let run = run + 1
end

* report only if every run and measure completed
let narrowest_ps = narrowest * 1e12
let low_ps = low * 1e12
let high_ps = high * 1e12
echo "bisection ended between $&low_ps and $&high_ps ps"
echo "gate: $&passed whole pulses passed, the narrowest high or low $&narrowest_ps ps"
if failures > 0
  echo "error: $&failures runs or measures failed, no figures"
else
  echo "runt_pulses = $&runts"
end
.endc
.end
