* RX deserialiser 1 to 4
.subckt rx_deserialiser d ck ck_ref late rclk_500 rclk_500_b rclk_250 rclk_250_b q0 q1 q2 q3 vdd vss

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

* buffer ck_ref into both phases, 0.42u keeps the slicer clock load near 2 fF
Xc1 ck_ref ckb vdd vss rx_deserialiser_inv
Xc2 ckb ckp vdd vss rx_deserialiser_inv wn=0.84u wp=1.28u

* buffer the slicer's own ck for the hold latch alone
* Same 0.42u input as Xc1, so that ck and ck_ref see equal loads and insertion delays
Xo1 ck ownb vdd vss rx_deserialiser_inv
Xo2 ownb own vdd vss rx_deserialiser_inv

* hold d while own ck is high
* Open while ck is low, so dh carries the decision of a ck edge from 500 ps after it (plus the
* latch delay) to 1.5 ns after it. Rising ck_ref then takes it for data clock offsets from
* -500 ps up to 500 ps less the latch and flop delays (+150 ps at ss_cold). A flop on rising ck
* would hold it from 1 to 2 ns and miss rising ck_ref from about -100 ps up.
Xh d ownb own dh vdd vss rx_deserialiser_latch

* take d itself while late is high, dh while it is low
* d holds a decision from 450 ps (slowest SR latch) to 1.1 ns (next decision, fastest latch)
* after its ck edge, which rising ck_ref takes for offsets from about -100 to +550 ps. late is
* the offset code's MSB, so each path reaches at least 100 ps past its switch at offset 0.
* 0.42u pass gates as in the pick below, since late is static
Xs late lateb vdd vss rx_deserialiser_inv
XMLN d late dm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XMLP d lateb dm vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XMEN dh lateb dm vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XMEP dh late dm vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u

* retime on the next rising ck_ref
Xr dm ckp ckb r vdd vss rx_deserialiser_flop

* copy r on falling ck_ref, half a cycle later
* a flop rather than a latch, because a latch closing on rising ck_ref would race the new r
Xl r ckb ckp rl vdd vss rx_deserialiser_flop

* sample ck_ref one inverter after rising rclk_500, so sel is high when ck_ref runs in phase with it
* The l=0.3u inverter takes 60 ps (ff_cold) to 130 ps (ss_hot) and rclk_500 follows ck_div by 180
* to 330 ps, so the sample falls at least 160 ps inside the high half of ck_ee at every corner.
* Three more inverters put it past the end of that half at ss_hot, where the odd cells then read 1.
Xd1 rclk_500 rd1 vdd vss rx_deserialiser_inv l=0.3u
Xd2 rd1 rd2 vdd vss rx_deserialiser_inv l=0.3u
Xp ckp rd2 rd1 sel vdd vss rx_deserialiser_flop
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
