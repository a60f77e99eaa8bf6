* rx_deserialiser testbench with rx_clock_tree and rx_clock_divider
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

* open the gate at 2 ns
ven enin 0 pwl(0 1.2 2n 1.2 2.05n 0)
xen en enin vddlog 0 sg13g2_inv_1
xtree clk_pi clk_pi_b en ck_de ck_do ck_ee ck_eo ck_div vddt 0 rx_clock_tree

* slicer clock inputs and 60 um routes
xsde ck_de 0 cparasitic c=20f
xsdo ck_do 0 cparasitic c=20f
xsee ck_ee 0 cparasitic c=20f
xseo ck_eo 0 cparasitic c=20f
xwde ck_de 0 cparasitic c=9f
xwdo ck_do 0 cparasitic c=9f
xwee ck_ee 0 cparasitic c=9f
xweo ck_eo 0 cparasitic c=9f
xwdv ck_div 0 cparasitic c=9f

* divider and its 20 um routes to the deserialisers, rclk_250 and rclk_125 also reach the logic
xdiv ck_div r500 r500b r250 r250b r125 vddd 0 rx_clock_divider
xw500 r500 0 cparasitic c=3f
xw500b r500b 0 cparasitic c=3f
xw250 r250 0 cparasitic c=15f
xw250b r250b 0 cparasitic c=3f
xw125 r125 0 cparasitic c=15f
xl250 lg250 r250 vddlog 0 sg13g2_buf_4
xl125 lg125 r125 vddlog 0 sg13g2_buf_4

* slicer stand-ins: a kit flop decides on rising ck, known patterns at its D input
* data slicers resolve late (flop and delay gate, about 400 ps), error slicers early
vpde pde 0 pwl(0 0 2.900n 0 2.950n 1.2 3.900n 1.2 3.950n 0 5.900n 0 5.950n 1.2 6.900n 1.2
+ 6.950n 0 8.900n 0 8.950n 1.2 10.900n 1.2 10.950n 0 11.900n 0 11.950n 1.2 13.900n 1.2
+ 13.950n 0 14.900n 0 14.950n 1.2 15.900n 1.2 15.950n 0 16.900n 0 16.950n 1.2 18.900n 1.2
+ 18.950n 0 19.900n 0 19.950n 1.2 23.900n 1.2 23.950n 0 24.900n 0 24.950n 1.2 26.900n 1.2
+ 26.950n 0 29.900n 0 29.950n 1.2 31.900n 1.2 31.950n 0 32.900n 0 32.950n 1.2 33.900n 1.2
+ 33.950n 0 35.900n 0 35.950n 1.2 36.900n 1.2 36.950n 0 37.900n 0 37.950n 1.2 40.900n 1.2
+ 40.950n 0 41.900n 0 41.950n 1.2 44.900n 1.2 44.950n 0 46.900n 0 46.950n 1.2 48.900n 1.2
+ 48.950n 0 50.900n 0 50.950n 1.2 51.900n 1.2 51.950n 0 52.900n 0 52.950n 1.2 53.900n 1.2
+ 53.950n 0 54.900n 0 54.950n 1.2 55.900n 1.2 55.950n 0 56.900n 0 56.950n 1.2 63.900n 1.2
+ 63.950n 0)
vpdo pdo 0 pwl(0 0 6.400n 0 6.450n 1.2 7.400n 1.2 7.450n 0 12.400n 0 12.450n 1.2 14.400n 1.2
+ 14.450n 0 18.400n 0 18.450n 1.2 19.400n 1.2 19.450n 0 20.400n 0 20.450n 1.2 21.400n 1.2
+ 21.450n 0 24.400n 0 24.450n 1.2 28.400n 1.2 28.450n 0 30.400n 0 30.450n 1.2 31.400n 1.2
+ 31.450n 0 34.400n 0 34.450n 1.2 35.400n 1.2 35.450n 0 36.400n 0 36.450n 1.2 38.400n 1.2
+ 38.450n 0 40.400n 0 40.450n 1.2 43.400n 1.2 43.450n 0 44.400n 0 44.450n 1.2 45.400n 1.2
+ 45.450n 0 46.400n 0 46.450n 1.2 47.400n 1.2 47.450n 0 49.400n 0 49.450n 1.2 54.400n 1.2
+ 54.450n 0 55.400n 0 55.450n 1.2 56.400n 1.2 56.450n 0 60.400n 0 60.450n 1.2 63.400n 1.2
+ 63.450n 0)
vpee pee 0 pwl(0 0 2.900n 0 2.950n 1.2 5.900n 1.2 5.950n 0 6.900n 0 6.950n 1.2 8.900n 1.2
+ 8.950n 0 11.900n 0 11.950n 1.2 12.900n 1.2 12.950n 0 13.900n 0 13.950n 1.2 14.900n 1.2
+ 14.950n 0 16.900n 0 16.950n 1.2 17.900n 1.2 17.950n 0 18.900n 0 18.950n 1.2 23.900n 1.2
+ 23.950n 0 24.900n 0 24.950n 1.2 25.900n 1.2 25.950n 0 26.900n 0 26.950n 1.2 27.900n 1.2
+ 27.950n 0 28.900n 0 28.950n 1.2 29.900n 1.2 29.950n 0 33.900n 0 33.950n 1.2 34.900n 1.2
+ 34.950n 0 35.900n 0 35.950n 1.2 37.900n 1.2 37.950n 0 38.900n 0 38.950n 1.2 42.900n 1.2
+ 42.950n 0 44.900n 0 44.950n 1.2 47.900n 1.2 47.950n 0 49.900n 0 49.950n 1.2 50.900n 1.2
+ 50.950n 0 51.900n 0 51.950n 1.2 52.900n 1.2 52.950n 0 53.900n 0 53.950n 1.2 55.900n 1.2
+ 55.950n 0 57.900n 0 57.950n 1.2 59.900n 1.2 59.950n 0 64.900n 0 64.950n 1.2)
vpeo peo 0 pwl(0 0 1.400n 0 1.450n 1.2 3.400n 1.2 3.450n 0 4.400n 0 4.450n 1.2 6.400n 1.2
+ 6.450n 0 7.400n 0 7.450n 1.2 8.400n 1.2 8.450n 0 9.400n 0 9.450n 1.2 12.400n 1.2
+ 12.450n 0 13.400n 0 13.450n 1.2 14.400n 1.2 14.450n 0 17.400n 0 17.450n 1.2 19.400n 1.2
+ 19.450n 0 21.400n 0 21.450n 1.2 22.400n 1.2 22.450n 0 25.400n 0 25.450n 1.2 26.400n 1.2
+ 26.450n 0 32.400n 0 32.450n 1.2 33.400n 1.2 33.450n 0 35.400n 0 35.450n 1.2 36.400n 1.2
+ 36.450n 0 38.400n 0 38.450n 1.2 40.400n 1.2 40.450n 0 41.400n 0 41.450n 1.2 42.400n 1.2
+ 42.450n 0 44.400n 0 44.450n 1.2 48.400n 1.2 48.450n 0 49.400n 0 49.450n 1.2 52.400n 1.2
+ 52.450n 0 56.400n 0 56.450n 1.2 63.400n 1.2 63.450n 0)
xfde sde sdeb ck_de pde vddlog vddlog 0 sg13g2_dfrbp_1
xfdo sdo sdob ck_do pdo vddlog vddlog 0 sg13g2_dfrbp_1
xfee dee deeb ck_ee pee vddlog vddlog 0 sg13g2_dfrbp_1
xfeo deo deob ck_eo peo vddlog vddlog 0 sg13g2_dfrbp_1
xgde dde sde vddlog 0 sg13g2_dlygate4sd1_1
xgdo ddo sdo vddlog 0 sg13g2_dlygate4sd1_1
xwsde dde 0 cparasitic c=3f
xwsdo ddo 0 cparasitic c=3f
xwsee dee 0 cparasitic c=3f
xwseo deo 0 cparasitic c=3f

* four deserialisers
xde dde ck_de r500 r500b r250 r250b qde0 qde1 qde2 qde3 vddx 0 rx_deserialiser
xdo ddo ck_do r500 r500b r250 r250b qdo0 qdo1 qdo2 qdo3 vddx 0 rx_deserialiser
xee dee ck_ee r500 r500b r250 r250b qee0 qee1 qee2 qee3 vddx 0 rx_deserialiser
xeo deo ck_eo r500 r500b r250 r250b qeo0 qeo1 qeo2 qeo3 vddx 0 rx_deserialiser

* each q: 100 um of route into the logic's flop, its D input modelled by a kit inverter
* (0.74u/1.12u, larger than the flop's 0.42u pair) to keep the run short
.subckt logic_load q ck vdd vss
xw q vss cparasitic c=15f
xf o q vdd vss sg13g2_inv_1
.ends logic_load
xlde0 qde0 lg250 vddlog 0 logic_load
xlde1 qde1 lg250 vddlog 0 logic_load
xlde2 qde2 lg250 vddlog 0 logic_load
xlde3 qde3 lg250 vddlog 0 logic_load
xldo0 qdo0 lg250 vddlog 0 logic_load
xldo1 qdo1 lg250 vddlog 0 logic_load
xldo2 qdo2 lg250 vddlog 0 logic_load
xldo3 qdo3 lg250 vddlog 0 logic_load
xlee0 qee0 lg250 vddlog 0 logic_load
xlee1 qee1 lg250 vddlog 0 logic_load
xlee2 qee2 lg250 vddlog 0 logic_load
xlee3 qee3 lg250 vddlog 0 logic_load
xleo0 qeo0 lg250 vddlog 0 logic_load
xleo1 qeo1 lg250 vddlog 0 logic_load
xleo2 qeo2 lg250 vddlog 0 logic_load
xleo3 qeo3 lg250 vddlog 0 logic_load

* four more dividers from forced power-up states, on their own kit-buffered clock
vpu cku 0 pulse(0 {vdd} 0.2n 66.7p 66.7p 433.3p 1n)
xbu ckpu cku vddlog 0 sg13g2_buf_4
xu1 ckpu u1a u1ab u1b u1bb u1c vddlog 0 rx_clock_divider
xu2 ckpu u2a u2ab u2b u2bb u2c vddlog 0 rx_clock_divider
xu3 ckpu u3a u3ab u3b u3bb u3c vddlog 0 rx_clock_divider
xu4 ckpu u4a u4ab u4b u4bb u4c vddlog 0 rx_clock_divider
.ic v(xu1.xt1.m)=0 v(xu1.s1)=0 v(xu1.xt2.m)=0 v(xu1.s2)=0 v(xu1.xt3.m)=0 v(xu1.s3)=0
.ic v(xu2.xt1.m)=1.2 v(xu2.s1)=1.2 v(xu2.xt2.m)=1.2 v(xu2.s2)=1.2 v(xu2.xt3.m)=1.2 v(xu2.s3)=1.2
.ic v(xu3.xt1.m)=0 v(xu3.s1)=1.2 v(xu3.xt2.m)=1.2 v(xu3.s2)=0 v(xu3.xt3.m)=0 v(xu3.s3)=1.2
.ic v(xu4.xt1.m)=0.6 v(xu4.s1)=0.6 v(xu4.xt2.m)=0.6 v(xu4.s2)=0.6 v(xu4.xt3.m)=0.6 v(xu4.s3)=0.6

.control
set num_threads=1
tran 10p 58n

* sent decisions in time order, even slicers at even places
compose bd values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0
compose be values 0 0 0 1 0 1 1 0 1 1 1 1 0 0 1 1 1 0 0 1 0 1 0 1 1 0 0 1 1 0 0 0 0 0 1 1 0 1 1 0 1 0 1 1 1 0 1 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 0 0 1 0 0 1 0 0 1 1 0 1 0 0 1 1 1 1 0 1 1 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 1 1 1 0 1 1 0 0 0 1 0 1 0 0 1 0 1 1 1 1 1 0 1 0 1 0 1 0 0 0 0 1 0
let nb = length(bd)

* read the sixteen outputs at each rising rclk_250 and check their order
echo "rising rclk_250: data de.q0 do.q0 de.q1 do.q1 de.q2 do.q2 de.q3 do.q3 | error ee.q0 eo.q0 .. eo.q3"
let wd = vector(8)
let we = vector(8)
let od = -1
let oe = -1
let order_errors = 0
let words = 0
let i = 1
while i le 8
  meas tran tr when v(r250)=0.6 rise=$&i td=24n
  let j = 0
  while j lt 4
    meas tran vq find v(qde{$&j}) at=$&tr
    let wd[2*j] = vq gt 0.6
    meas tran vq find v(qdo{$&j}) at=$&tr
    let wd[2*j+1] = vq gt 0.6
    meas tran vq find v(qee{$&j}) at=$&tr
    let we[2*j] = vq gt 0.6
    meas tran vq find v(qeo{$&j}) at=$&tr
    let we[2*j+1] = vq gt 0.6
    let j = j + 1
  end
  let trn = tr * 1e9
  echo "$&trn ns: $&wd | $&we"

* find where the first word sits in the sent streams
  if i eq 1
    let o = 0
    while o le nb - 8
      let md = 0
      let me = 0
      let j = 0
      while j lt 8
        if wd[j] eq bd[o+j]
          let md = md + 1
        end
        if we[j] eq be[o+j]
          let me = me + 1
        end
        let j = j + 1
      end
      if md eq 8
        if od lt 0
          let od = o
        end
      end
      if me eq 8
        if oe lt 0
          let oe = o
        end
      end
      let o = o + 1
    end
    echo "first data word starts at decision $&od, first error word at decision $&oe"
  end

* count bits away from the consecutive order
  let j = 0
  while j lt 8
    let kd = od + 8 * (i - 1) + j
    let ke = oe + 8 * (i - 1) + j
    if od lt 0
      let order_errors = order_errors + 1
    else
      if wd[j] ne bd[kd]
        let order_errors = order_errors + 1
      end
    end
    if oe lt 0
      let order_errors = order_errors + 1
    else
      if we[j] ne be[ke]
        let order_errors = order_errors + 1
      end
    end
    let j = j + 1
  end
  let words = words + 1
  let i = i + 1
end
let even_start = 1 - (od - 2 * floor(od / 2))
echo "words_checked = $&words"
echo "order_errors = $&order_errors"
echo "word_starts_even = $&even_start"

* measure setup and hold of each transfer as the distance from data edges to the capturing edge
let setup_min = 1
let hold_min = 1
let ext_setup = 1
let ext_hold = 1
set mcell = ( xde xde xde xde xde xde xde xde xde xde xde xde xde xde xdo xdo xdo xdo xdo xdo xdo xdo xdo xdo xdo xdo xdo xdo )
set mnode = ( dde xde.r xde.x xde.bn xde.a xde.b xde.a xde.b xde.ca xde.cb qde0 qde1 qde2 qde3 ddo xdo.r xdo.x xdo.bn xdo.a xdo.b xdo.a xdo.b xdo.ca xdo.cb qdo0 qdo1 qdo2 qdo3 )
set mclk = ( ck_de ck_de r500 r500 r250 r250 r250 r250 r250 r250 r250 r250 r250 r250 ck_do ck_do r500 r500 r250 r250 r250 r250 r250 r250 r250 r250 r250 r250 )
set mkind = ( rise fall cross rise rise rise fall fall fall fall rise rise rise rise rise fall cross rise rise rise fall fall fall fall rise rise rise rise )
set mbit = ( 1e-9 1e-9 1e-9 2e-9 2e-9 2e-9 2e-9 2e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 1e-9 1e-9 1e-9 2e-9 2e-9 2e-9 2e-9 2e-9 4e-9 4e-9 4e-9 4e-9 4e-9 4e-9 )
set mext = ( 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 )
let row = 1
while row le 28
  set ix = "$&row"
  set cell = $mcell[$ix]
  set node = $mnode[$ix]
  set clk = $mclk[$ix]
  set kind = $mkind[$ix]
  set bit = $mbit[$ix]
  let external = $mext[$ix]
  let su = 1
  let ho = 1
  let h = v({$node}) gt 0.6
  let k = 1
  while k le 6
    meas tran tc when v({$clk})=0.6 {$kind}=$&k td=30n
    let after = time gt tc
    if vecmax(h * after) * vecmax((1 - h) * after) gt 0
      meas tran tn when v({$node})=0.6 cross=1 td=$&tc
      if tn - tc lt ho
        let ho = tn - tc
      end
    end
    let tb = tc - $bit + 5p
    let after = time gt tb
    if vecmax(h * after) * vecmax((1 - h) * after) gt 0
      meas tran tp when v({$node})=0.6 cross=1 td=$&tb
      if tp lt tc
        if tc - tp lt su
          let su = tc - tp
        end
      end
    end
    let k = k + 1
  end
  let sup = su * 1e12
  let hop = ho * 1e12
  echo "$cell $node at $kind $clk: setup $&sup ps, hold $&hop ps"

* the slicer to retiming transfer is the external interface, kept apart
  if external eq 1
    if su lt ext_setup
      let ext_setup = su
    end
    if ho lt ext_hold
      let ext_hold = ho
    end
  else
    if su lt setup_min
      let setup_min = su
    end
    if ho lt hold_min
      let hold_min = ho
    end
  end
  let row = row + 1
end
let setup_ps = setup_min * 1e12
let hold_ps = hold_min * 1e12
let slicer_setup_ps = ext_setup * 1e12
let slicer_hold_ps = ext_hold * 1e12
echo "setup_min_ps = $&setup_ps"
echo "hold_min_ps = $&hold_ps"
echo "slicer_setup_ps = $&slicer_setup_ps"
echo "slicer_hold_ps = $&slicer_hold_ps"

* report the phase select of each deserialiser
meas tran sde find v(xde.sel) at=56n
meas tran sdo find v(xdo.sel) at=56n
meas tran see find v(xee.sel) at=56n
meas tran seo find v(xeo.sel) at=56n
echo "phase select de $&sde do $&sdo ee $&see eo $&seo V"

* measure supply currents over 16 ns of running
meas tran itree avg i(vddt) from=40n to=56n
meas tran idiv avg i(vddd) from=40n to=56n
meas tran ides avg i(vddx) from=40n to=56n
let tree_ua = -itree * 1e6
let div_ua = -idiv * 1e6
let deser_ua = -ides * 1e6
let deser_each_ua = deser_ua / 4
let digital_uw = (div_ua + deser_ua) * 1.2
echo "tree_supply_ua = $&tree_ua"
echo "divider_supply_ua = $&div_ua"
echo "deserialisers_supply_ua = $&deser_ua"
echo "deserialiser_each_ua = $&deser_each_ua"
echo "divider_deserialisers_uw = $&digital_uw"

* check every divider divides by 2, 4 and 8 from its power-up state
let bad = 0
set dinst = ( xdiv xu1 xu2 xu3 xu4 )
set d500 = ( r500 u1a u2a u3a u4a )
set d250 = ( r250 u1b u2b u3b u4b )
set d125 = ( r125 u1c u2c u3c u4c )
let row = 1
while row le 5
  set ix = "$&row"
  set n1 = $d500[$ix]
  set n2 = $d250[$ix]
  set n3 = $d125[$ix]
  meas tran t1 when v({$n1})=0.6 rise=1 td=20n
  meas tran t2 when v({$n1})=0.6 rise=5 td=20n
  meas tran t3 when v({$n2})=0.6 rise=1 td=20n
  meas tran t4 when v({$n2})=0.6 rise=3 td=20n
  meas tran t5 when v({$n3})=0.6 rise=1 td=20n
  meas tran t6 when v({$n3})=0.6 rise=3 td=20n
  let p1 = (t2 - t1) / 4 * 1e9
  let p2 = (t4 - t3) / 2 * 1e9
  let p3 = (t6 - t5) / 2 * 1e9
  echo "$dinst[$ix]: periods $&p1 $&p2 $&p3 ns"
  let bad = bad + (abs(p1 - 2) gt 0.01) + (abs(p2 - 4) gt 0.01) + (abs(p3 - 8) gt 0.01)
  let row = row + 1
end
echo "divider_failures = $&bad"
.endc
.end
