* prbs: PRBS7 at 1.25 Gb/s through the tap at both weight signs
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc
.include $ROOT/benches/prbs7_pwl.inc

Vdd vdd 0 {vdd}

* weights ramp from zero to +300 mV and -300 mV in the first 20 ns
Vwpp wpp 0 pwl(0 0.6 20n 0.75)
Vwpn wpn 0 pwl(0 0.6 20n 0.45)

Xpos datap_src datan_src wpp wpn outp_pos outn_pos vdd 0 tap_dut
Xneg datap_src datan_src wpn wpp outp_neg outn_neg vdd 0 tap_dut

.option method=gear reltol=1e-4
.control
set num_threads=1
save outp_pos outn_pos outp_neg outn_neg
* Steps of 20 ps, a fortieth of a bit: on the extracted core and mirrors at tt the eye came out
* 247.12 mV against 246.97 mV with 10 ps steps, in 8.4 rather than 19 minutes
* The record holds one judged PRBS7 period from 0.2 us and the 8.5 UI that the latency search
* needs after it; judged from 0.5 us to 703.2 ns the eye was 247.8 mV at tt, over two periods from
* 0.2 us 247.4 mV, and over this one period 247.97 mV, for three quarters of the time
tran 20p 308.8n 0 20p
let vod_pos = v(outp_pos) - v(outn_pos)
let vod_neg = v(outp_neg) - v(outn_neg)
write prbs.raw vod_pos vod_neg
.endc
.end
