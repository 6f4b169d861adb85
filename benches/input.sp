* tap_input block bench: input divider against the core's gates
.include $ROOT/cells/tap_bias.spice

* Supply, bias, and the core and mirror that load the gates
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vcm vcm nbias vdd 0 tap_bias
Xcore gp gn wp wn vcm nbias pp pn vdd 0 tap_core
Xmirror pp pn outp outn vdd 0 tap_mirror
Coutp outp 0 200f
Coutn outn 0 200f

* Data, 1 V differential through 100 ohm per side
Vdp dsp 0 0 ac 0.5
Vdn dsn 0 0 ac -0.5
Rdp dsp dinp 100
Rdn dsn dinn 100
Xinput dinp dinn vcm gp gn 0 tap_input

* Weight +300 mV through 1 kohm per side
Vwp wpa 0 0.75
Vwn wna 0 0.45
Rwp wpa wp 1k
Rwn wna wn 1k

.control
set num_threads=1
save gp gn

* Share of the 1 V data that reaches the gates at 10 MHz
ac lin 1 10meg 10meg
let a_in = mag(v(gp) - v(gn))
print a_in
let edge = a_in/sqrt(2)
set edge_value = $&edge

* High-pass corner, where the gate signal falls 3 dB below its 10 MHz value
ac dec 100 10k 10meg
let gate = mag(v(gp) - v(gn))
let hp_hz = -1
meas ac hp_hz when gate=$edge_value rise=1
if hp_hz < 0
  echo "error: the gate signal does not cross its -3 dB level, so hp_corner_mhz is void"
  quit 1
end
let hp_corner_mhz = hp_hz/1e6
print hp_corner_mhz
.endc

.end
