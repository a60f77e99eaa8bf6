* slicer across the input common-mode range
.param vcm=0.85 vd=0 va=0

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* clock through a kit buffer and a sense source, 60 um of route
Vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
Xck clk_buf ck_src vdd 0 sg13g2_buf_4
Vsense clk_buf clk 0
XWclk clk 0 cparasitic c=9f

* input differential vd, plus va alternating in sign each clock after 0.9 ns
Vip ip_src 0 pulse({vcm+(vd+va)/2} {vcm+(vd-va)/2} 0.9n 20p 20p 980p 2n)
Vin in_src 0 pulse({vcm-(vd+va)/2} {vcm-(vd-va)/2} 0.9n 20p 20p 980p 2n)
Rip ip_src in_p 300
Rin in_src in_n 300
XWip in_p 0 cparasitic c=9f
XWin in_n 0 cparasitic c=9f

* zero threshold at the same common mode
Vth th_src 0 {vcm}
Rtp th_src th_p 300
Rtn th_src th_n 300
XWtp th_p 0 cparasitic c=9f
XWtn th_n 0 cparasitic c=9f

* trim at mid code
Vmid mid 0 {vdd}
Xdut in_p in_n th_p th_n clk xp xn q qb vdd_dut 0 slicer
Xtrim xp xn 0 0 0 0 mid vdd_dut 0 slicer_trim
XWq q 0 cparasitic c=3f

* next stage: the slicer's deserialiser, its phases from a divider on the same clock
* Each divider node starts low, so the operating point never rests a toggle at mid-rail.
Xdiv clk_buf r500 r500b r250 r250b r125 vdd 0 rx_clock_divider
Xdes q clk_buf clk_buf vdd r500 r500b r250 r250b d0 d1 d2 d3 vdd 0 rx_deserialiser
.ic v(xdiv.xt1.m)=0 v(xdiv.s1)=0 v(xdiv.xt2.m)=0 v(xdiv.s2)=0 v(xdiv.xt3.m)=0 v(xdiv.s3)=0

.control
set num_threads=1
set failed = 0

foreach common 850 950
  echo "input common mode $common mV"
  let common_v = $common/1000
  alterparam vcm = $&common_v
  alterparam va = 0

  * find the threshold by bisection, one decision a step
  set low = -0.1
  set high = 0.1
  set step = 0
  while $step < 12
    let middle = ($low + $high)/2
    alterparam vd = $&middle
    reset
    tran 2p 1.1n
    let last = length(time) - 1
    if time[last] < 1.09n
      set failed = 1
    end
    let decision = v(q)[last] - v(qb)[last]
    if decision > 0
      set high = $&middle
    else
      set low = $&middle
    end
    let next = $step + 1
    set step = $&next
  end
  let found = ($low + $high)/2
  let found_mv = found*1000
  set threshold_$common = $&found_mv

  * clock to q at 5 mV either side of that threshold
  alterparam vd = $&found
  alterparam va = 5m
  reset
  tran 2p 7.9n
  let half = v(vdd)[0]/2
  let rise = -10
  let fall = -10
  let supply = 1
  let clock_charge = -1
  meas tran rise trig v(clk) val=$&half td=6.0n rise=1 targ v(q) val=$&half td=6.0n rise=1
  meas tran fall trig v(clk) val=$&half td=7.0n rise=1 targ v(q) val=$&half td=7.0n fall=1
  meas tran supply avg i(Vdut) from=3.0n to=7.0n
  meas tran clock_charge integ i(Vsense) from=6.2n to=6.7n
  if rise < -5 | fall < -5 | supply > 0 | clock_charge < 0
    set failed = 1
  end
  let ckq = max(rise, fall)*1e12
  set clk_to_q_$common = $&ckq
  let supply_ua = -supply*1e6
  set supply_$common = $&supply_ua
  let pin_ff = clock_charge/v(vdd)[0]*1e15
  set clk_pin_$common = $&pin_ff
end

if $failed = 0
  echo "threshold_cm850_mv = $threshold_850"
  echo "threshold_cm950_mv = $threshold_950"
  echo "clk_to_q_cm850_ps = $clk_to_q_850"
  echo "clk_to_q_cm950_ps = $clk_to_q_950"
  echo "slicer_supply_cm850_ua = $supply_850"
  echo "slicer_supply_cm950_ua = $supply_950"
  echo "clk_pin_ff = $clk_pin_850"
else
  echo "slicer bench: a run or a measure did not complete"
end
.endc
.end
