* bias testbench
vddb vddb 0 {vdd}
vddlog vddlog 0 {vdd}

* bench reference current
iref vddb iref 50u

* bias_en from a kit inverter, rising at 40 ns
ven enin 0 pwl(0 1.2 40n 1.2 40.05n 0)
xen en enin vddlog 0 sg13g2_inv_1

xbias iref en ib_fe_d ib_fe_c ib_pp ib_pib ib_pi ib_pob ib_lvl vddb 0 bias

* load each line with 100 um of wire and a diode, ammeters in series
* two loads sit near the ends of the 0.4 to 0.9 V range
.subckt diode_load pin vss w=2u l=1u
xwire pin vss cparasitic c=15f
vamp pin dn 0
xd dn dn vss vss sg13_lv_nmos w={w} l={l} ng=1 ad={w*0.34u} as={w*0.34u} pd={2*w+0.68u} ps={2*w+0.68u}
.ends diode_load
xl1 ib_fe_d 0 diode_load
xl2 ib_fe_c 0 diode_load
xl3 ib_pp 0 diode_load
xl4 ib_pib 0 diode_load
xl5 ib_pi 0 diode_load
xl6 ib_pob 0 diode_load w=8u l=1u
xl7 ib_lvl 0 diode_load w=1.5u l=2u

.control
set num_threads=1
tran 50p 200n

* measure the supply current idle and running
meas tran iidle avg i(vddb) from=30n to=39n
meas tran irun avg i(vddb) from=180n to=199n
let idle_ua = -iidle * 1e6
let supply_ua = -irun * 1e6
let power_uw = supply_ua * 1.2
echo "supply_idle_ua = $&idle_ua"
echo "supply_ua = $&supply_ua"
echo "power_uw = $&power_uw"

* find when en crosses half supply
meas tran ten when v(en)=0.6 rise=1

* check each output, off before en and within 2 % of its final value after it
let worst = 0
let imin = 1
let imax = 0
let offmax = 0
foreach out xl1 xl2 xl3 xl4 xl5 xl6 xl7
  meas tran ioff avg i(v.{$out}.vamp) from=30n to=39n
  meas tran ifin avg i(v.{$out}.vamp) from=180n to=199n
  meas tran vpin avg v({$out}.dn) from=180n to=199n
  let band = abs(i(v.{$out}.vamp) - ifin) gt 0.02 * ifin
  let settle = vecmax(time * band)
  let settle_ns = (settle - ten) * 1e9
  let ifin_ua = ifin * 1e6
  let ioff_na = ioff * 1e9
  echo "$out: current $&ifin_ua uA at $&vpin V, off $&ioff_na nA, settled $&settle_ns ns after en"
  if settle_ns > worst
    let worst = settle_ns
  end
  if ifin_ua < imin * 1e6
    let imin = ifin
  end
  if ifin > imax
    let imax = ifin
  end
  if abs(ioff) > offmax
    let offmax = abs(ioff)
  end
end
let imin_ua = imin * 1e6
let imax_ua = imax * 1e6
let off_na = offmax * 1e9
echo "out_min_ua = $&imin_ua"
echo "out_max_ua = $&imax_ua"
echo "out_off_na = $&off_na"
echo "settle_ns = $&worst"
.endc
.end
