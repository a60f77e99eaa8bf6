* pad_esd capacitance and leakage
Vdd vdd 0 {vdd}
Vpad pad 0 dc 0.6 ac 1
Xpad pad vdd 0 pad_esd

.control
* measure at the line's common mode
op
let pad_leak_na = -i(Vpad)*1e9
let supply_current_na = -i(Vdd)*1e9
echo "pad_leak_na = $&pad_leak_na"
echo "supply_current_na = $&supply_current_na"
ac lin 1 1e9 1e9
let pad_cap_ff = -imag(i(Vpad))/(2*pi*1e9)*1e15
echo "pad_cap_ff = $&pad_cap_ff"

* repeat at the rails of the line swing
alter Vpad dc=0
ac lin 1 1e9 1e9
let pad_cap_0v_ff = -imag(i(Vpad))/(2*pi*1e9)*1e15
echo "pad_cap_0v_ff = $&pad_cap_0v_ff"
alter Vpad dc=1.2
ac lin 1 1e9 1e9
let pad_cap_1v2_ff = -imag(i(Vpad))/(2*pi*1e9)*1e15
echo "pad_cap_1v2_ff = $&pad_cap_1v2_ff"
.endc
.end
