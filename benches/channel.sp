* channel loss, impedance and pad capacitance
Vdd vdd 0 {vdd}

* data pair between 100 ohm differential ports, clock pair terminated
Vp srcp 0 dc 0.05 ac 0.5
Vn srcn 0 dc 0 ac -0.5
Rsp srcp txd_p 50
Rsn srcn txd_n 50
Rlp rxd_p 0 50
Rln rxd_n 0 50
Rtcp txc_p 0 50
Rtcn txc_n 0 50
Rrcp rxc_p 0 50
Rrcn rxc_n 0 50
Xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm

* far-end short across the data pair, open until the short-circuit run
Rshort rxd_p rxd_n 1e12

* one pad held at 0.6 V
Vpad pad 0 dc 0.6 ac 1
Xpad pad vdd 0 pad_esd

.control
set num_threads=1

* find the DC resistance of one line, far end grounded
alter Rlp resistance = 1e-3
op
let rdc = (v(txd_p) - v(rxd_p)) / ((v(srcp) - v(txd_p)) / 50)
echo "channel: $&rdc ohm a line at DC"
alter Rlp resistance = 50

* run the loss and the pad at 1 GHz
ac lin 1 1e9 1e9
let il_db = -db(2*(v(rxd_p)-v(rxd_n)))
let pad_cap_ff = -imag(i(Vpad))/(2*pi*1e9)*1e15
echo "il_db = $&il_db"
echo "pad_cap_ff = $&pad_cap_ff"
let zin = (v(txd_p) - v(txd_n)) / ((v(srcp) - v(txd_p)) / 50)
let sdd11_db = db((zin - 100) / (zin + 100))
echo "loss run: Sdd11 $&sdd11_db dB at 1 GHz"

* open the far end of the data pair
alter Rlp resistance = 1e12
alter Rln resistance = 1e12
ac lin 10 1e8 1e9
let zopen = (v(txd_p) - v(txd_n)) / ((v(srcp) - v(txd_p)) / 50)

* short it
alter Rshort resistance = 1e-3
ac lin 10 1e8 1e9
let zshort = (v(txd_p) - v(txd_n)) / ((v(srcp) - v(txd_p)) / 50)

* take the differential impedance as the geometric mean
let zdiff = mag(sqrt(ac2.zopen * zshort))
let zdiff_ohm = zdiff[9]
let zdiff_100mhz_ohm = zdiff[0]
let zdiff_angle = 90 / pi * (ph(ac2.zopen) + ph(zshort))
let angle_1g = zdiff_angle[9]
let angle_100m = zdiff_angle[0]
echo "impedance: angle $&angle_100m degrees at 100 MHz, $&angle_1g at 1 GHz"
echo "zdiff_ohm = $&zdiff_ohm"
echo "zdiff_100mhz_ohm = $&zdiff_100mhz_ohm"
.endc
.end
