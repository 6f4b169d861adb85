* clock_buffer with the equalizer's clock loads
.option method=gear reltol=1e-4

* Supplies, the buffer on its own rail for power
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* Bit clock source through 50 ohm
Vclk clks 0 pulse(0 {vdd} 200p 50p 50p 350p 800p)
Rclk clks clk_in 50

Xbuf clk_in ck ckb vddc 0 clock_buffer

* Three hold sections at their input common mode
Vcm cm 0 0.82
Iref0 vdd iref0 20u
Iref1 vdd iref1 20u
Iref2 vdd iref2 20u
X0 cm cm ck ckb iref0 o0p o0n vdd 0 hold_section
X1 cm cm ck ckb iref1 o1p o1n vdd 0 hold_section
X2 cm cm ck ckb iref2 o2p o2n vdd 0 hold_section

* Two slicer clock pins and the wiring of each line
Cslicer ck 0 80f
Cwireck ck 0 30f
Cwireckb ckb 0 30f

.control
set num_threads=1
save clk_in ck ckb vddc i(vddc)
echo "clock: transient of 6 periods"
tran 2p 5.0n

let half = v(vddc)[0]/2
let low = 0.1*v(vddc)[0]
let high = 0.9*v(vddc)[0]
let tstart = 3.2e-9

* Edge times in the fourth period
let tin = -1e30
let tckr = -1e30
let tckf = -1e30
let tckbr = -1e30
let tckbf = -1e30
meas tran tin when v(clk_in)=$&half rise=1 from=$&tstart
meas tran tckr when v(ck)=$&half rise=1 from=$&tstart
meas tran tckf when v(ck)=$&half fall=1 from=$&tstart
let tnear = tckr - 300e-12
meas tran tckbf when v(ckb)=$&half fall=1 from=$&tnear
let tnear = tckf - 300e-12
meas tran tckbr when v(ckb)=$&half rise=1 from=$&tnear
let r1 = -1e30
let r2 = -1e30
let r3 = -1e30
let r4 = -1e30
let f1 = -1e30
let f2 = -1e30
let f3 = -1e30
let f4 = -1e30
meas tran r1 when v(ck)=$&low rise=1 from=$&tstart
meas tran r2 when v(ck)=$&high rise=1 from=$&tstart
meas tran f1 when v(ck)=$&high fall=1 from=$&tstart
meas tran f2 when v(ck)=$&low fall=1 from=$&tstart
let tnear = tckbr - 100e-12
meas tran r3 when v(ckb)=$&low rise=1 from=$&tnear
meas tran r4 when v(ckb)=$&high rise=1 from=$&tnear
let tnear = tckbf - 100e-12
meas tran f3 when v(ckb)=$&high fall=1 from=$&tnear
meas tran f4 when v(ckb)=$&low fall=1 from=$&tnear
let iavg = -1e30
meas tran iavg avg i(vddc) from=$&tstart to=4.0e-9
if tin < -1e29 or tckr < -1e29 or tckf < -1e29 or tckbr < -1e29 or tckbf < -1e29 or iavg < -1e29
  echo "error: an edge or the supply current was not measured"
  quit 1
end
if r1 < -1e29 or r2 < -1e29 or r3 < -1e29 or r4 < -1e29 or f1 < -1e29 or f2 < -1e29 or f3 < -1e29 or f4 < -1e29
  echo "error: an edge time was not measured"
  quit 1
end

* Figures
let skew_ps = 1e12*max(abs(tckr - tckbf), abs(tckf - tckbr))
let rise_ps = 1e12*max(r2 - r1, r4 - r3)
let fall_ps = 1e12*max(f2 - f1, f4 - f3)
let delay_ps = 1e12*(tckr - tin)
let power_mw = -1000*iavg*v(vddc)[0]
echo "ckr $&tckr ckbf $&tckbf ckf $&tckf ckbr $&tckbr"
echo "r $&r1 $&r2 $&r3 $&r4 f $&f1 $&f2 $&f3 $&f4"
echo "skew_ps = $&skew_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
.endc

.end
