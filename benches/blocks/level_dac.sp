* level_dac code sweep and kickback
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 vcm=0.9

* supplies, the DAC on its own
Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vbias vdd_bias 0 {vdd}

* bias cell from the 50 uA bench reference, its level line over 100 um
Iref vdd_bias iref 50u
Xhi hi vdd 0 sg13g2_tiehi
Xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib vdd_bias 0 bias
XWib ib 0 cparasitic c=15f

* level code from the logic's registers
Vl0 l0_in 0 {c0*vdd}
Vl1 l1_in 0 {c1*vdd}
Vl2 l2_in 0 {c2*vdd}
Vl3 l3_in 0 {c3*vdd}
Vl4 l4_in 0 {c4*vdd}
Vl5 l5_in 0 {c5*vdd}
Xbl0 l0 l0_in vdd 0 sg13g2_buf_1
Xbl1 l1 l1_in vdd 0 sg13g2_buf_1
Xbl2 l2 l2_in vdd 0 sg13g2_buf_1
Xbl3 l3 l3_in vdd 0 sg13g2_buf_1
Xbl4 l4 l4_in vdd 0 sg13g2_buf_1
Xbl5 l5 l5_in vdd 0 sg13g2_buf_1

Xdac l0 l1 l2 l3 l4 l5 ib lv_p lv_n ref vdd_dac 0 level_dac

* routes to the slicers, 60 um each
XWlp lv_p 0 cparasitic c=9f
XWln lv_n 0 cparasitic c=9f
XWref ref 0 cparasitic c=9f

* slicer clocks on both phases through kit buffers
Vck ck_src 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
Vckb ckb_src 0 pulse({vdd} 0 0.3n 50p 50p 450p 1n)
Xck clk ck_src vdd 0 sg13g2_buf_4
Xckb clk_b ckb_src vdd 0 sg13g2_buf_4

* data at the front end's common mode, 100 mV alternating each nanosecond
Vip ip_src 0 pulse({vcm+0.05} {vcm-0.05} 0.9n 20p 20p 980p 2n)
Vin in_src 0 pulse({vcm-0.05} {vcm+0.05} 0.9n 20p 20p 980p 2n)
Rip ip_src in_p 300
Rin in_src in_n 300
XWip in_p 0 cparasitic c=9f
XWin in_n 0 cparasitic c=9f

* two error slicers on lv_p and lv_n, two data slicers on ref, trims at mid code
Vmid mid 0 {vdd}
Xee in_p in_n lv_p lv_n clk ee_xp ee_xn ee_q ee_qb vdd 0 slicer
Xeo in_p in_n lv_p lv_n clk_b eo_xp eo_xn eo_q eo_qb vdd 0 slicer
Xde in_p in_n ref ref clk de_xp de_xn de_q de_qb vdd 0 slicer
Xdo in_p in_n ref ref clk_b do_xp do_xn do_q do_qb vdd 0 slicer
Xtee ee_xp ee_xn 0 0 0 0 mid vdd 0 slicer_trim
Xteo eo_xp eo_xn 0 0 0 0 mid vdd 0 slicer_trim
Xtde de_xp de_xn 0 0 0 0 mid vdd 0 slicer_trim
Xtdo do_xp do_xn 0 0 0 0 mid vdd 0 slicer_trim

.control
set num_threads=1
set previous = 0
set min_step = 1000
set code = 0

* step through all 64 codes at DC
echo "sweeping 64 codes"
while $code < 64
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16) - 2*floor($code/32)
  let b5 = floor($code/32)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam c4 = $&b4
  alterparam c5 = $&b5
  reset
  op
  let level = (v(lv_p) - v(lv_n))*1000
  if $code = 0
    set level_zero = $&level
    let common = (v(lv_p) + v(lv_n))/2
    set common_zero = $&common
    let refv = v(ref)
    set ref_zero = $&refv
    let pin = v(ib)
    set pin_zero = $&pin
  else
    let step = level - $previous
    if step < $min_step
      set min_step = $&step
    end
  end
  set previous = $&level
  let next = $code + 1
  set code = $&next
end
let range = $previous - $level_zero
let step_avg = range/63
let monotonic = 0
if $min_step > 0
  let monotonic = 1
end
set range_mv = $&range
set step_mv = $&step_avg
set monotonic_flag = $&monotonic

* run the four slicers at code 63 and watch the DAC outputs
echo "running four slicers at code 63"
reset
tran 2p 6.3n
let kick = -1
let ref_kick = -1
let supply = 1
let half = v(vdd)[0]/2
let at_even = -10
let at_odd = -10
let level_diff = v(lv_p) - v(lv_n)
meas tran kick pp level_diff from=2.3n to=6.3n
meas tran ref_kick pp v(ref) from=2.3n to=6.3n
meas tran supply avg i(Vdac) from=2.3n to=6.3n
meas tran at_even find level_diff when v(clk)=$&half rise=5
meas tran at_odd find level_diff when v(clk_b)=$&half rise=5
if kick < 0 | ref_kick < 0 | supply > 0 | at_even < -5 | at_odd < -5
  echo "level_dac bench: a measure did not complete"
else
  let kick_mv = kick*1000
  let ref_kick_mv = ref_kick*1000
  let supply_ua = -supply*1e6
  let error_even = abs(at_even*1000 - $previous)
  let error_odd = abs(at_odd*1000 - $previous)
  let decision_error_mv = max(error_even, error_odd)
  echo "level_zero_mv = $level_zero"
  echo "level_range_mv = $range_mv"
  echo "level_step_mv = $step_mv"
  echo "level_min_step_mv = $min_step"
  echo "level_monotonic = $monotonic_flag"
  echo "level_common_v = $common_zero"
  echo "ref_v = $ref_zero"
  echo "ib_pin_v = $pin_zero"
  echo "level_kick_mv = $&kick_mv"
  echo "ref_kick_mv = $&ref_kick_mv"
  echo "level_error_at_decision_mv = $&decision_error_mv"
  echo "dac_supply_ua = $&supply_ua"
end
.endc
.end
