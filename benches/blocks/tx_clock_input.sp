* tx_clock_input testbench
vddin vddin 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddlog vddlog 0 {vdd}

* drive the bench clock, 300 mV per side, 40 ps 20-80 % edges, 50 ohm per side
vsrcp srcp 0 pulse(0.45 0.75 0.2n 66.7p 66.7p 433.3p 1n)
vsrcn srcn 0 pulse(0.75 0.45 0.2n 66.7p 66.7p 433.3p 1n)
rsrcp srcp ckref_p 50
rsrcn srcn ckref_n 50

xin ckref_p ckref_n ck1g ck1g_b vddin 0 tx_clock_input

* load with the divider, two tx_mux2 cells and 60 um of wire (9 fF) per net
vrst rstin 0 pwl(0 0 3n 0 3.05n 1.2)
xrst rst rstin vddlog 0 sg13g2_inv_1
xdiv ck1g ck1g_b rst ck500 ck500_b ck250 ck250_b ck125 ck125_b vdddiv 0 tx_clock_divider
xmuxd vddlog 0 ck1g ck1g_b muxd muxd_b vddlog 0 tx_mux2
xmuxc vddlog 0 ck1g ck1g_b muxc muxc_b vddlog 0 tx_mux2
xwirep ck1g 0 cparasitic c=9f
xwiren ck1g_b 0 cparasitic c=9f

* load the divider outputs with two tx_serialiser cells, the logic's clock root buffers and 60 um each
xserd vddlog 0 vddlog 0 ck250 ck250_b ck500 ck500_b serd vddlog 0 tx_serialiser
xserc vddlog 0 vddlog 0 ck250 ck250_b ck500 ck500_b serc vddlog 0 tx_serialiser
xw500 ck500 0 cparasitic c=9f
xw500b ck500_b 0 cparasitic c=9f
xw250 ck250 0 cparasitic c=9f
xw250b ck250_b 0 cparasitic c=9f
xw125 ck125 0 cparasitic c=9f
xw125b ck125_b 0 cparasitic c=9f
xbuf125 word ck125 vddlog 0 sg13g2_buf_4
xbuf125b wordb ck125_b vddlog 0 sg13g2_buf_4
xbuf250 gear ck250 vddlog 0 sg13g2_buf_4

.control
set num_threads=1

* start from zero, because the DC point of the cross-coupled chain is metastable
tran 2p 30n 0 5p uic

* find the half-supply threshold
meas tran vsup avg v(vddin) from=1n to=2n
let vh = vsup / 2
let vlo = 0.2 * vsup
let vhi = 0.8 * vsup

* measure period and duty of ck1g over eight settled cycles
meas tran tr1 when v(ck1g)=$&vh rise=1 td=20n
meas tran tf1 when v(ck1g)=$&vh fall=1 td=$&tr1
meas tran tr9 when v(ck1g)=$&vh rise=9 td=20n
meas tran tf9 when v(ck1g)=$&vh fall=9 td=$&tr1
let period = 1e12 * (tr9 - tr1) / 8
let high = 0
let cycle = 1
while cycle < 9
  meas tran rise_at when v(ck1g)=$&vh rise=$&cycle td=20n
  meas tran fall_at when v(ck1g)=$&vh fall=$&cycle td=$&tr1
  let high = high + fall_at - rise_at
  let cycle = cycle + 1
end
let duty = 100 * high / (tr9 - tr1)

* measure delay from the input crossing and the skew to ck1g_b
let back = tr1 - 1n
meas tran tin when v(ckref_p)=v(ckref_n) rise=1 td=$&back
let early = tr1 - 250p
meas tran tbf when v(ck1g_b)=$&vh fall=1 td=$&early
meas tran tbr when v(ck1g_b)=$&vh rise=1 td=$&tr1
let delay = 1e12 * (tr1 - tin)
let skew_rise = 1e12 * (tbf - tr1)
let skew_fall = 1e12 * (tbr - tf1)

* measure edges 20-80 %
let before = tr1 - 500p
meas tran trise trig v(ck1g) val=$&vlo rise=1 td=$&before targ v(ck1g) val=$&vhi rise=1 td=$&before
meas tran tfall trig v(ck1g) val=$&vhi fall=1 td=$&tr1 targ v(ck1g) val=$&vlo fall=1 td=$&tr1
meas tran vmin min v(ck1g) from=20n to=28n
meas tran vmax max v(ck1g) from=20n to=28n

* measure the supply over eight cycles
meas tran iavg avg i(vddin) from=20n to=28n
let current = -1000 * iavg
let power = current * vsup

echo "ck1g_duty_pct = $&duty"
echo "ck1g_period_ps = $&period"
echo "ck1g_delay_ps = $&delay"
echo "ck1g_b_skew_rise_ps = $&skew_rise"
echo "ck1g_b_skew_fall_ps = $&skew_fall"
let rise = 1e12 * trise
let fall = 1e12 * tfall
echo "ck1g_rise_ps = $&rise"
echo "ck1g_fall_ps = $&fall"
echo "ck1g_low_v = $&vmin"
echo "ck1g_high_v = $&vmax"
echo "supply_ma = $&current"
echo "power_mw = $&power"
.endc
.end
