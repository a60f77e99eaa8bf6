* pi_core phase against code, through pi_output_buffer

* supplies and bias
Vsup vdd 0 {vdd}
Vsupb vddb 0 {vdd}
Vgnd vss 0 0
Ibc vdd ib_core 50u
Ibb vddb ib_buf 50u

* quadrature inputs
* 250 mV differential per pair at 0.9 V through 300 ohm per side, Q lagging I by 90 degrees
Vip sip 0 dc 0.9 sin(0.9 0.125 1g 0 0 0) ac 0.5
Vin sin 0 dc 0.9 sin(0.9 -0.125 1g 0 0 0) ac 0.5 180
Vqp sqp 0 dc 0.9 sin(0.9 0.125 1g 0 0 -90) ac 0.5 -90
Vqn sqn 0 dc 0.9 sin(0.9 -0.125 1g 0 0 -90) ac 0.5 90
Rip sip mip 300
Rin sin min 300
Rqp sqp mqp 300
Rqn sqn mqn 300
Vmip mip i_p dc 0
Vmin min i_n dc 0
Vmqp mqp q_p dc 0
Vmqn mqn q_n dc 0

* code, set from the control block
Vw0 w0 0 dc 0
Vw1 w1 0 dc 0
Vw2 w2 0 dc 0
Vw3 w3 0 dc 0
Vw4 w4 0 dc 0
Vw5 w5 0 dc 0
Vw6 w6 0 dc 0
Vw7 w7 0 dc 0
Vw8 w8 0 dc 0
Vw9 w9 0 dc 0
Vw10 w10 0 dc 0
Vw11 w11 0 dc 0
Vw12 w12 0 dc 0
Vw13 w13 0 dc 0
Vw14 w14 0 dc 0
Vw15 w15 0 dc 0
Vsi sign_i 0 dc 0
Vsq sign_q 0 dc 0

XCORE i_p i_n q_p q_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ sign_i sign_q ib_core out_p out_n vdd vss pi_core

* 20 um to the output buffer
XWOP out_p vss cparasitic c=3f
XWON out_n vss cparasitic c=3f
XBUF out_p out_n vss ib_buf clk_pi clk_pi_b vddb vss pi_output_buffer

* rx_clock_tree inputs and 20 um of route
XLP clk_pi vss cparasitic c=18f
XLN clk_pi_b vss cparasitic c=18f

.control
set num_threads=1
setplot const
let vs = @vsup[dc]
let vh = 0.5*vs
let phase = vector(64)
let duty = vector(64)
let icore = vector(64)
let ibuf = vector(64)
let c = 0
while c < 64

  * set the code
  let quad = floor(c/16)
  let n = c - 16*quad
  let units = 16 - n
  if quad = 1 | quad = 3
    let units = n
  end
  let si = 0
  if quad = 0 | quad = 3
    let si = 1
  end
  let sq = 0
  if quad < 2
    let sq = 1
  end
  let k = 0
  while k < 16
    let bit = 0
    if k < units
      let bit = vs
    end
    alter vw$&k dc = $&bit
    let k = k + 1
  end
  let bit = si*vs
  alter vsi dc = $&bit
  let bit = sq*vs
  alter vsq dc = $&bit

  * run a few periods and time a clk_pi rising edge
  * The I source crosses zero rising at every whole ns, so the edge time modulo 1 ns is
  * the phase against I.
  tran 5p 6n 0 10p
  meas tran tr when v(clk_pi)=$&vh rise=1 from=4n
  meas tran tf when v(clk_pi)=$&vh fall=1 from=tr
  meas tran tn when v(clk_pi)=$&vh rise=1 from=tf
  meas tran ic avg i(vsup) from=4n to=5n
  meas tran ib avg i(vsupb) from=4n to=5n
  let phase[c] = 360*(tr/1n - floor(tr/1n))
  let duty[c] = 100*(tf - tr)/(tn - tr)
  let icore[c] = -ic*1e6
  let ibuf[c] = -ib*1e6
  let p = phase[c]
  let d = duty[c]
  echo "code $&c phase_deg $&p duty_pct $&d"
  destroy all
  let c = c + 1
end

* unwrap the phase and find the steps
let step = 0*vector(64)
let rel = 0*vector(64)
let k = 1
while k < 65
  let prev = phase[k-1]
  let this = phase[0] + 360
  if k < 64
    let this = phase[k]
  end
  let d = this - prev
  let d = d - 360*floor((d + 180)/360)
  let step[k-1] = d
  if k < 64
    let rel[k] = rel[k-1] + d
  end
  let k = k + 1
end
let monotonic = 1
if vecmin(step) <= 0
  let monotonic = 0
end
let max_step_ps = vecmax(step)*1000/360
let min_step_ps = vecmin(step)*1000/360
let ideal = vector(64)*360/64
let err = rel - ideal
let inl_deg = vecmax(abs(err))
let err_c = err - mean(err)
let inl_centred_deg = vecmax(abs(err_c))
let total_deg = rel[63] + step[63]
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let core_ua = mean(icore)
let buffer_ua = mean(ibuf)
let power_mw = (core_ua + buffer_ua)*vs*1e-3

* input capacitance per pin at 1 GHz, mid-quadrant code 8
let k = 0
while k < 16
  let bit = 0
  if k < 8
    let bit = vs
  end
  alter vw$&k dc = $&bit
  let k = k + 1
end
alter vsi dc = $&vs
alter vsq dc = $&vs
ac lin 1 1g 1g
let cin_ip_ff = imag(i(vmip)/v(i_p))/(2*pi*1e9)*1e15
let cin_in_ff = imag(i(vmin)/v(i_n))/(2*pi*1e9)*1e15
let cin_qp_ff = imag(i(vmqp)/v(q_p))/(2*pi*1e9)*1e15
let cin_qn_ff = imag(i(vmqn)/v(q_n))/(2*pi*1e9)*1e15
let phase0 = phase[0]

echo "monotonic = $&monotonic"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "inl_deg = $&inl_deg"
echo "inl_centred_deg = $&inl_centred_deg"
echo "total_deg = $&total_deg"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "core_ua = $&core_ua"
echo "buffer_ua = $&buffer_ua"
echo "power_mw = $&power_mw"
echo "phase_code0_deg = $&phase0"
echo "cin_ip_ff = $&cin_ip_ff"
echo "cin_in_ff = $&cin_in_ff"
echo "cin_qp_ff = $&cin_qp_ff"
echo "cin_qn_ff = $&cin_qn_ff"
.endc
.end
