* feedthrough: zero weight against full weight at 300 MHz
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}

* data, 1 V differential
Vdp dsp 0 0 ac 0.5
Vdn dsn 0 0 ac -0.5

* weights 0, +300 mV and -300 mV
Vwz wz 0 0.6
Vwpp wpp 0 0.75
Vwpn wpn 0 0.45
Xzero dsp dsn wz wz outp_zero outn_zero vdd 0 tap_dut
Xpos dsp dsn wpp wpn outp_pos outn_pos vdd 0 tap_dut
Xneg dsp dsn wpn wpp outp_neg outn_neg vdd 0 tap_dut

.control
set num_threads=1
save outp_zero outn_zero outp_pos outn_pos outp_neg outn_neg
ac dec 40 100meg 1g
let vod_zero = v(outp_zero) - v(outn_zero)
let vod_pos = v(outp_pos) - v(outn_pos)
let vod_neg = v(outp_neg) - v(outn_neg)
write feedthrough.raw vod_zero vod_pos vod_neg
.endc
.end
