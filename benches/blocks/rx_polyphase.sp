* rx_polyphase driven by a front-end stand-in, loaded by pi_input_buffer

.param amp=0.2 cm=0.9 h3=0.05 tstart=2n tstop=42n
.param a1={amp/2} a3={h3*amp/2}

* supplies, one per cell
vddpp vddpp 0 {vdd}
vddpib vddpib 0 {vdd}
vddbias vddbias 0 {vdd}
vss vss 0 0

* bias lines, 50 uA sourced into each pin over 100 um of route
ibpp vddbias ib_pp 50u
ibpib vddbias ib_pib 50u
XWBPP ib_pp vss cparasitic c=15f
XWBPIB ib_pib vss cparasitic c=15f

* front-end stand-in: 1 GHz plus 5 % third harmonic, clock-low level before
* the start and after the stop, 300 ohm per side
vpf1 sp1 0 sin(0 {a1} 1g {tstart} 0 -90)
vpf3 sp3 sp1 sin(0 {a3} 3g {tstart} 0 90)
vps1 sp5 sp3 sin({-a1} {-a1} 1g {tstop} 0 -90)
vps3 sp7 sp5 sin({a3} {-a3} 3g {tstop} 0 90)
vpcm src_p sp7 {cm}
vnf1 sn1 0 sin(0 {-a1} 1g {tstart} 0 -90)
vnf3 sn3 sn1 sin(0 {-a3} 3g {tstart} 0 90)
vns1 sn5 sn3 sin({a1} {a1} 1g {tstop} 0 -90)
vns3 sn7 sn5 sin({-a3} {a3} 3g {tstop} 0 90)
vncm src_n sn7 {cm}
rsp src_p in_p 300
rsn src_n in_n 300
cfp in_p 0 20f
cfn in_n 0 20f
XWIP in_p vss cparasitic c=6f
XWIN in_n vss cparasitic c=6f

* cell under test and its next stage
XPP in_p in_n ib_pp i_p i_n q_p q_n vddpp vss rx_polyphase
XWI1 i_p vss cparasitic c=3f
XWI2 i_n vss cparasitic c=3f
XWQ1 q_p vss cparasitic c=3f
XWQ2 q_n vss cparasitic c=3f
XPIB i_p i_n q_p q_n ib_pib oi_p oi_n oq_p oq_n vddpib vss pi_input_buffer
cpi1 oi_p 0 50f
cpi2 oi_n 0 50f
cpq1 oq_p 0 50f
cpq2 oq_n 0 50f
XWO1 oi_p vss cparasitic c=3f
XWO2 oi_n vss cparasitic c=3f
XWO3 oq_p vss cparasitic c=3f
XWO4 oq_n vss cparasitic c=3f

.control
set num_threads=1
tran 2p 70n
let w0 = 2*pi*1e9

* measure fundamental and third harmonic at the filter outputs over ten cycles
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
let ic1 = vi*cos(w0*time)
let is1 = vi*sin(w0*time)
let ic3 = vi*cos(3*w0*time)
let is3 = vi*sin(3*w0*time)
let qc1 = vq*cos(w0*time)
let qs1 = vq*sin(w0*time)
let qc3 = vq*cos(3*w0*time)
let qs3 = vq*sin(3*w0*time)
meas tran mic1 integ ic1 from=32n to=42n
meas tran mis1 integ is1 from=32n to=42n
meas tran mic3 integ ic3 from=32n to=42n
meas tran mis3 integ is3 from=32n to=42n
meas tran mqc1 integ qc1 from=32n to=42n
meas tran mqs1 integ qs1 from=32n to=42n
meas tran mqc3 integ qc3 from=32n to=42n
meas tran mqs3 integ qs3 from=32n to=42n
let zi1 = (mic1 - j(mis1))/5e-9
let zi3 = (mic3 - j(mis3))/5e-9
let zq1 = (mqc1 - j(mqs1))/5e-9
let zq3 = (mqc3 - j(mqs3))/5e-9
let i_amp_mv = mag(zi1)*1000
let q_amp_mv = mag(zq1)*1000
let iq_ratio = q_amp_mv/i_amp_mv
let q_lag_deg = ph(zi1/zq1)*180/pi
let i_h3_pct = 100*mag(zi3)/mag(zi1)
let q_h3_pct = 100*mag(zq3)/mag(zq1)

* driver input level and supply current
let vin = v(in_p) - v(in_n)
meas tran in_pp pp vin from=32n to=42n
let in_amp_mv = in_pp*500
meas tran ipp avg i(vddpp) from=32n to=42n
let pp_ua = -ipp*1e6

* find when the cycle mean at the driver gates stays within 2 % of the
* amplitude after the clock starts
let ng = v(xpp.gate_p) - v(xpp.gate_n)
meas tran ampg pp ng from=32n to=42n
let lim = 0.01*ampg
let start_pp = 0
let k = 0
while k < 38
  let ta = 2e-9 + k*1e-9
  let tb = ta + 1e-9
  meas tran mg avg ng from=$&ta to=$&tb
  if abs(mg) > lim
    let start_pp = tb - 2e-9
  end
  let k = k + 1
end

* find the last time the gates leave that band after the clock stops
let ag = abs(ng)
meas tran tg when ag=lim fall=last from=42n
let start_ns = start_pp*1e9
let stop_ns = (tg - 42e-9)*1e9

echo "in_amp_mv = $&in_amp_mv"
echo "i_amp_mv = $&i_amp_mv"
echo "q_amp_mv = $&q_amp_mv"
echo "iq_ratio = $&iq_ratio"
echo "q_lag_deg = $&q_lag_deg"
echo "i_h3_pct = $&i_h3_pct"
echo "q_h3_pct = $&q_h3_pct"
echo "supply_ua = $&pp_ua"
echo "settle_start_ns = $&start_ns"
echo "settle_stop_ns = $&stop_ns"
.endc
.end
