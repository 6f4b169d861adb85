* level_dac: transfer, vref and settling with the slicers clocking
.include $ROOT/cells/level_dac.spice
.include $ROOT/cells/slicer.spice

.option method=gear reltol=1e-4

* bit of weight w of an unsigned code given as a voltage
.func levelbit(c, w) = {floor(floor(c + 0.5)/w) - 2*floor(floor(c + 0.5)/(2*w))}

Vdd vdd 0 {vdd}
Iref vdd iref 20u

* Code, swept in DC and stepped in the transient: 0, 63 at 10 ns, 0 at 40 ns
Vcode vcode 0 dc 0 pwl(0 0 10n 0 10.05n 63 40n 63 40.05n 0 70n 0)

* Code drivers, 1 kohm each as a small logic cell
B5 s5 0 V = {vdd}*levelbit(v(vcode), 32)
B4 s4 0 V = {vdd}*levelbit(v(vcode), 16)
B3 s3 0 V = {vdd}*levelbit(v(vcode), 8)
B2 s2 0 V = {vdd}*levelbit(v(vcode), 4)
B1 s1 0 V = {vdd}*levelbit(v(vcode), 2)
B0 s0 0 V = {vdd}*levelbit(v(vcode), 1)
R5 s5 code5 1k
R4 s4 code4 1k
R3 s3 code3 1k
R2 s2 code2 1k
R1 s1 code1 1k
R0 s0 code0 1k

Xdac code5 code4 code3 code2 code1 code0 iref vref refp refn vdd 0 level_dac

* Summing node toggling +-150 mV a bit, 490 ohm and 150 fF a side
Vck ck 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)
Vdata data 0 pulse(-0.15 0.15 0.85n 50p 50p 750p 1.6n)
Esourcep sourcep 0 vol = '0.35 + v(data)/2'
Esourcen sourcen 0 vol = '0.35 - v(data)/2'
Rnodep sourcep op 490
Rnoden sourcen on 490
Cnodep op 0 150f
Cnoden on 0 150f

* Error slicer on refp and refn, data slicer on vref
Xerror op on refp refn ck errq errqb vdd 0 slicer
Xdata op on vref vref ck dataq dataqb vdd 0 slicer
Cerrq errq 0 10f
Cerrqb errqb 0 10f
Cdataq dataq 0 10f
Cdataqb dataqb 0 10f

.control
set num_threads=1
save vcode refp refn vref vdd vdd#branch

* Static transfer over every code
dc vcode 0 63 1
let level = v(refp) - v(refn)
let middle = (v(refp) + v(refn))/2
let lsb = (level[63] - level[0])/63
let dnl_lsb = 0
let inl_lsb = 0
let nonmonotonic_steps = 0
let code = 1
while code < 64
  let step_lsb = (level[code] - level[code - 1])/lsb
  if abs(step_lsb - 1) > dnl_lsb
    let dnl_lsb = abs(step_lsb - 1)
  end
  if step_lsb <= 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let error_lsb = (level[code] - level[0])/lsb - code
  if abs(error_lsb) > inl_lsb
    let inl_lsb = abs(error_lsb)
  end
  let code = code + 1
end
let lsb_mv = 1000*lsb
let offset_mv = 1000*level[0]
let vref_v = v(vref)[0]
let cm_v = middle[0]
let cm_shift_mv = 1000*(vecmax(middle) - vecmin(middle))
let vref_shift_mv = 1000*(vecmax(v(vref)) - vecmin(v(vref)))
let supply = v(vdd)[0]
set supply = "$&supply"
let power_uw = -1e6*vdd#branch[31]*supply
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "offset_mv = $&offset_mv"
echo "vref_v = $&vref_v"
echo "cm_v = $&cm_v"
echo "cm_shift_mv = $&cm_shift_mv"
echo "vref_shift_mv = $&vref_shift_mv"
echo "power_uw = $&power_uw"
set lsb_volts = "$&lsb"

* Code steps with both slicers clocking
* 10 ps steps: at tt the step, DNL and settling came out the same as with 2 ps, in 24 s
* rather than 61 s
tran 10p 70n
let sample_count = 87
let samples = vector(87)
let sample_times = vector(87)
let edge = 0
while edge < sample_count
  let sample_time = 0.425e-9 + 0.8e-9*edge
  set sample_time = "$&sample_time"
  let sample_p = -1e30
  let sample_n = -1e30
  meas tran sample_p find v(refp) at=$sample_time
  meas tran sample_n find v(refn) at=$sample_time
  if sample_p < -1e29 or sample_n < -1e29
    echo "error: a sample of the level did not run"
    quit 1
  end
  let samples[edge] = sample_p - sample_n
  let sample_times[edge] = sample_time
  let edge = edge + 1
end

* Settling after each step, against the mean of the last four samples before the next one
let settle = 0
let window = 0
while window < 2
  let change_time = 10.05e-9 + 30e-9*window
  let end_time = change_time + 30e-9
  let final = 0
  let finals = 0
  let latest = -1
  let edge = 0
  while edge < sample_count
    if sample_times[edge] > change_time and sample_times[edge] < end_time
      let latest = edge
    end
    let edge = edge + 1
  end
  let final = (samples[latest] + samples[latest - 1] + samples[latest - 2] + samples[latest - 3])/4
  let settled_at = change_time
  let edge = 0
  while edge <= latest
    if sample_times[edge] > change_time and abs(samples[edge] - final) > $lsb_volts/2
      let settled_at = sample_times[edge]
    end
    let edge = edge + 1
  end
  if settled_at - change_time > settle
    let settle = settled_at - change_time
  end
  let window = window + 1
end
let settle_ns = 1e9*settle
echo "settle_ns = $&settle_ns"
.endc

.end
