* rx_front_end operating point and line-to-output transfer

* supplies
vfe vfe 0 {vdd}
vlog vlog 0 {vdd}

* bias current, standing in for the bias cell
ibd vlog ibd 50u
xwbd ibd 0 cparasitic c=15f

* enable from a kit tie cell
xtie en vlog 0 sg13g2_tiehi

* SST driver at its mid level, 50 ohm per side, 1 V differential AC
vlp lp 0 dc {vdd/2} ac 0.5
vln ln 0 dc {vdd/2} ac -0.5
rlp lp in_p 50
rln ln in_n 50

* receive pads and 50 um of wire
xpad1 in_p vlog 0 pad_esd
xpad2 in_n vlog 0 pad_esd
xw1 in_p 0 cparasitic c=7.5f
xw2 in_n 0 cparasitic c=7.5f

xfe in_p in_n en ibd out_p out_n vfe 0 rx_front_end

* four slicers, 40 fF per side, and 60 um of wire
cslp out_p 0 40f
csln out_n 0 40f
xw5 out_p 0 cparasitic c=9f
xw6 out_n 0 cparasitic c=9f

.control
set num_threads=1

* operating point
op
let ib_v = v(ibd)
let src_v = v(xfe.src_p)
let gate_v = v(xfe.vgate)
let line_ua = -i(vlp) * 1e6
let cg_ua = @n.xfe.xmcp.nsg13_lv_nmos[ids] * 1e6
let sink_ua = @n.xfe.xmsp.nsg13_lv_nmos[ids] * 1e6
let load_ua = @n.xfe.xmlp.nsg13_lv_pmos[ids] * 1e6
let cross_ua = @n.xfe.xmtail.nsg13_lv_nmos[ids] * 1e6
let out_cm_v = (v(out_p) + v(out_n)) / 2
let vref_v = v(xfe.vref)
let idd_ma = -i(vfe) * 1e3
let power_mw = idd_ma * v(vfe)
echo "ib_v = $&ib_v"
echo "src_v = $&src_v"
echo "gate_v = $&gate_v"
echo "line_ua = $&line_ua"
echo "cg_ua = $&cg_ua"
echo "sink_ua = $&sink_ua"
echo "load_ua = $&load_ua"
echo "cross_ua = $&cross_ua"
echo "out_cm_v = $&out_cm_v"
echo "vref_v = $&vref_v"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"

* transfer from the line differential voltage at the pins
ac dec 50 1e6 20e9
let h = vdb(out_p, out_n) - vdb(in_p, in_n)
meas ac gain_lf_db find h at=10e6
meas ac gain_1g_db find h at=1e9
meas ac gain_peak_db max h
let peaking_1g_db = gain_1g_db - gain_lf_db
let peaking_max_db = gain_peak_db - gain_lf_db

* find the peak frequency
let hmax = h[0]
let fpeak = 0
let j = 0
while j < length(h)
  if h[j] > hmax
    let hmax = h[j]
    let fpeak = real(frequency[j])
  end
  let j = j + 1
end
let fpeak_ghz = fpeak / 1e9
echo "peaking_1g_db = $&peaking_1g_db"
echo "peaking_max_db = $&peaking_max_db"
echo "fpeak_ghz = $&fpeak_ghz"
.endc
.end
