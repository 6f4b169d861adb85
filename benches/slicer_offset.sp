* slicer_offset: input offset of one mismatch sample
.include $ROOT/cells/slicer.spice

.option method=gear reltol=1e-4

.param vcm = 0.35

Vdd vdd 0 {vdd}

* Bit clock, first sampling edge at 0.4 ns
Vck ck 0 pulse(0 {vdd} 0.4n 50p 50p 350p 800p)

* Summing node, 490 ohm and 150 fF a side
Vtest test 0 dc 0
Esourcep sourcep 0 vol = 'vcm + v(test)/2'
Esourcen sourcen 0 vol = 'vcm - v(test)/2'
Rnodep sourcep inp 490
Rnoden sourcen inn 490
Cnodep inp 0 150f
Cnoden inn 0 150f

* Reference pair tied to the common mode, as in the data slicer
Vreference refp 0 {vcm}

Xdut inp inn refp refp ck q qb vdd 0 slicer
Cq q 0 10f
Cqb qb 0 10f

.control
set num_threads=1
save q vdd

* Bisect the input that flips the first decision, 16 steps over +-60 mV
set low = -0.06
set high = 0.06
set vhalf = 0
let step = 0
while step < 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vtest dc = $middle
  tran 1p 1.15n
  let threshold_level = v(vdd)[0]/2
  let decision = -1e30
  meas tran decision find v(q) at=1.1n
  if decision < -1e29
    echo "error: the decision measure did not run"
    quit 1
  end
  if decision > threshold_level
    set high = $middle
  else
    set low = $middle
  end
  destroy
  let step = step + 1
  echo "step $&step: $middle V"
end

* A threshold on either end of the range was never bracketed
if $low = -0.06 or $high = 0.06
  echo "error: the offset is outside +-60 mV"
  quit 1
end
let offset_mv = 1000*($low + $high)/2
echo "offset_mv = $&offset_mv"
.endc

.end
