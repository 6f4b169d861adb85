* tap_core block bench: differential transconductance at full weight
.include $ROOT/cells/tap_bias.spice

* Supply and the bias cell that feeds the core
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vcm vcm nbias vdd 0 tap_bias

* Data on vcm, 1 V differential through 100 ohm per side
Egp gpx 0 vcm 0 1
Egn gnx 0 vcm 0 1
Vdp gpa gpx 0 ac 0.5
Vdn gna gnx 0 ac -0.5
Rgp gpa gp 100
Rgn gna gn 100

* Weights +300 mV and 0 mV through 1 kohm per side
Vwp wpa 0 0.75
Vwn wna 0 0.45
Vwz wza 0 0.6
Rwp wpa wp 1k
Rwn wna wn 1k
Rzp wza wzp 1k
Rzn wza wzn 1k

Xfull gp gn wp wn vcm nbias pp pn vdd 0 tap_core
Xzero gp gn wzp wzn vcm nbias zpp zpn vdd 0 tap_core

* Mirror inputs: one diode-connected PMOS per side, the eight diode units of tap_mirror in one
* device, with a zero-volt source that reads the core's current
Vmp pp ppd 0
Vmn pn pnd 0
XMDP ppd ppd vdd vdd sg13_lv_pmos w=104u l=0.45u ng=32
XMDN pnd pnd vdd vdd sg13_lv_pmos w=104u l=0.45u ng=32
Vzp zpp zppd 0
Vzn zpn zpnd 0
XMZP zppd zppd vdd vdd sg13_lv_pmos w=104u l=0.45u ng=32
XMZN zpnd zpnd vdd vdd sg13_lv_pmos w=104u l=0.45u ng=32

.control
set num_threads=1
save all

* Operating point of the core at full weight
op
let vpp_v = v(pp)
let vx1_mv = 1000*v(xfull.xa1)
let vx2_mv = 1000*v(xfull.xa2)
echo "vpp_v = $&vpp_v"
echo "vx1_mv = $&vx1_mv"
echo "vx2_mv = $&vx2_mv"

* Transconductance at 10 MHz, full weight and zero weight
ac lin 1 10meg 10meg
let gm_ms = 1000*mag(i(vmp) - i(vmn))
let gm_zero_pct = 100*mag(i(vzp) - i(vzn))/mag(i(vmp) - i(vmn))
print gm_ms gm_zero_pct
.endc

.end
