* slicer trim span and clock to q
.param vcm=0.9 vd=0 va=0 b0=0 b1=0 b2=0 b3=0 b4=1

* supplies, the slicer and its trim on their own
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* clock through a kit buffer, first rising edge at 0.3 ns, 60 um of route
Vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
Xck clk ck_src vdd 0 sg13g2_buf_4
XWclk clk 0 cparasitic c=9f

* input differential vd, plus va alternating in sign each clock after 0.9 ns
Vip ip_src 0 pulse({vcm+(vd+va)/2} {vcm+(vd-va)/2} 0.9n 20p 20p 980p 2n)
Vin in_src 0 pulse({vcm-(vd+va)/2} {vcm-(vd-va)/2} 0.9n 20p 20p 980p 2n)
Rip ip_src in_p 300
Rin in_src in_n 300
XWip in_p 0 cparasitic c=9f
XWin in_n 0 cparasitic c=9f

* zero threshold at the common mode
Vth th_src 0 {vcm}
Rtp th_src th_p 300
Rtn th_src th_n 300
XWtp th_p 0 cparasitic c=9f
XWtn th_n 0 cparasitic c=9f

* trim code
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}

Xdut in_p in_n th_p th_n clk xp xn q qb vdd_dut 0 slicer
Xtrim xp xn t0 t1 t2 t3 t4 vdd_dut 0 slicer_trim

* deserialiser input estimated as a kit flop's D pin, 20 um of route
Xload load_q load_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
XWq q 0 cparasitic c=3f

.control
set num_threads=1
set failed = 0

* find the threshold at codes 16, 0 and 31 by bisection, one decision a step
foreach code 16 0 31
  echo "searching the threshold at code $code"
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  set low = -0.15
  set high = 0.15
  set step = 0
  while $step < 13
    let middle = ($low + $high)/2
    alterparam vd = $&middle
    reset
    tran 2p 1.1n
    * read q and qb at the end of the run, after checking that the run got there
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
  let found = ($low + $high)/2*1000
  set vth_$code = $&found
  echo "code $code threshold $&found mV"
end

* compare both ends with the mid code
let trim_up_mv = $vth_31 - $vth_16
let trim_down_mv = $vth_16 - $vth_0
let trim_span_mv = min(trim_up_mv, trim_down_mv)
set up_mv = $&trim_up_mv
set down_mv = $&trim_down_mv
set span_mv = $&trim_span_mv

* run at 5 mV either side of the mid-code threshold, q toggling every clock
echo "measuring clock to q at 5 mV overdrive"
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b4 = 1
let vth_mid = $vth_16/1000
alterparam vd = $&vth_mid
alterparam va = 5m
reset
tran 2p 7.9n
let half = v(vdd)[0]/2
let ckq_rise_a = -10
let ckq_fall_a = -10
let ckq_rise_b = -10
let ckq_fall_b = -10
let supply = 1
meas tran ckq_rise_a trig v(clk) val=$&half td=4.0n rise=1 targ v(q) val=$&half td=4.0n rise=1
meas tran ckq_fall_a trig v(clk) val=$&half td=5.0n rise=1 targ v(q) val=$&half td=5.0n fall=1
meas tran ckq_rise_b trig v(clk) val=$&half td=6.0n rise=1 targ v(q) val=$&half td=6.0n rise=1
meas tran ckq_fall_b trig v(clk) val=$&half td=7.0n rise=1 targ v(q) val=$&half td=7.0n fall=1
meas tran supply avg i(Vdut) from=3.0n to=7.0n
if ckq_rise_a < -5 | ckq_fall_a < -5 | ckq_rise_b < -5 | ckq_fall_b < -5 | supply > 0
  set failed = 1
end
let clk_to_q_ps = max(max(ckq_rise_a, ckq_fall_a), max(ckq_rise_b, ckq_fall_b))*1e12
let slicer_supply_ua = -supply*1e6

* print the figures only when every run and measure completed
if $failed = 0
  echo "trim_up_mv = $up_mv"
  echo "trim_down_mv = $down_mv"
  echo "trim_span_mv = $span_mv"
  echo "clk_to_q_ps = $&clk_to_q_ps"
  echo "slicer_supply_ua = $&slicer_supply_ua"
else
  echo "slicer bench: a run or a measure did not complete"
end
.endc
.end
