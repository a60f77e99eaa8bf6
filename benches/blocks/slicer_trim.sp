* slicer_trim steps at the major carries
.param vcm=0.9 vd=0 b0=0 b1=0 b2=0 b3=0 b4=1

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* clock through a kit buffer, 60 um of route
Vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
Xck clk ck_src vdd 0 sg13g2_buf_4
XWclk clk 0 cparasitic c=9f

* input and zero threshold through 300 ohm at the common mode
Vip ip_src 0 {vcm+vd/2}
Vin in_src 0 {vcm-vd/2}
Rip ip_src in_p 300
Rin in_src in_n 300
XWip in_p 0 cparasitic c=9f
XWin in_n 0 cparasitic c=9f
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
* the slicer's deserialiser stood in by a kit flop, as the trim deck runs 120 short decisions
Xload load_q load_qn 0 q vdd vdd 0 sg13g2_dfrbp_1
XWq q 0 cparasitic c=3f

.control
set num_threads=1
set failed = 0
set min_step = 1000

* thresholds either side of each carry, 12 bisection steps of one decision
foreach lower 0 7 15 23 30
  set first = 1
  let upper = $lower + 1
  set upper_code = $&upper
  foreach code $lower $upper_code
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
    let found = ($low + $high)/2*1000
    echo "code $code threshold $&found mV"
    if $first = 1
      set below = $&found
      set first = 0
    else
      let carry_step = found - $below
      echo "step into code $code is $&carry_step mV"
      if carry_step < $min_step
        set min_step = $&carry_step
      end
      if $code = 1
        set threshold_1 = $&found
        set threshold_0 = $below
      end
      if $code = 31
        set threshold_31 = $&found
      end
    end
  end
end

let lsb = ($threshold_31 - $threshold_0)/31
if $failed = 0
  echo "trim_lsb_mv = $&lsb"
  echo "threshold_code0_mv = $threshold_0"
  echo "threshold_code31_mv = $threshold_31"
  echo "trim_min_carry_step_mv = $min_step"
else
  echo "slicer_trim bench: a run did not complete"
end
.endc
.end
