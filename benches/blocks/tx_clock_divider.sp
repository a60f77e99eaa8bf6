* tx_clock_divider testbench
vddin vddin 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddlog vddlog 0 {vdd}

* drive ck1g from the bench clock through the real receiver, loaded by two tx_mux2 cells and 60 um
vsrcp srcp 0 pulse(0.45 0.75 0.2n 66.7p 66.7p 433.3p 1n)
vsrcn srcn 0 pulse(0.75 0.45 0.2n 66.7p 66.7p 433.3p 1n)
rsrcp srcp ckref_p 50
rsrcn srcn ckref_n 50
xin ckref_p ckref_n ck1g ck1g_b vddin 0 tx_clock_input
xmuxd vddlog 0 ck1g ck1g_b muxd muxd_b vddlog 0 tx_mux2
xmuxc vddlog 0 ck1g ck1g_b muxc muxc_b vddlog 0 tx_mux2
xwirep ck1g 0 cparasitic c=9f
xwiren ck1g_b 0 cparasitic c=9f

* release the reset between two ck1g edges
vrst rstin 0 pwl(0 0 6.85n 0 6.9n 1.2)
xrst rst rstin vddlog 0 sg13g2_inv_1

xdiv ck1g ck1g_b rst ck500 ck500_b ck250 ck250_b ck125 ck125_b vdddiv 0 tx_clock_divider

* load ck500 and ck250 with two tx_serialiser cells and 60 um (9 fF) each
xserd vddlog 0 vddlog 0 ck250 ck250_b ck500 ck500_b serd vddlog 0 tx_serialiser
xserc vddlog 0 vddlog 0 ck250 ck250_b ck500 ck500_b serc vddlog 0 tx_serialiser
xw500 ck500 0 cparasitic c=9f
xw500b ck500_b 0 cparasitic c=9f
xw250 ck250 0 cparasitic c=9f
xw250b ck250_b 0 cparasitic c=9f

* load ck125, its complement and ck250 with the logic's clock root buffers and 60 um each
xw125 ck125 0 cparasitic c=9f
xw125b ck125_b 0 cparasitic c=9f
xbuf125 word ck125 vddlog 0 sg13g2_buf_4
xbuf125b wordb ck125_b vddlog 0 sg13g2_buf_4
xbuf250 gear ck250 vddlog 0 sg13g2_buf_4

.control
set num_threads=1

* start from zero, because the DC point of the cross-coupled chain is metastable
tran 2p 32n 0 5p uic

* find the thresholds
meas tran vsup avg v(vdddiv) from=1n to=2n
let vh = vsup / 2
let vlo = 0.2 * vsup
let vhi = 0.8 * vsup

* check the outputs rest low during reset
meas tran hold500 max v(ck500) from=2n to=6.8n
meas tran hold250 max v(ck250) from=2n to=6.8n
meas tran hold125 max v(ck125) from=2n to=6.8n
meas tran hold500b min v(ck500_b) from=2n to=6.8n
meas tran hold250b min v(ck250_b) from=2n to=6.8n
meas tran hold125b min v(ck125_b) from=2n to=6.8n
let rest_high = max(max(hold500, hold250), hold125)
let rest_low = min(min(hold500b, hold250b), hold125b)
echo "reset_out_max_v = $&rest_high"
echo "reset_out_b_min_v = $&rest_low"

* find the first rising ck1g after reset and the first rise of each output
meas tran trel when v(rst)=$&vh fall=1 td=2n
meas tran tck when v(ck1g)=$&vh rise=1 td=$&trel
meas tran t500 when v(ck500)=$&vh rise=1 td=$&trel
meas tran t250 when v(ck250)=$&vh rise=1 td=$&trel
meas tran t125 when v(ck125)=$&vh rise=1 td=$&trel
meas tran tck2 when v(ck1g)=$&vh rise=2 td=$&trel
let first500 = 1e12 * (t500 - tck)
let first250 = 1e12 * (t250 - tck)
let first125 = 1e12 * (t125 - tck)
let next_edge = 1e12 * (tck2 - tck)
echo "first_edge_delay_ck500_ps = $&first500"
echo "first_edge_delay_ck250_ps = $&first250"
echo "first_edge_delay_ck125_ps = $&first125"
echo "ck1g_period_after_reset_ps = $&next_edge"

* measure settled delays from the ck1g edge 16 ns after release
let tref = tck + 15.9n
meas tran tcks when v(ck1g)=$&vh rise=1 td=$&tref
meas tran t500s when v(ck500)=$&vh rise=1 td=$&tcks
meas tran t250s when v(ck250)=$&vh rise=1 td=$&tcks
meas tran t125s when v(ck125)=$&vh rise=1 td=$&tcks
meas tran t500bs when v(ck500_b)=$&vh fall=1 td=$&tcks
meas tran t250bs when v(ck250_b)=$&vh fall=1 td=$&tcks
meas tran t125bs when v(ck125_b)=$&vh fall=1 td=$&tcks
let d500 = 1e12 * (t500s - tcks)
let d250 = 1e12 * (t250s - tcks)
let d125 = 1e12 * (t125s - tcks)
let s500 = 1e12 * (t500bs - t500s)
let s250 = 1e12 * (t250bs - t250s)
let s125 = 1e12 * (t125bs - t125s)
echo "delay_ck500_ps = $&d500"
echo "delay_ck250_ps = $&d250"
echo "delay_ck125_ps = $&d125"
echo "skew_ck500_b_ps = $&s500"
echo "skew_ck250_b_ps = $&s250"
echo "skew_ck125_b_ps = $&s125"

* measure periods and duty from the first rise after release
meas tran p500a when v(ck500)=$&vh rise=2 td=$&trel
meas tran p500b when v(ck500)=$&vh rise=9 td=$&trel
meas tran f500 when v(ck500)=$&vh fall=1 td=$&p500a
meas tran p250a when v(ck250)=$&vh rise=2 td=$&trel
meas tran p250b when v(ck250)=$&vh rise=5 td=$&trel
meas tran f250 when v(ck250)=$&vh fall=1 td=$&p250a
meas tran p125a when v(ck125)=$&vh rise=2 td=$&trel
meas tran p125b when v(ck125)=$&vh rise=3 td=$&trel
meas tran f125 when v(ck125)=$&vh fall=1 td=$&p125a
let per500 = 1e12 * (p500b - p500a) / 7
let per250 = 1e12 * (p250b - p250a) / 3
let per125 = 1e12 * (p125b - p125a)
let gap125 = 1e12 * (p125a - t125)
let duty500 = 100 * (f500 - p500a) / (per500 * 1e-12)
let duty250 = 100 * (f250 - p250a) / (per250 * 1e-12)
let duty125 = 100 * (f125 - p125a) / (per125 * 1e-12)
echo "ck500_period_ps = $&per500"
echo "ck250_period_ps = $&per250"
echo "ck125_period_ps = $&per125"
echo "ck125_first_period_ps = $&gap125"
echo "ck500_duty_pct = $&duty500"
echo "ck250_duty_pct = $&duty250"
echo "ck125_duty_pct = $&duty125"

* check each level stays clean between edges over one ck125 cycle
let wa = p125a + 150p
let wb = f125 - 150p
let wc = f125 + 150p
let wd = p125b - 150p
meas tran h125 min v(ck125) from=$&wa to=$&wb
meas tran l125 max v(ck125) from=$&wc to=$&wd
let wa = p250a + 150p
let wb = f250 - 150p
let wc = f250 + 150p
let wd = p250a + per250 * 1e-12 - 150p
meas tran h250 min v(ck250) from=$&wa to=$&wb
meas tran l250 max v(ck250) from=$&wc to=$&wd
let wa = p500a + 150p
let wb = f500 - 150p
let wc = f500 + 150p
let wd = p500a + per500 * 1e-12 - 150p
meas tran h500 min v(ck500) from=$&wa to=$&wb
meas tran l500 max v(ck500) from=$&wc to=$&wd
echo "ck125_high_min_v = $&h125"
echo "ck125_low_max_v = $&l125"
echo "ck250_high_min_v = $&h250"
echo "ck250_low_max_v = $&l250"
echo "ck500_high_min_v = $&h500"
echo "ck500_low_max_v = $&l500"

* measure edges 20-80 % of ck500
meas tran trise trig v(ck500) val=$&vlo rise=1 td=$&tcks targ v(ck500) val=$&vhi rise=1 td=$&tcks
meas tran tfall trig v(ck500) val=$&vhi fall=1 td=$&tcks targ v(ck500) val=$&vlo fall=1 td=$&tcks
let rise = 1e12 * trise
let fall = 1e12 * tfall
echo "ck500_rise_ps = $&rise"
echo "ck500_fall_ps = $&fall"

* measure the supplies over two ck125 cycles
let ta = tck + 8n
let tb = tck + 24n
meas tran idiv avg i(vdddiv) from=$&ta to=$&tb
meas tran iin avg i(vddin) from=$&ta to=$&tb
let divider_ma = -1000 * idiv
let input_ma = -1000 * iin
let total_mw = (divider_ma + input_ma) * vsup
echo "divider_supply_ma = $&divider_ma"
echo "input_supply_ma = $&input_ma"
echo "total_power_mw = $&total_mw"
.endc
.end
