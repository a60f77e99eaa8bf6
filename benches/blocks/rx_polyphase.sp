* rx_polyphase in the forwarded clock path

* supplies, one per cell
vfe vfe 0 {vdd}
vddpp vddpp 0 {vdd}
vddpib vddpib 0 {vdd}
vbias vbias 0 {vdd}
vlog vlog 0 {vdd}

* bench reference current into the bias cell, 100 um bias lines
iiref vbias iref 50u
xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vbias 0 bias
xw_ibc ib_fe_c 0 cparasitic c=15f
xw_ibpp ib_pp 0 cparasitic c=15f
xw_ibpib ib_pib 0 cparasitic c=15f

* enable from a kit tie cell
xtie_hi hi vlog 0 sg13g2_tiehi

* forwarded clock at the SST: 1 GHz from 2 ns to 42 ns, clock-low level outside,
* 0 to 1.2 V, 40 ps 20-80 % edges, 50 ohm per side
vcp cp 0 pwl(0 0 2n 0 2.067n {vdd} 2.500n {vdd} 2.567n 0 3.000n 0 3.067n {vdd} 3.500n {vdd}
+ 3.567n 0 4.000n 0 4.067n {vdd} 4.500n {vdd} 4.567n 0 5.000n 0 5.067n {vdd} 5.500n {vdd}
+ 5.567n 0 6.000n 0 6.067n {vdd} 6.500n {vdd} 6.567n 0 7.000n 0 7.067n {vdd} 7.500n {vdd}
+ 7.567n 0 8.000n 0 8.067n {vdd} 8.500n {vdd} 8.567n 0 9.000n 0 9.067n {vdd} 9.500n {vdd}
+ 9.567n 0 10.000n 0 10.067n {vdd} 10.500n {vdd} 10.567n 0 11.000n 0 11.067n {vdd} 11.500n {vdd}
+ 11.567n 0 12.000n 0 12.067n {vdd} 12.500n {vdd} 12.567n 0 13.000n 0 13.067n {vdd} 13.500n {vdd}
+ 13.567n 0 14.000n 0 14.067n {vdd} 14.500n {vdd} 14.567n 0 15.000n 0 15.067n {vdd} 15.500n {vdd}
+ 15.567n 0 16.000n 0 16.067n {vdd} 16.500n {vdd} 16.567n 0 17.000n 0 17.067n {vdd} 17.500n {vdd}
+ 17.567n 0 18.000n 0 18.067n {vdd} 18.500n {vdd} 18.567n 0 19.000n 0 19.067n {vdd} 19.500n {vdd}
+ 19.567n 0 20.000n 0 20.067n {vdd} 20.500n {vdd} 20.567n 0 21.000n 0 21.067n {vdd} 21.500n {vdd}
+ 21.567n 0 22.000n 0 22.067n {vdd} 22.500n {vdd} 22.567n 0 23.000n 0 23.067n {vdd} 23.500n {vdd}
+ 23.567n 0 24.000n 0 24.067n {vdd} 24.500n {vdd} 24.567n 0 25.000n 0 25.067n {vdd} 25.500n {vdd}
+ 25.567n 0 26.000n 0 26.067n {vdd} 26.500n {vdd} 26.567n 0 27.000n 0 27.067n {vdd} 27.500n {vdd}
+ 27.567n 0 28.000n 0 28.067n {vdd} 28.500n {vdd} 28.567n 0 29.000n 0 29.067n {vdd} 29.500n {vdd}
+ 29.567n 0 30.000n 0 30.067n {vdd} 30.500n {vdd} 30.567n 0 31.000n 0 31.067n {vdd} 31.500n {vdd}
+ 31.567n 0 32.000n 0 32.067n {vdd} 32.500n {vdd} 32.567n 0 33.000n 0 33.067n {vdd} 33.500n {vdd}
+ 33.567n 0 34.000n 0 34.067n {vdd} 34.500n {vdd} 34.567n 0 35.000n 0 35.067n {vdd} 35.500n {vdd}
+ 35.567n 0 36.000n 0 36.067n {vdd} 36.500n {vdd} 36.567n 0 37.000n 0 37.067n {vdd} 37.500n {vdd}
+ 37.567n 0 38.000n 0 38.067n {vdd} 38.500n {vdd} 38.567n 0 39.000n 0 39.067n {vdd} 39.500n {vdd}
+ 39.567n 0 40.000n 0 40.067n {vdd} 40.500n {vdd} 40.567n 0 41.000n 0 41.067n {vdd} 41.500n {vdd}
+ 41.567n 0 42.000n 0)
vcn cn 0 pwl(0 {vdd} 2n {vdd} 2.067n 0 2.500n 0 2.567n {vdd} 3.000n {vdd} 3.067n 0 3.500n 0
+ 3.567n {vdd} 4.000n {vdd} 4.067n 0 4.500n 0 4.567n {vdd} 5.000n {vdd} 5.067n 0 5.500n 0
+ 5.567n {vdd} 6.000n {vdd} 6.067n 0 6.500n 0 6.567n {vdd} 7.000n {vdd} 7.067n 0 7.500n 0
+ 7.567n {vdd} 8.000n {vdd} 8.067n 0 8.500n 0 8.567n {vdd} 9.000n {vdd} 9.067n 0 9.500n 0
+ 9.567n {vdd} 10.000n {vdd} 10.067n 0 10.500n 0 10.567n {vdd} 11.000n {vdd} 11.067n 0 11.500n 0
+ 11.567n {vdd} 12.000n {vdd} 12.067n 0 12.500n 0 12.567n {vdd} 13.000n {vdd} 13.067n 0 13.500n 0
+ 13.567n {vdd} 14.000n {vdd} 14.067n 0 14.500n 0 14.567n {vdd} 15.000n {vdd} 15.067n 0 15.500n 0
+ 15.567n {vdd} 16.000n {vdd} 16.067n 0 16.500n 0 16.567n {vdd} 17.000n {vdd} 17.067n 0 17.500n 0
+ 17.567n {vdd} 18.000n {vdd} 18.067n 0 18.500n 0 18.567n {vdd} 19.000n {vdd} 19.067n 0 19.500n 0
+ 19.567n {vdd} 20.000n {vdd} 20.067n 0 20.500n 0 20.567n {vdd} 21.000n {vdd} 21.067n 0 21.500n 0
+ 21.567n {vdd} 22.000n {vdd} 22.067n 0 22.500n 0 22.567n {vdd} 23.000n {vdd} 23.067n 0 23.500n 0
+ 23.567n {vdd} 24.000n {vdd} 24.067n 0 24.500n 0 24.567n {vdd} 25.000n {vdd} 25.067n 0 25.500n 0
+ 25.567n {vdd} 26.000n {vdd} 26.067n 0 26.500n 0 26.567n {vdd} 27.000n {vdd} 27.067n 0 27.500n 0
+ 27.567n {vdd} 28.000n {vdd} 28.067n 0 28.500n 0 28.567n {vdd} 29.000n {vdd} 29.067n 0 29.500n 0
+ 29.567n {vdd} 30.000n {vdd} 30.067n 0 30.500n 0 30.567n {vdd} 31.000n {vdd} 31.067n 0 31.500n 0
+ 31.567n {vdd} 32.000n {vdd} 32.067n 0 32.500n 0 32.567n {vdd} 33.000n {vdd} 33.067n 0 33.500n 0
+ 33.567n {vdd} 34.000n {vdd} 34.067n 0 34.500n 0 34.567n {vdd} 35.000n {vdd} 35.067n 0 35.500n 0
+ 35.567n {vdd} 36.000n {vdd} 36.067n 0 36.500n 0 36.567n {vdd} 37.000n {vdd} 37.067n 0 37.500n 0
+ 37.567n {vdd} 38.000n {vdd} 38.067n 0 38.500n 0 38.567n {vdd} 39.000n {vdd} 39.067n 0 39.500n 0
+ 39.567n {vdd} 40.000n {vdd} 40.067n 0 40.500n 0 40.567n {vdd} 41.000n {vdd} 41.067n 0 41.500n 0
+ 41.567n {vdd} 42.000n {vdd})
rcp cp txc_p 50
rcn cn txc_n 50

* data lane quiet at mid level, its far end terminated in rppd
vmid mid 0 {vdd/2}
rdp mid txd_p 50
rdn mid txd_n 50
xrt1 rxd_p 0 0 rppd w=10u l=1.6u b=0
xrt2 rxd_n 0 0 rppd w=10u l=1.6u b=0

* pads and channel
xpad1 txd_p vlog 0 pad_esd
xpad2 txd_n vlog 0 pad_esd
xpad3 txc_p vlog 0 pad_esd
xpad4 txc_n vlog 0 pad_esd
xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm
xpad7 rxc_p vlog 0 pad_esd
xpad8 rxc_n vlog 0 pad_esd
xw1 rxc_p 0 cparasitic c=7.5f
xw2 rxc_n 0 cparasitic c=7.5f

* clock front end, 40 um to the filter
xfe rxc_p rxc_n hi ib_fe_c in_p in_n vfe 0 rx_front_end
xw_cp in_p 0 cparasitic c=6f
xw_cn in_n 0 cparasitic c=6f

* cell under test, 20 um to its next stage
xpp in_p in_n ib_pp i_p i_n q_p q_n vddpp 0 rx_polyphase
xw_ip i_p 0 cparasitic c=3f
xw_in i_n 0 cparasitic c=3f
xw_qp q_p 0 cparasitic c=3f
xw_qn q_n 0 cparasitic c=3f

* next stage: input buffer into 20 um and an estimated interpolator input
xpib i_p i_n q_p q_n ib_pib ai_p ai_n aq_p aq_n vddpib 0 pi_input_buffer
xw_aip ai_p 0 cparasitic c=53f
xw_ain ai_n 0 cparasitic c=53f
xw_aqp aq_p 0 cparasitic c=53f
xw_aqn aq_n 0 cparasitic c=53f

.control
set num_threads=1
save v(in_p) v(in_n) v(i_p) v(i_n) v(q_p) v(q_n) v(xpp.gate_p) v(xpp.gate_n) i(vddpp)
tran 5p 70n 0 5p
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

* driver input level, its third harmonic and the supply current
let vin = v(in_p) - v(in_n)
meas tran in_pp pp vin from=32n to=42n
let in_amp_mv = in_pp*500
let nc1 = vin*cos(w0*time)
let ns1 = vin*sin(w0*time)
let nc3 = vin*cos(3*w0*time)
let ns3 = vin*sin(3*w0*time)
meas tran mnc1 integ nc1 from=32n to=42n
meas tran mns1 integ ns1 from=32n to=42n
meas tran mnc3 integ nc3 from=32n to=42n
meas tran mns3 integ ns3 from=32n to=42n
let in_h3_pct = 100*sqrt(mnc3^2 + mns3^2)/sqrt(mnc1^2 + mns1^2)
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
echo "in_h3_pct = $&in_h3_pct"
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
