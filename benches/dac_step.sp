* dac_step: the weight DAC's settling into a released tap after code steps with real edges
.include $ROOT/cells/weight_dac.spice
.include $ROOT/cells/tap.spice
.include $ROOT/benches/dac_dut.inc

Vdd vdd 0 {vdd}

.include $ROOT/benches/dac_nodeset.inc

* code, static for the sweep and 0 in the transient, so that the step sources set the code
Vcode vcode 0 0

* code steps, DC 0 for the sweep: -1, then 0 at 20 ns, -1 at 60 ns, -31 at 100 ns, +31 at 140 ns and -31 at 180 ns
.param edge=50p
V5 t5 0 dc 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 60n 0 {60n+edge} {vdd} 140n {vdd} {140n+edge} 0 180n 0 {180n+edge} {vdd})
V4 t4 0 dc 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 60n 0 {60n+edge} {vdd} 100n {vdd} {100n+edge} 0 140n 0 {140n+edge} {vdd} 180n {vdd} {180n+edge} 0)
V3 t3 0 dc 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 60n 0 {60n+edge} {vdd} 100n {vdd} {100n+edge} 0 140n 0 {140n+edge} {vdd} 180n {vdd} {180n+edge} 0)
V2 t2 0 dc 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 60n 0 {60n+edge} {vdd} 100n {vdd} {100n+edge} 0 140n 0 {140n+edge} {vdd} 180n {vdd} {180n+edge} 0)
V1 t1 0 dc 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 60n 0 {60n+edge} {vdd} 100n {vdd} {100n+edge} 0 140n 0 {140n+edge} {vdd} 180n {vdd} {180n+edge} 0)
V0 t0 0 dc 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 60n 0 {60n+edge} {vdd})

* data at rest
Vdp dsp 0 0
Vdn dsn 0 0

Xdut vcode t5 t4 t3 t2 t1 t0 dsp dsn wp wn outp outn vdd 0 dac_dut

.control
set num_threads=1

* static output at every code, the step sources at 0
dc vcode -31 31 1
let code = v(vcode)
let output = v(wp) - v(wn)
write dac_static.raw code output

* step the code
save wp wn xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4 xdut.s5
tran 20p 220n 0 200p
let output = v(wp) - v(wn)
let s0 = v(xdut.s0)
let s1 = v(xdut.s1)
let s2 = v(xdut.s2)
let s3 = v(xdut.s3)
let s4 = v(xdut.s4)
let s5 = v(xdut.s5)
write dac_step.raw output s0 s1 s2 s3 s4 s5
.endc
.end
