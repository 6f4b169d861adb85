* cmrr: data common-mode rejection of the whole tap at full weight
.include $ROOT/cells/tap.spice
.include $ROOT/benches/tap_dut.inc

Vdd vdd 0 {vdd}

* data, 1 V differential first, then 1 V in phase on both pins
Vdp dsp 0 0 ac 0.5
Vdn dsn 0 0 ac 0.5 180

* weight +300 mV
Vwp wp 0 0.75
Vwn wn 0 0.45
Xdut dsp dsn wp wn outp outn vdd 0 tap_dut

.control
set num_threads=1
save outp outn

* differential gain from 10 to 300 MHz, judged at both ends
ac lin 30 10meg 300meg
let f = frequency
if length(f) <> 30 or abs(f[0] - 10e6) > 1 or abs(f[29] - 300e6) > 1
  echo "error: the sweep does not end at 10 and 300 MHz"
  quit 1
end
let adm = mag(v(outp) - v(outn))

* common-mode data to differential output
alter vdp acmag = 1
alter vdn acmag = 1
alter vdn acphase = 0
ac lin 30 10meg 300meg
let acm = mag(v(outp) - v(outn))

let adm10 = 20*log10(ac1.adm[0])
let adm300 = 20*log10(ac1.adm[29])
let acm10 = 20*log10(acm[0])
let acm300 = 20*log10(acm[29])
let cmrr10 = adm10 - acm10
let cmrr300 = adm300 - acm300
echo "adm_10mhz_db = $&adm10"
echo "adm_300mhz_db = $&adm300"
echo "cm_to_dm_10mhz_db = $&acm10"
echo "cm_to_dm_300mhz_db = $&acm300"
echo "cmrr_10mhz_db = $&cmrr10"
echo "cmrr_300mhz_db = $&cmrr300"
.endc
.end
