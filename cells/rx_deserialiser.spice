* RX deserialiser 1 to 4
.subckt rx_deserialiser d ck rclk_500 rclk_500_b rclk_250 rclk_250_b q0 q1 q2 q3 vdd vss

* static latch, transparent while c is high, q follows d
.subckt rx_deserialiser_latch d c cb q vdd vss wn=0.42u wp=0.64u
* 0.42u pass gate and inverter, the smallest that holds 40 ps edges on one latch load
XTN d c m vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XTP d cb m vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XIN mb m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XIP mb m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
* output inverter, widened where q leaves the cell
XON q mb vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XOP q mb vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
* 0.3u keeper path, weak against the pass gate
XKN q cb m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XKP q c m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rx_deserialiser_latch

* flop on rising c, two latches
.subckt rx_deserialiser_flop d c cb q vdd vss wn=0.42u wp=0.64u
Xm d cb c mq vdd vss rx_deserialiser_latch
Xs mq c cb q vdd vss rx_deserialiser_latch wn={wn} wp={wp}
.ends rx_deserialiser_flop

* inverter
.subckt rx_deserialiser_inv in out vdd vss wn=0.42u wp=0.64u l=0.13u
XN out in vss vss sg13_lv_nmos w={wn} l={l} ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XP out in vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends rx_deserialiser_inv

* buffer ck into both phases, 0.42u keeps the slicer clock load near 2 fF
Xc1 ck ckb vdd vss rx_deserialiser_inv
Xc2 ckb ckp vdd vss rx_deserialiser_inv wn=0.84u wp=1.28u

* retime d on the next rising ck
Xr d ckp ckb r vdd vss rx_deserialiser_flop

* copy r on falling ck, half a cycle later
* a flop rather than a latch, because a latch closing on rising ck would race the new r
Xl r ckb ckp rl vdd vss rx_deserialiser_flop

* sample ck about 250 ps after rising rclk_500, so sel is high when ck runs in phase with it
* l=0.3u inverters: about 40 ps each, so the sample sits midway through the high half of ck_de
Xd1 rclk_500 rd1 vdd vss rx_deserialiser_inv l=0.3u
Xd2 rd1 rd2 vdd vss rx_deserialiser_inv l=0.3u
Xd3 rd2 rd3 vdd vss rx_deserialiser_inv l=0.3u
Xd4 rd3 rd4 vdd vss rx_deserialiser_inv l=0.3u
Xp ckp rd4 rd3 sel vdd vss rx_deserialiser_flop
Xpb sel selb vdd vss rx_deserialiser_inv

* pick the copy whose edges fall midway between the rclk_500 edges
* in phase (even slicers) take rl, in antiphase (odd slicers) take r
XSLN rl sel xm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSLP rl selb xm vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSRN r selb xm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSRP r sel xm vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xx1 xm xb vdd vss rx_deserialiser_inv
Xx2 xb x vdd vss rx_deserialiser_inv wn=0.84u wp=1.28u

* split into a on rising rclk_500 and b on falling rclk_500, then move b to the next rising edge
Xa x rclk_500 rclk_500_b a vdd vss rx_deserialiser_flop
Xb x rclk_500_b rclk_500 bn vdd vss rx_deserialiser_flop
Xbl bn rclk_500 rclk_500_b b vdd vss rx_deserialiser_flop

* hold the older pair from rising rclk_250
Xcb b rclk_250 rclk_250_b cb vdd vss rx_deserialiser_flop
Xca a rclk_250 rclk_250_b ca vdd vss rx_deserialiser_flop

* launch the word on falling rclk_250
* 0.84u/1.68u outputs: 100 um of route and a flop input, about 17 fF
Xq0 cb rclk_250_b rclk_250 q0 vdd vss rx_deserialiser_flop wn=0.84u wp=1.68u
Xq1 ca rclk_250_b rclk_250 q1 vdd vss rx_deserialiser_flop wn=0.84u wp=1.68u
Xq2 b rclk_250_b rclk_250 q2 vdd vss rx_deserialiser_flop wn=0.84u wp=1.68u
Xq3 a rclk_250_b rclk_250 q3 vdd vss rx_deserialiser_flop wn=0.84u wp=1.68u
.ends rx_deserialiser
