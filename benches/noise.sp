* noise: differential output noise at full weight
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}
Vdp dsp 0 0 ac 0.5
Vdn dsn 0 0 ac -0.5
Vwp wp 0 0.75
Vwn wn 0 0.45
Xdut dsp dsn wp wn outp outn vdd 0 tap_dut

.control
set num_threads=1
op
noise v(outp,outn) vdp dec 20 10k 1g
setplot noise2
let vout = 1e6*onoise_total
echo "vout_uvrms = $&vout"
.endc
.end
