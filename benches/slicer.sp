* slicer: clock-to-pin delay, kickback, power and the reference pair
.include $ROOT/cells/slicer.spice

.option method=gear reltol=1e-4

.param vcm = 0.35

Vdd vdd 0 {vdd}

* Bit clock, 50 ps edges, rising at 0.4 ns + k 0.8 ns
Vck ck 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)

* Input pattern, changed while the latch is in reset: -20 mV, then -5, +5, -5, +150, -150 mV
Vpattern pattern 0 pwl(0 -20m 0.85n -20m 0.9n -5m 1.65n -5m 1.7n 5m 2.45n 5m 2.5n -5m
+ 3.25n -5m 3.3n 150m 4.05n 150m 4.1n -150m 6n -150m)
Vtest test 0 dc 0

* Summing node, 490 ohm and 150 fF a side
Esourcep sourcep 0 vol = 'vcm + (v(pattern) + v(test))/2'
Esourcen sourcen 0 vol = 'vcm - (v(pattern) + v(test))/2'
Rnodep sourcep inp 490
Rnoden sourcen inn 490
Cnodep inp 0 150f
Cnoden inn 0 150f

* Same node without the slicer, for the kick
Rreplicap sourcep replicap 490
Rreplican sourcen replican 490
Creplicap replicap 0 150f
Creplican replican 0 150f

* Reference pair
Vreference reference 0 dc 0
Erefp refp 0 vol = 'vcm + v(reference)/2'
Erefn refn 0 vol = 'vcm - v(reference)/2'

Xdut inp inn refp refn ck q qb vdd 0 slicer

* Logic input load
Cq q 0 10f
Cqb qb 0 10f

.control
set num_threads=1
save ck q qb inp inn replicap replican vdd vdd#branch vck#branch

* Pattern run
tran 1p 6n
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
let supply = v(vdd)[0]
set supply = "$&supply"

* Preset every measure, because a failed one keeps its old value
let q_up_5 = -1e30
let qb_down_5 = -1e30
let q_down_5 = -1e30
let qb_up_5 = -1e30
let q_up_full = -1e30
let qb_down_full = -1e30
let q_down_full = -1e30
let qb_up_full = -1e30
let kick_p = -1e30
let kick_n = -1e30
let supply_current = -1e30
let ck_charge = -1e30

* Decisions on edges 2 to 5
meas tran q_up_5 when v(q)=$vhalf rise=1 td=2.0n
meas tran qb_down_5 when v(qb)=$vhalf fall=1 td=2.0n
meas tran q_down_5 when v(q)=$vhalf fall=1 td=2.8n
meas tran qb_up_5 when v(qb)=$vhalf rise=1 td=2.8n
meas tran q_up_full when v(q)=$vhalf rise=1 td=3.6n
meas tran qb_down_full when v(qb)=$vhalf fall=1 td=3.6n
meas tran q_down_full when v(q)=$vhalf fall=1 td=4.4n
meas tran qb_up_full when v(qb)=$vhalf rise=1 td=4.4n

* Kick against the bare node
let kick_p_wave = abs(v(inp) - v(replicap))
let kick_n_wave = abs(v(inn) - v(replican))
meas tran kick_p max kick_p_wave from=1.2n to=6n
meas tran kick_n max kick_n_wave from=1.2n to=6n

* Supply current over five cycles, and the clock pin charge on one rising edge
meas tran supply_current avg vdd#branch from=1.2n to=5.2n
meas tran ck_charge integ vck#branch from=1.15n to=1.4n

let missing = 0
if q_up_5 < -1e29 or qb_down_5 < -1e29 or q_down_5 < -1e29 or qb_up_5 < -1e29
  let missing = 1
end
if q_up_full < -1e29 or qb_down_full < -1e29 or q_down_full < -1e29 or qb_up_full < -1e29
  let missing = 1
end
if kick_p < -1e29 or kick_n < -1e29 or supply_current < -1e29 or ck_charge < -1e29
  let missing = 1
end
if missing > 0
  echo "error: a decision or measure of the pattern run is missing"
  quit 1
end

* Residue of the kick at the next sampling instant: the input has stood at -150 mV since 4.1 ns,
* so at 5.2 ns the pin differs from the bare node only by what is left of the kick of the 4.4 ns
* decision and of the reset at 4.8 ns (earlier edges follow a pattern change within 250 ps, where
* the slicer's input capacitance alone delays the node by a few mV)
let sample_time = 5.2e-9
set sample_time = "$&sample_time"
let pin_p = -1e30
let bare_p = -1e30
let pin_n = -1e30
let bare_n = -1e30
meas tran pin_p find v(inp) at=$sample_time
meas tran bare_p find v(replicap) at=$sample_time
meas tran pin_n find v(inn) at=$sample_time
meas tran bare_n find v(replican) at=$sample_time
if pin_p < -1e29 or bare_p < -1e29 or pin_n < -1e29 or bare_n < -1e29
  echo "error: a residue measure did not run"
  quit 1
end
let residue = max(abs(pin_p - bare_p), abs(pin_n - bare_n))
let residue_diff = abs(pin_p - bare_p - pin_n + bare_n)

* Delay of the later pin on each decision
let delay_up_5 = max(q_up_5, qb_down_5) - 2.025e-9
let delay_down_5 = max(q_down_5, qb_up_5) - 2.825e-9
let delay_up_full = max(q_up_full, qb_down_full) - 3.625e-9
let delay_down_full = max(q_down_full, qb_up_full) - 4.425e-9
let delay_ps = 1e12*delay_up_5
if delay_down_5 > delay_up_5
  let delay_ps = 1e12*delay_down_5
end
let delay_full_ps = 1e12*delay_up_full
if delay_down_full > delay_up_full
  let delay_full_ps = 1e12*delay_down_full
end
let kick_mv = 1000*kick_p
if kick_n > kick_p
  let kick_mv = 1000*kick_n
end
let kick_residue_mv = 1000*residue
let kick_residue_diff_mv = 1000*residue_diff
let power_uw = -1e6*supply_current*supply
let ck_cap_ff = -1e15*ck_charge/supply
echo "delay_ps = $&delay_ps"
echo "delay_full_ps = $&delay_full_ps"
echo "kick_mv = $&kick_mv"
echo "kick_residue_mv = $&kick_residue_mv"
echo "kick_residue_diff_mv = $&kick_residue_diff_mv"
echo "power_uw = $&power_uw"
echo "ck_cap_ff = $&ck_cap_ff"

* Threshold with 40 mV on the reference pair, by bisection of the first decision
alter vreference dc = 40m
set low = 0
set high = 0.12
let step = 0
while step < 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vtest dc = $middle
  tran 1p 1.15n
  let decision = -1e30
  meas tran decision find v(q) at=1.1n
  if decision < -1e29
    echo "error: the bisection decision did not run"
    quit 1
  end
  if decision > $vhalf
    set high = $middle
  else
    set low = $middle
  end
  destroy
  let step = step + 1
end

* The first edge sees the pattern's -20 mV as well
let threshold = ($low + $high)/2 - 0.02
if ($high - $low) > 0.1 or $low = 0 or $high = 0.12
  echo "error: the threshold is outside the bisection range"
  quit 1
end
let ref_error_mv = 1000*(threshold - 0.04)
echo "ref_error_mv = $&ref_error_mv"
.endc

.end
