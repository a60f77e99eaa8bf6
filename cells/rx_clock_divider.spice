* RX clock divider by 2, 4 and 8
.subckt rx_clock_divider ck rclk_500 rclk_500_b rclk_250 rclk_250_b rclk_125 vdd vss

* static toggle flop on rising c, s is the slave node, qn = not q
.subckt rx_clock_divider_toggle c cb s q vdd vss
* master, transparent while c is low, fed from s so that it toggles
XMTN s cb m vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XMTP s c m vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XMIN mo m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XMIP mo m vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
* 0.3u keepers, weak against the 0.42u pass gates
XMFN mf mo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMFP mf mo vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKN mf c m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMKP mf cb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* slave, transparent while c is high
XSTN mo c s vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSTP mo cb s vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSIN q s vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
XSIP q s vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
XSFN sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSFP sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSKN sf cb s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSKP sf c s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends rx_clock_divider_toggle

* inverter for outputs and local clocks
.subckt rx_clock_divider_inv in out vdd vss wn=0.42u wp=0.84u
XN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
.ends rx_clock_divider_inv

* buffer ck into both phases, 0.6u/1.2u keeps ck_div near 3 fF
Xc1 ck ckb vdd vss rx_clock_divider_inv wn=0.6u wp=1.2u
Xc2 ckb ckp vdd vss rx_clock_divider_inv wn=0.6u wp=1.2u

* toggle on every rising ck
Xt1 ckp ckb s1 q1 vdd vss rx_clock_divider_toggle

* 1u/2u outputs drive four deserialisers and the second stage, about 20 fF
Xo1 s1 rclk_500 vdd vss rx_clock_divider_inv wn=1u wp=2u
Xo1b q1 rclk_500_b vdd vss rx_clock_divider_inv wn=1u wp=2u

* toggle on every falling rclk_500, so rclk_250 moves 1 ns away from the rclk_500 rising edges
Xt2 rclk_500_b rclk_500 s2 q2 vdd vss rx_clock_divider_toggle
Xo2 s2 rclk_250 vdd vss rx_clock_divider_inv wn=1.5u wp=3u
Xo2b q2 rclk_250_b vdd vss rx_clock_divider_inv wn=1u wp=2u

* toggle on every rising rclk_250, so rclk_125 moves with rclk_250 rising
Xt3 rclk_250 rclk_250_b s3 q3 vdd vss rx_clock_divider_toggle
Xo3 s3 rclk_125 vdd vss rx_clock_divider_inv wn=1.5u wp=3u
.ends rx_clock_divider
