* model block: tap_core into the tap_mirror inputs

* Supply and the bias cell that feeds the core
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vcm vcm nbias vdd 0 tap_bias

* Gate voltage vg on vcm through 100 ohm per side
Vg vg 0 dc 0 ac 1
Egp gpa vcm vg 0 0.5
Egn gna vcm vg 0 -0.5
Rgp gpa gp 100
Rgn gna gn 100

* Weight w on 0.6 V through 1 kohm per side
Vw w 0 dc 0
Vwc wc 0 0.6
Ewp wpa wc w 0 0.5
Ewn wna wc w 0 -0.5
Rwp wpa wp 1k
Rwn wna wn 1k

* Core into the mirror, whose outputs carry the load that the model run sets (cload)
Xcore gp gn wp wn vcm nbias pp pn vdd 0 tap_core
Xmirror pp pn outp outn vdd 0 tap_mirror
Coutp outp 0 {cload}
Coutn outn 0 {cload}

.control
set num_threads=1
save pp pn outp outn

* Offset at zero data and zero weight
op
let offset = v(outp) - v(outn)
echo "offset_v = $&offset"

* Output against gate voltage at each weight
dc Vg -0.2 0.2 0.01 Vw -0.3 0.3 0.05
let vout = v(outp) - v(outn)
write core_dc.raw vout

* Small signal at +300 mV, 0 and -300 mV of weight
alter Vw dc = 0.3
ac dec 100 1meg 20g
let pp = v(pp) - v(pn)
let vout = v(outp) - v(outn)
write core_pos.raw pp vout
alter Vw dc = 0
ac dec 100 1meg 20g
let pp = v(pp) - v(pn)
let vout = v(outp) - v(outn)
write core_zero.raw pp vout
alter Vw dc = -0.3
ac dec 100 1meg 20g
let pp = v(pp) - v(pn)
let vout = v(outp) - v(outn)
write core_neg.raw pp vout
.endc
.end
