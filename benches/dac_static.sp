* dac_static: the weight DAC's own transfer over its whole code range
.include $ROOT/cells/weight_dac.spice

Vdd vdd 0 {vdd}
.csparam supply = {vdd}

* code drivers, set for each code of the sweep
V5 code5 0 0
V4 code4 0 0
V3 code3 0 0
V2 code2 0 0
V1 code1 0 0
V0 code0 0 0

* bench reference current
Iref vdd iref 20u

Xdac code5 code4 code3 code2 code1 code0 iref wp wn vdd 0 weight_dac

.control
set num_threads=1

* sweep every code
let codes = vector(63) - 31
let outputs = vector(63)
let modes = vector(63)
let index = 0
while index < 63
  let offset = codes[index] + 64*(codes[index] lt 0)
  let bit = 0
  let weight = 1
  while bit < 6
    let level = supply*(floor(offset/weight) - 2*floor(offset/(2*weight)))
    alter v$&bit dc = $&level
    let weight = 2*weight
    let bit = bit + 1
  end
  op
  let outputs[index] = v(wp) - v(wn)
  let modes[index] = (v(wp) + v(wn))/2
  destroy
  let index = index + 1
end

* store the sweep
setplot new
let code = codes
let output = outputs
let mode = modes
setscale code
write dac_static.raw code output mode
.endc
.end
