* offset: output at zero data and zero weight
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}
Vdp dsp 0 0
Vdn dsn 0 0
Vw w 0 0.6
Xdut dsp dsn w w outp outn vdd 0 tap_dut

.control
set num_threads=1
op
let offset = 1000*(v(outp) - v(outn))
let ocm = (v(outp) + v(outn))/2
echo "offset_mv = $&offset"
echo "output_cm_v = $&ocm"
.endc
.end
