* rx_clock_divider behind rx_clock_tree, loaded by the deserialisers and the logic
vddt vddt 0 {vdd}
vddd vddd 0 {vdd}
vddx vddx 0 {vdd}
vddlog vddlog 0 {vdd}

* clk_pi pair, 1 GHz, 40 ps 20-80 % edges, 50 ohm per side, 20 um of wire
vsp srcp 0 pulse(0 {vdd} 0.2n 66.7p 66.7p 433.3p 1n)
vsn srcn 0 pulse({vdd} 0 0.2n 66.7p 66.7p 433.3p 1n)
rsp srcp clk_pi 50
rsn srcn clk_pi_b 50
xwp clk_pi 0 cparasitic c=3f
xwn clk_pi_b 0 cparasitic c=3f

* clock tree, gate opened at 2 ns, each slicer and deserialiser clock pin (60 fF and 2 fF,
* from their decks) estimated beside 60 um of route
ven enin 0 pwl(0 1.2 2n 1.2 2.05n 0)
xen en enin vddlog 0 sg13g2_inv_1
* both data offsets at 64, the zero-offset code
xoff_lo off_lo vddlog 0 sg13g2_tielo
xoff_hi off_hi vddlog 0 sg13g2_tiehi
xtree clk_pi clk_pi_b en off_lo off_lo off_lo off_lo off_lo off_lo off_hi
+ off_lo off_lo off_lo off_lo off_lo off_lo off_hi ck_de ck_do ck_ee ck_eo ck_div vddt 0 rx_clock_tree
xwde ck_de 0 cparasitic c=71f
xwdo ck_do 0 cparasitic c=71f
xwee ck_ee 0 cparasitic c=71f
xweo ck_eo 0 cparasitic c=71f
xwdv ck_div 0 cparasitic c=9f

* cell under test, 20 um to the deserialisers, rclk_250 and rclk_125 100 um to the logic
xdiv ck_div r500 r500b r250 r250b r125 vddd 0 rx_clock_divider
xw500 r500 0 cparasitic c=3f
xw500b r500b 0 cparasitic c=3f
xw250 r250 0 cparasitic c=15f
xw250b r250b 0 cparasitic c=3f
xw125 r125 0 cparasitic c=15f

* next stages: four deserialisers with quiet inputs, and kit buffers standing for the
* logic's clock inputs
xtie_lo lo vddlog 0 sg13g2_tielo
xtie_hi hi vddlog 0 sg13g2_tiehi
xdde lo ck_de ck_ee hi r500 r500b r250 r250b dde0 dde1 dde2 dde3 vddx 0 rx_deserialiser
xddo lo ck_do ck_eo hi r500 r500b r250 r250b ddo0 ddo1 ddo2 ddo3 vddx 0 rx_deserialiser
xdee lo ck_ee ck_ee hi r500 r500b r250 r250b dee0 dee1 dee2 dee3 vddx 0 rx_deserialiser
xdeo lo ck_eo ck_eo hi r500 r500b r250 r250b deo0 deo1 deo2 deo3 vddx 0 rx_deserialiser
xl250 lg250 r250 vddlog 0 sg13g2_buf_4
xl125 lg125 r125 vddlog 0 sg13g2_buf_4

.control
set num_threads=1
save v(vddd) v(ck_div) v(r500) v(r250) v(r250b) v(r125) i(vddd)
tran 5p 28n 0 5p
let vh = 0.5*v(vddd)[0]

* check the periods
meas tran t1 when v(r500)=$&vh rise=1 td=8n
meas tran t2 when v(r500)=$&vh rise=5 td=8n
meas tran t3 when v(r250)=$&vh rise=1 td=8n
meas tran t4 when v(r250)=$&vh rise=3 td=8n
meas tran t5 when v(r125)=$&vh rise=1 td=8n
meas tran t6 when v(r125)=$&vh rise=2 td=8n
let period_500_ns = (t2 - t1)/4*1e9
let period_250_ns = (t4 - t3)/2*1e9
let period_125_ns = (t6 - t5)*1e9
echo "period_500_ns = $&period_500_ns"
echo "period_250_ns = $&period_250_ns"
echo "period_125_ns = $&period_125_ns"

* delay from ck_div to each output, duty of rclk_250 and rclk_125
meas tran t125 when v(r125)=$&vh rise=1 td=12n
let before = t125 - 0.5n
meas tran t250 when v(r250)=$&vh rise=1 td=$&before
meas tran t250f when v(r250)=$&vh fall=1 td=t250
meas tran t250n when v(r250)=$&vh rise=1 td=t250f
meas tran t125f when v(r125)=$&vh fall=1 td=t125
meas tran t125n when v(r125)=$&vh rise=1 td=t125f
let before = t250 - 0.9n
meas tran tck when v(ck_div)=$&vh rise=1 td=$&before
meas tran t500 when v(r500)=$&vh cross=1 td=tck
let before = t250 - 0.5n
meas tran t250b when v(r250b)=$&vh fall=1 td=$&before
let delay_500_ps = (t500 - tck)*1e12
let delay_250_ps = (t250 - tck)*1e12
let align_125_ps = (t125 - t250)*1e12
let complement_skew_ps = (t250b - t250)*1e12
let duty_250_pct = 100*(t250f - t250)/(t250n - t250)
let duty_125_pct = 100*(t125f - t125)/(t125n - t125)
echo "delay_500_ps = $&delay_500_ps"
echo "delay_250_ps = $&delay_250_ps"
echo "align_125_ps = $&align_125_ps"
echo "complement_skew_ps = $&complement_skew_ps"
echo "duty_250_pct = $&duty_250_pct"
echo "duty_125_pct = $&duty_125_pct"

* supply current over 16 ns of running
meas tran idiv avg i(vddd) from=10n to=26n
let supply_ua = -idiv*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
