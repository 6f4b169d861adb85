* sum_node: summing node with its three output mirrors

* Supply, bias and reference
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Vref vref 0 0.35

* Output mirrors and the node load, its loop pins tied as in the parent
Xmain ppm pnm op on vdd 0 mirror_main
Xpre ppa pna op on vdd 0 mirror_side
Xpost ppb pnb op on vdd 0 mirror_side
Xload op on iref vref vbl vbl vdd 0 sum_load

* Core drain currents, all six set by vtap in mA
Vtap tapdc 0 0.7
Gmainp ppm 0 tapdc 0 1m
Gmainn pnm 0 tapdc 0 1m
Gprep ppa 0 tapdc 0 1m
Gpren pna 0 tapdc 0 1m
Gpostp ppb 0 tapdc 0 1m
Gpostn pnb 0 tapdc 0 1m

* Core drain capacitance
Cmainp ppm 0 100f
Cmainn pnm 0 100f
Cprep ppa 0 100f
Cpren pna 0 100f
Cpostp ppb 0 100f
Cpostn pnb 0 100f

* Small-signal drives, 1 A differential each
Imainp ppm 0 dc 0 ac 0.5
Imainn pnm 0 dc 0 ac 0.5 180
Iprep ppa 0 dc 0 ac 0
Ipren pna 0 dc 0 ac 0 180
Inodep op 0 dc 0 ac 0
Inoden on 0 dc 0 ac 0 180

* Data and error slicers on the node, the clock held low (the slicers in reset, their tails off
* but for the always-on device) and the references at vref
Vck ck 0 0
Xdata op on vref vref ck dq dqb vdd 0 slicer
Xerror op on vref vref ck eq eqb vdd 0 slicer
Cdq dq 0 5f
Cdqb dqb 0 5f
Ceq eq 0 5f
Ceqb eqb 0 5f

.control
set num_threads=1
save vdd tapdc op on ppm pnm ppa pna vdd#branch
save @n.xload.xmbp1.nsg13_lv_nmos[ids] @n.xload.xmbp2.nsg13_lv_nmos[ids]
save @n.xload.xmbp3.nsg13_lv_nmos[ids] @n.xload.xmbp4.nsg13_lv_nmos[ids]

* Operating point
op
let cm_v = (v(op) + v(on))/2
let vod_mv = 1000*(v(op) - v(on))
let bleed_ma = 1000*(@n.xload.xmbp1.nsg13_lv_nmos[ids] + @n.xload.xmbp2.nsg13_lv_nmos[ids] + @n.xload.xmbp3.nsg13_lv_nmos[ids] + @n.xload.xmbp4.nsg13_lv_nmos[ids])
let pp_main_v = v(ppm)
let pp_side_v = v(ppa)

* Power of the output branches and the loop, the diode current belongs to the taps
let tap_dc = 6*1m*v(tapdc)
let power_mw = 1000*v(vdd)*(-i(vdd) - tap_dc)
echo "cm_v = $&cm_v"
echo "vod_mv = $&vod_mv"
echo "bleed_ma = $&bleed_ma"
echo "power_mw = $&power_mw"
echo "pp_main_v = $&pp_main_v"
echo "pp_side_v = $&pp_side_v"

* Common mode over the taps' current range
dc vtap 0.57 0.77 0.01
let cm_dc = (v(op) + v(on))/2
let cm_low = -1e30
let cm_high = -1e30
meas dc cm_low find cm_dc at=0.57
meas dc cm_high find cm_dc at=0.77
if cm_low < -1e29 or cm_high < -1e29
  echo "error: a common-mode measure did not run, so the figures are void"
  quit 1
end
let cm_low_v = cm_low
let cm_high_v = cm_high
echo "cm_low_v = $&cm_low_v"
echo "cm_high_v = $&cm_high_v"

* Main tap drive
ac dec 50 1meg 20g
let main_mag = mag(v(op) - v(on))
let main_lf = -1e30
let bw_hz = -1e30
meas ac main_lf find main_mag at=1meg
let main_edge = main_lf/sqrt(2)
meas ac bw_hz when main_mag=$&main_edge fall=1
if main_lf < -1e29 or bw_hz < -1e29
  echo "error: a main tap measure did not run, so the figures are void"
  quit 1
end
let gain_main = main_lf
let bw_mhz = bw_hz/1e6
echo "gain_main = $&gain_main"
echo "bw_mhz = $&bw_mhz"

* Side tap drive
alter imainp acmag = 0
alter imainn acmag = 0
alter iprep acmag = 0.5
alter ipren acmag = 0.5
ac dec 50 1meg 20g
let side_mag = mag(v(op) - v(on))
let side_pp_mag = mag(v(ppa) - v(pna))
let side_pp_db = db(v(ppa) - v(pna))
let side_lf = -1e30
let side_bw_hz = -1e30
let side_pp_lf = -1e30
let side_pp_pole_hz = -1e30
let side_pp_max = -1e30
meas ac side_lf find side_mag at=1meg
let side_edge = side_lf/sqrt(2)
meas ac side_bw_hz when side_mag=$&side_edge fall=1
meas ac side_pp_lf find side_pp_mag at=1meg
let side_pp_edge = side_pp_lf/sqrt(2)
meas ac side_pp_pole_hz when side_pp_mag=$&side_pp_edge fall=1
meas ac side_pp_max max side_pp_db
let missing = 0
if side_lf < -1e29 or side_bw_hz < -1e29
  let missing = 1
end
if side_pp_lf < -1e29 or side_pp_pole_hz < -1e29 or side_pp_max < -1e29
  let missing = 1
end
if missing > 0
  echo "error: a side tap measure did not run, so the figures are void"
  quit 1
end

* Side figures, a peaking that rounds below zero is none
let gain_side = side_lf
let side_ratio = gain_side/ac1.gain_main
let side_bw_mhz = side_bw_hz/1e6
let side_pp_pole_mhz = side_pp_pole_hz/1e6
let side_pp_peaking_db = side_pp_max - db(side_pp_lf)
if side_pp_peaking_db < 0
  let side_pp_peaking_db = 0
end
echo "gain_side = $&gain_side"
echo "side_ratio = $&side_ratio"
echo "side_bw_mhz = $&side_bw_mhz"
echo "side_pp_pole_mhz = $&side_pp_pole_mhz"
echo "side_pp_peaking_db = $&side_pp_peaking_db"

* Current into the node, for its capacitance
alter iprep acmag = 0
alter ipren acmag = 0
alter inodep acmag = 0.5
alter inoden acmag = 0.5
ac dec 50 1meg 20g
let node_mag = mag(v(op) - v(on))
let node_lf = -1e30
let node_pole_hz = -1e30
meas ac node_lf find node_mag at=1meg
let node_edge = node_lf/sqrt(2)
meas ac node_pole_hz when node_mag=$&node_edge fall=1
if node_lf < -1e29 or node_pole_hz < -1e29
  echo "error: a node measure did not run, so the figures are void"
  quit 1
end

* Capacitance a side, both slicers included
let node_ohm = node_lf
let cap_ff = 1e15/(2*pi*node_pole_hz*node_ohm)
echo "node_ohm = $&node_ohm"
echo "cap_ff = $&cap_ff"
.endc

.end
