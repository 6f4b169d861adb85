* thd: 100 MHz sine at full weight
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}

* 300 mVpp differential, starting from zero
Vdp dsp 0 sin(0 75m 100meg)
Vdn dsn 0 sin(0 -75m 100meg)

* weight +300 mV
Vwp wp 0 0.75
Vwn wn 0 0.45

Xdut dsp dsn wp wn outp outn vdd 0 tap_dut

.option method=gear reltol=1e-4
.control
set num_threads=1
save outp outn xdut.x1.pp xdut.x1.pn xdut.x1.xcore.xa1 xdut.x1.xcore.xb1 xdut.x1.xcore.xa2 xdut.x1.xcore.xb2
* 20 ps steps, chosen by halving at tt on the extracted cells: 0.4446% at 20 ps, 0.4440% at 10 ps
* and at the earlier 5 ps, for a sixth of the CPU time of 5 ps
tran 20p 200n 0 20p
let vod = v(outp) - v(outn)
write thd.raw vod

* smallest core cascode Vds over the record
let vds1a = v(xdut.x1.pp) - v(xdut.x1.xcore.xa1)
let vds1b = v(xdut.x1.pn) - v(xdut.x1.xcore.xb1)
let vds2a = v(xdut.x1.pn) - v(xdut.x1.xcore.xa2)
let vds2b = v(xdut.x1.pp) - v(xdut.x1.xcore.xb2)
let vdsmin = min(min(vecmin(vds1a), vecmin(vds1b)), min(vecmin(vds2a), vecmin(vds2b)))
echo "cascode_vds_min_v = $&vdsmin"
.endc
.end
