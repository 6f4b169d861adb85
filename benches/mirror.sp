* tap_mirror block bench

* Supply and cell
vdd vdd 0 {vdd}
xdut pp pn outp outn vdd 0 tap_mirror

* Core drains, 0.7 mA each with 1 A differential AC
ipp pp 0 dc 0.7m ac 0.5
ipn pn 0 dc 0.7m ac 0.5 180
cpp pp 0 100f
cpn pn 0 100f

* Other taps and the slicer
coutp outp 0 200f
coutn outn 0 200f

.control
set num_threads=1
save pp pn outp outn

* Operating point
op
let vpp_v = v(pp)
let vpn_v = v(pn)
let vocm_v = (v(outp) + v(outn))/2
let vod_mv = 1000*(v(outp) - v(outn))
echo "vpp_v = $&vpp_v"
echo "vpn_v = $&vpn_v"
echo "vocm_v = $&vocm_v"
echo "vod_mv = $&vod_mv"

* Headroom at the signal peak and at 1.3 times the current
dc ipp 0.7m 0.91m 0.01m
let vpp_peak_v = -1e30
let vpp_130_v = -1e30
let voutp_130_v = -1e30
meas dc vpp_peak_v find v(pp) at=0.8m
meas dc vpp_130_v find v(pp) at=0.91m
meas dc voutp_130_v find v(outp) at=0.91m
if vpp_peak_v < -1e29 or vpp_130_v < -1e29 or voutp_130_v < -1e29
  echo "error: a headroom measure did not run, so the figures are void"
  quit 1
end

* Small signal
ac dec 100 1meg 20g
let vout = v(outp) - v(outn)
let vgate = v(pp) - v(pn)
let rt_mag = mag(vout)
let pp_mag = mag(vgate)
let out_mag = mag(vout/vgate)
let rt_db = db(vout)
let pp_db = db(vgate)
let gain_phase = cph(-vgate)

* Preset every measure, because a failed one leaves its vector as it was
let rt_ohm = -1e30
let pp_lf = -1e30
let out_lf = -1e30
let bw_hz = -1e30
let pp_pole_hz = -1e30
let out_pole_hz = -1e30
let rt_max = -1e30
let pp_max = -1e30
let pp_phase_rad = -1e30

* Low-frequency values, then the -3 dB points
meas ac rt_ohm find rt_mag at=1meg
meas ac pp_lf find pp_mag at=1meg
meas ac out_lf find out_mag at=1meg
let rt_edge = rt_ohm/sqrt(2)
let pp_edge = pp_lf/sqrt(2)
let out_edge = out_lf/sqrt(2)
meas ac bw_hz when rt_mag=$&rt_edge fall=1
meas ac pp_pole_hz when pp_mag=$&pp_edge fall=1
meas ac out_pole_hz when out_mag=$&out_edge fall=1

* Peaking and the current gain phase at 625 MHz
meas ac rt_max max rt_db
meas ac pp_max max pp_db
meas ac pp_phase_rad find gain_phase at=625meg

* Stop on any measure that did not run
let missing = 0
if rt_ohm < -1e29 or pp_lf < -1e29 or out_lf < -1e29
  let missing = 1
end
if bw_hz < -1e29 or pp_pole_hz < -1e29 or out_pole_hz < -1e29
  let missing = 1
end
if rt_max < -1e29 or pp_max < -1e29 or pp_phase_rad < -1e29
  let missing = 1
end
if missing > 0
  echo "error: a measure did not run, so the figures are void"
  quit 1
end

* Figures, a peaking that rounds below zero is none
let bw_mhz = bw_hz/1e6
let pp_pole_mhz = pp_pole_hz/1e6
let out_pole_mhz = out_pole_hz/1e6
let peaking_db = rt_max - db(rt_ohm)
let pp_peaking_db = pp_max - db(pp_lf)
if peaking_db < 0
  let peaking_db = 0
end
if pp_peaking_db < 0
  let pp_peaking_db = 0
end
let pp_phase_deg = 180*pp_phase_rad/pi
echo "pp_pole_mhz = $&pp_pole_mhz"
echo "out_pole_mhz = $&out_pole_mhz"
echo "bw_mhz = $&bw_mhz"
echo "rt_ohm = $&rt_ohm"
echo "peaking_db = $&peaking_db"
echo "pp_peaking_db = $&pp_peaking_db"
echo "pp_phase_deg = $&pp_phase_deg"
.endc

.end
