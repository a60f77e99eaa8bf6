* pi_output_buffer duty, park, hold and settling

* supplies
Vsup vdd 0 {vdd}
Vgnd vss 0 0
vbias vbias 0 {vdd}
vlog vlog 0 {vdd}
vtree vtree 0 {vdd}

* bench reference current into the bias cell, 100 um bias line
iiref vbias iref 50u
xtie_hi hi vlog 0 sg13g2_tiehi
xbias iref hi ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib ib_lvl vbias 0 bias
xw_ib ib 0 cparasitic c=15f

* interpolator output stand-in
* 250 mV differential (the end-of-quadrant level) at 0.9 V through the core's own rppd
* loads, the Thevenin equivalent of its steered currents.
* The clock starts at 5 ns, and a second source cancels it from 75 ns on.
Vsp sp 0 dc 0.9 sin(0.9 0.125 1g 5n 0 0)
Vsn sn 0 dc 0.9 sin(0.9 -0.125 1g 5n 0 0)
Vstp sp2 sp dc 0 sin(0 -0.125 1g 75n 0 0)
Vstn sn2 sn dc 0 sin(0 0.125 1g 75n 0 0)
Xrsp sp2 in_p vss rppd w=4u l=12.7u b=0
Xrsn sn2 in_n vss rppd w=4u l=12.7u b=0
XWIP in_p vss cparasitic c=3f
XWIN in_n vss cparasitic c=3f

* park from a kit buffer, 66 ns to 70 ns
Vpark spark 0 dc 0 pwl(0 0 66n 0 66.04n {vdd} 70n {vdd} 70.04n 0)
xb_park park spark vlog 0 sg13g2_buf_1

XDUT in_p in_n park ib clk_pi clk_pi_b vdd vss pi_output_buffer

* next stage: clock tree with its gate open over 20 um, the clock pins of each slicer and
* deserialiser (60 fF and 2 fF, from their decks) and of the divider estimated beside 60 um of route
XWP clk_pi vss cparasitic c=3f
XWN clk_pi_b vss cparasitic c=3f
* both data offsets at 64, the zero-offset code
xtie_lo lo vlog 0 sg13g2_tielo
xtree clk_pi clk_pi_b hi lo lo lo lo lo lo hi lo lo lo lo lo lo hi ck_de ck_do ck_ee ck_eo ck_div vtree 0 rx_clock_tree
xw_de ck_de 0 cparasitic c=71f
xw_do ck_do 0 cparasitic c=71f
xw_ee ck_ee 0 cparasitic c=71f
xw_eo ck_eo 0 cparasitic c=71f
xw_div ck_div 0 cparasitic c=12f

.tran 2p 90n 0 5p
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
set vhalf = "$&vh"
let vin = v(in_p) - v(in_n)

* measure the edge timing against the input crossings
meas tran t_in_55 when vin=0 rise=1 from=55n
meas tran t_ck_55 when v(clk_pi)=vh rise=1 from=55n
meas tran t_in_64 when vin=0 rise=1 from=63.5n
meas tran t_ck_64 when v(clk_pi)=vh rise=1 from=63.5n
meas tran t_rise when v(clk_pi)=vh rise=1 from=60n
meas tran t_fall when v(clk_pi)=vh fall=1 from=t_rise
meas tran t_next when v(clk_pi)=vh rise=1 from=t_fall
meas tran t_b_fall when v(clk_pi_b)=vh fall=1 from=60n
let delay_ps = (t_ck_64 - t_in_64)*1e12
let settle_error_ps = ((t_ck_55 - t_in_55) - (t_ck_64 - t_in_64))*1e12
let duty_pct = 100*(t_fall - t_rise)/(t_next - t_rise)
let skew_ps = (t_b_fall - t_rise)*1e12

* measure supply current with the clock running
meas tran i_run avg i(vsup) from=56n to=64n
let supply_ua = -i_run*1e6
let power_mw = -i_run*v(vdd)[0]*1e3

* check park with the clock still running
meas tran park_hi max v(clk_pi) from=67n to=70n
meas tran park_b_lo min v(clk_pi_b) from=67n to=70n

* check that the state holds after the clock stops
meas tran hold_min min v(clk_pi) from=78n to=90n
meas tran hold_max max v(clk_pi) from=78n to=90n
meas tran hold_b_min min v(clk_pi_b) from=78n to=90n
meas tran hold_b_max max v(clk_pi_b) from=78n to=90n
let hold_swing_v = (hold_max - hold_min) + (hold_b_max - hold_b_min)

echo "delay_ps = $&delay_ps"
echo "settle_error_ps = $&settle_error_ps"
echo "duty_pct = $&duty_pct"
echo "skew_ps = $&skew_ps"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "park_clk_pi_max_v = $&park_hi"
echo "park_clk_pi_b_min_v = $&park_b_lo"
echo "hold_swing_v = $&hold_swing_v"
set delay_full = "$&delay_ps"

* repeat at the mid-quadrant level of the core (0.71 times) for the delay spread
alter @vsp[sin] = [ 0.9 0.0884 1g 5n 0 0 ]
alter @vsn[sin] = [ 0.9 -0.0884 1g 5n 0 0 ]
alter @vstp[sin] = [ 0 -0.0884 1g 75n 0 0 ]
alter @vstn[sin] = [ 0 0.0884 1g 75n 0 0 ]
tran 2p 66n 0 5p
let vin = v(in_p) - v(in_n)
meas tran t_in_low when vin=0 rise=1 from=63.5n
meas tran t_ck_low when v(clk_pi)=$vhalf rise=1 from=63.5n
let delay_spread_ps = (t_ck_low - t_in_low)*1e12 - $delay_full
echo "delay_spread_ps = $&delay_spread_ps"
.endc
.end
