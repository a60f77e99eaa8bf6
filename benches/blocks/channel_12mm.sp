* channel_12mm characterisation
Vdd vdd 0 {vdd}

* data pair driven between 100 ohm differential ports, clock pair terminated
Vp srcp 0 dc 0 ac 0.5 pwl(0 0 100p 0 130p 0.5)
Vn srcn 0 dc 0 ac -0.5 pwl(0 0 100p 0 130p -0.5)
Rsp srcp txd_p 50
Rsn srcn txd_n 50
Rlp rxd_p 0 50
Rln rxd_n 0 50
Rtcp txc_p 0 50
Rtcn txc_n 0 50
Rrcp rxc_p 0 50
Rrcn rxc_n 0 50
Xch txd_p txd_n txc_p txc_n rxd_p rxd_n rxc_p rxc_n 0 channel_12mm

* far end open and shorted, for the characteristic impedance
Vop op 0 dc 0 ac 0.5
Von on 0 dc 0 ac -0.5
Xopen op on ocp ocn odp odn ofp ofn 0 channel_12mm
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Xshort sp sn scp scn sd sd sfp sfn 0 channel_12mm
Rocp ocp 0 50
Rocn ocn 0 50
Rofp ofp 0 50
Rofn ofn 0 50
Rscp scp 0 50
Rscn scn 0 50
Rsfp sfp 0 50
Rsfn sfn 0 50

.control
* sweep the loss, crosstalk and impedance
ac lin 4001 1e6 4.001e9
let s21 = 2*(v(rxd_p)-v(rxd_n))
let next = 2*(v(txc_p)-v(txc_n))
let fext = 2*(v(rxc_p)-v(rxc_n))
let zin = (v(txd_p)-v(txd_n))/(-i(Vp))
let zin_re = real(zin)
let zc = mag(sqrt(1/(i(Vop)*i(Vsp))))
let phase = cph(s21)
meas ac s21_1mhz_db find vdb(s21) at=1e6
meas ac s21_100mhz_db find vdb(s21) at=1.01e8
meas ac s21_1ghz_db find vdb(s21) at=1.001e9
meas ac s21_4ghz_db find vdb(s21) at=4e9
meas ac next_1ghz_db find vdb(next) at=1.001e9
meas ac fext_1ghz_db find vdb(fext) at=1.001e9
meas ac zin_1mhz_ohm find zin_re at=1e6
meas ac zc_10mhz_ohm find zc at=1.1e7
meas ac zc_1ghz_ohm find zc at=1.001e9
meas ac zc_4ghz_ohm find zc at=4e9
meas ac phase_a find phase at=0.991e9
meas ac phase_b find phase at=1.011e9
meas ac phase_1g find phase at=1.001e9
let group_delay_ps = -(phase_b-phase_a)/(2*pi*2e7)*1e12
let phase_delay_ps = -phase_1g/(2*pi*1.001e9)*1e12
echo "group_delay_1ghz_ps = $&group_delay_ps"
echo "phase_delay_1ghz_ps = $&phase_delay_ps"

* find the first arrival and the 50 % point of a step, against its 1 MHz level
let final = mag(s21[0])/2
set mid = $&final
tran 1p 1.5n 0 1p
let out = v(rxd_p)-v(rxd_n)
let mid = 0.5*$mid
meas tran t_first when out=0.005 rise=1
meas tran t_half when out=mid rise=1
let first_arrival_ps = (t_first-115p)*1e12
let step_delay_ps = (t_half-115p)*1e12

echo "first_arrival_ps = $&first_arrival_ps"
echo "step_delay_ps = $&step_delay_ps"
.endc
.end
