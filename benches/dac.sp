* dac: the weight DAC driving a released tap through its whole code range
.include $ROOT/cells/weight_dac.spice
.include $ROOT/cells/tap.spice
.include $ROOT/benches/dac_dut.inc

Vdd vdd 0 {vdd}

.include $ROOT/benches/dac_nodeset.inc

* code, static
Vcode vcode 0 0

* data, 1 V differential
Vdp dsp 0 0 ac 0.5
Vdn dsn 0 0 ac -0.5

Xdut vcode 0 0 0 0 0 0 dsp dsn wp wn outp outn vdd 0 dac_dut

.control
set num_threads=1

let gains = vector(63)
let index = 0

* sweep the code for the DAC's output
dc vcode -31 31 1
let code = v(vcode)
let output = v(wp) - v(wn)
let mode = (v(wp) + v(wn))/2

* the tap's signed 10 MHz gain at every code
while index < 63
  let value = index - 31
  alter vcode dc = $&value
  ac lin 1 10meg 10meg
  let gains[index] = real(v(outp) - v(outn))
  destroy
  let index = index + 1
end

setplot dc1
let gain = gains
setscale code
write dac.raw code gain output mode
.endc
.end
