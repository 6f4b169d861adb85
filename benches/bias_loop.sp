* bias_loop: replica-bias loop gain by Tian's method
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}
Iref vdd iref 20u

* data and weight drivers at full weight, zero data
Rdp dinp 0 100
Rdn dinn 0 100
Vwp wps 0 0.75
Vwn wns 0 0.45
Rwp wps wp 1k
Rwn wns wn 1k

* the top cell's wiring, with the loop opened between vcm and the replica gate vrg
Xinput dinp dinn vcm gp gn 0 tap_input
Xcore gp gn wp wn vcm nbias pp pn vdd 0 tap_core
Xbias iref vcm vrg nbias vdd 0 tap_bias
Xmirror pp pn outp outn vdd 0 tap_mirror
Cloadp outp 0 200f
Cloadn outn 0 200f

* Tian probe: series voltage source and shunt current source, no DC
Vtian vrg vcm dc 0 ac 1
Itian 0 vrg dc 0 ac 0

.control
set num_threads=1

* loop operating point: OTA output, stack top and tail
op
let ota_out = v(vcm)
let stack_top = v(xbias.rtop)
let ota_tail = v(xbias.tail)
echo "vcm_v = $&ota_out"
echo "stack_top_v = $&stack_top"
echo "ota_tail_v = $&ota_tail"

save vcm vrg vtian#branch

* voltage injection, then current injection
ac dec 20 10 10g
alter vtian acmag = 0
alter itian acmag = 1
ac dec 20 10 10g

let tian_vdrv = ac1.v(vcm) + 0
let tian_vload = ac1.v(vrg) + 0
let tian_iprobe = ac2.i(vtian) + 0
write bias_loop.raw tian_vdrv tian_vload tian_iprobe
.endc
.end
