* channel loss and pad capacitance
Vdd vdd 0 {vdd}

* data pair between 100 ohm differential ports, clock pair terminated
Vp srcp 0 dc 0 ac 0.5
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

* one pad held at 0.6 V
Vpad pad 0 dc 0.6 ac 1
Xpad pad vdd 0 pad_esd

.control
* run both at 1 GHz
ac lin 1 1e9 1e9
let il_db = -db(2*(v(rxd_p)-v(rxd_n)))
let pad_cap_ff = -imag(i(Vpad))/(2*pi*1e9)*1e15
echo "il_db = $&il_db"
echo "pad_cap_ff = $&pad_cap_ff"
.endc
.end
